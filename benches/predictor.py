#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# predictor.py    separatrix predictor against node set and release
# ----------------------------------------------------------------------------

import concurrent.futures
import sys

from acacia import ngspice, nodes, predictor, strike
from acacia.ngspice import Bench, SimulationError

WORKERS = 2


def progress(text):
    print(text, file=sys.stderr, flush=True)


def characterise(bench, preamble, flat):
    """Metastable point from the DC sweep, then C1, C2 and Cm at hold and
    at that point."""
    title = "sweep"
    ngspice.run(predictor.column_sweep_deck(preamble, bench.vdd, flat, title),
                bench.folder, title)
    names = predictor.sweep_columns(predictor.struck_nodes(flat)[1])
    table = predictor.read_sweep(bench.folder / f"{title}.txt", names)
    point = predictor.metastable_point(table["sweep"], table[names[0]], table[names[1]])
    progress(f"predictor: metastable point q {point[0]:.4f} V, qb {point[1]:.4f} V")

    title = "capacitance"
    ngspice.run(predictor.column_capacitance_deck(preamble, bench.vdd, flat, point, title),
                bench.folder, title)
    capacitances = predictor.read_capacitances(bench.folder / f"{title}.log")
    for state, (c1, c2, cm) in capacitances.items():
        progress(f"predictor: {state}: C1 {c1 * 1e15:.3f} fF, C2 {c2 * 1e15:.3f} fF, "
                 f"Cm {cm * 1e15:.3f} fF")
    return point, capacitances


def main(environ=None):
    bench = Bench(environ)
    progress(f"predictor: corner {bench.corner}, vdd {bench.vdd:g} V, {bench.temp:g} C, "
             f"row {predictor.STRUCK_ROW}")
    ngspice.write_spiceinit(bench.folder)
    text = bench.netlist.read_text()
    flat = nodes.is_flat(text)
    predictor.require_cell_nets(text)
    preamble = bench.preamble()
    sites = {site.name: site for site in strike.SITES}
    vdd = bench.vdd

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        cell = pool.submit(characterise, bench, preamble, flat)
        heavy = {name: pool.submit(predictor.simulated_critical_voltage, bench, preamble,
                                   sites[name], flat, progress)
                 for name in predictor.HEAVY_SITES}
        light = {name: pool.submit(predictor.light_outcome, bench, preamble, sites[name],
                                   flat, progress)
                 for name in predictor.LIGHT_SITES}
        try:
            point, capacitances = cell.result()
            simulated_voltages = {name: future.result() for name, future in heavy.items()}
            light_results = {name: future.result() for name, future in light.items()}
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    # Each site's line takes C1, C2 and Cm at the hold state that it is
    # struck in, through the metastable point from the sweep.
    slopes = {state: predictor.slope(*values) for state, values in capacitances.items()}
    site_slope = {name: slopes[predictor.hold_state(site)] for name, site in sites.items()}
    voltages = {name: predictor.critical_voltage(name, point, site_slope[name], vdd)
                for name in predictor.HEAVY_SITES}

    # Charges, not voltages, are compared. The row is about critical charge,
    # and VCn2 lies near 0.4 V, where a voltage error reads large in percent.
    # Both sides use the same C2 at the site's stored state, so the error is
    # that of the swing from the stored level to the critical voltage.
    storage = {name: capacitances[predictor.hold_state(sites[name])][1]
               for name in predictor.HEAVY_SITES}
    predicted = {name: predictor.critical_charge(name, voltages[name], storage[name], vdd)
                 for name in predictor.HEAVY_SITES}
    simulated = {name: predictor.critical_charge(name, simulated_voltages[name],
                                                 storage[name], vdd)
                 for name in predictor.HEAVY_SITES}
    errors = predictor.heavy_errors(predicted, simulated)
    worst, heavy_error = predictor.heavy_error(predicted, simulated)

    # light-node sites, each set at its clamp
    predicted_flips = {}
    simulated_flips = {}
    for name, (clamp, flips) in light_results.items():
        site = sites[name]
        qb = predictor.stored_state(site, vdd)[1]
        predicted_flips[name] = predictor.predicted_flip(site, clamp, qb, point,
                                                         site_slope[name], vdd)
        simulated_flips[name] = flips
    light_disagreements = predictor.disagreements(predicted_flips, simulated_flips)

    for name in predictor.HEAVY_SITES:
        progress(f"predictor: {name}: VC {voltages[name]:.4f} V predicted, "
                 f"{simulated_voltages[name]:.4f} V simulated, "
                 f"{predicted[name] * 1e15:.2f} fC against {simulated[name] * 1e15:.2f} fC, "
                 f"error {errors[name]:.2f} %")
    for name in predictor.LIGHT_SITES:
        progress(f"predictor: {name}: clamp {light_results[name][0]:.4f} V, "
                 f"predicted {'flip' if predicted_flips[name] else 'hold'}, "
                 f"simulated {'flip' if simulated_flips[name] else 'hold'}")
    progress(f"predictor: worst heavy-node site {worst}")

    # figures only once every run has finished
    print(f"heavy_error_pct = {heavy_error:.3f}")
    print(f"light_disagreements = {light_disagreements:d}")
    print(f"vm_q_v = {point[0]:.4f}")
    print(f"vm_qb_v = {point[1]:.4f}")
    for state, (c1, c2, cm) in capacitances.items():
        print(f"c1_{state}_ff = {c1 * 1e15:.4f}")
        print(f"c2_{state}_ff = {c2 * 1e15:.4f}")
        print(f"cm_{state}_ff = {cm * 1e15:.4f}")
        print(f"slope_{state} = {slopes[state]:.4f}")
    for name in predictor.HEAVY_SITES:
        print(f"qc{name}_fc = {predicted[name] * 1e15:.3f}")
        print(f"qc{name}_sim_fc = {simulated[name] * 1e15:.3f}")
    sys.stdout.flush()


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        progress(f"predictor: {error}")
        sys.exit(1)
