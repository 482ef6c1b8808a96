# acacia-latch

acacia-latch is a 256-bit static RAM macro (16 words of 16 bits) on IHP SG13G2 for the always-on domain of a power-management chip. It keeps the chip's state through deep sleep at nanoamp standby current and is built to survive particle strikes while it sleeps. Each 6T cell carries about 17 fF of MIM capacitance (cap_cmim) on one storage node, so the cell is capacitively asymmetric and a strike needs far more charge to upset it than in a plain cell. Its main figure is critical charge.

The macro runs from 1.08 V to 1.32 V and from 0 C to 70 C. Precharge, wordline enable and sense enable are pins timed by the user, so the analog core has no clock or timing chain of its own.

In deep sleep the cells keep their data on their own supply (vdda) at the retention level V_RET of 1.06 V, while a PMOS header switches the periphery's supply (vddp) off, clamps hold every wordline low and isolation gates hold every output low.

## 1. Block diagram

One word is one row, so there is no column multiplexer. Every column has its own precharge, write driver and sense amplifier.

```
            a0..a3   wl_en
              |        |
        +-----v--------v-----+     wl0 ... wl15
        |    row_decoder     |---> 16 x wordline_driver ----------------+
        +--------------------+                                          |
                                                                        v
   pre_n  we  sae            +-----------+-----------+-- ... --+-----------+
     |    |    |             | column 0  | column 1  |         | column 15 |
   3 x control_driver -----> | 16 cells  | 16 cells  |         | 16 cells  |
                             | precharge | precharge |         | precharge |
   din0..din15 ------------> | write drv | write drv |         | write drv |
                             | sense amp | sense amp |         | sense amp |
                             +-----+-----+-----+-----+-- ... --+-----+-----+
                                   |           |                     |
                                 dout0       dout1                dout15
```

The blocks are hand-written SPICE subcircuits, one a file in `spice/`.

| Block | File | Contents |
|---|---|---|
| bitcell | `spice/bitcell.spice` | asymmetric 6T cell, cap_cmim on qb |
| precharge | `spice/precharge.spice` | PMOS precharge and equaliser |
| write_driver | `spice/write_driver.spice` | cross-coupled NMOS bitline driver |
| sense_amp | `spice/sense_amp.spice` | latch sense amplifier, output latch that changes only while sae is high |
| column | `spice/column.spice` | 16 cells with precharge, write driver and sense amplifier |
| row_decoder | `spice/row_decoder.spice` | NAND predecode and NOR2 final stage |
| wordline_driver | `spice/wordline_driver.spice` | two-stage driver for 32 access gates and 74 um of wire |
| control_driver | `spice/control_driver.spice` | two-stage driver of pre_n, we or sae across the 16 columns |
| power_header | `spice/power_header.spice` | PMOS header from vdd to the periphery's vddp |
| sleep_control | `spice/sleep_control.spice` | header gate, release delay of the wordline clamps and ready, on vdd |
| wordline_clamp | `spice/wordline_clamp.spice` | NMOS that holds a wordline low in deep sleep |
| isolation_gate | `spice/isolation_gate.spice` | AND gate on vdd that holds an output low while ready is low |
| acacia_latch | `spice/acacia_latch.spice` | top level, typed out by `spice/acacia_latch.py` |

The column is drawn by Magic Tcl scripts in `layout/`, one a block, from the kit's device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim). Every device size is read from the block's subcircuit by `layout/sizes.tcl`, so a size changed in `spice/` reaches the layout. `make gds` writes `build/gds/column.gds`, which is not committed.

| Script | Contents |
|---|---|
| `layout/bitcell.tcl` | the cell under its cap_cmim, drawn once and placed 16 times, mirrored in pairs that share their supply edges and ties |
| `layout/precharge.tcl` | precharge and equaliser, symmetric about the column's centre |
| `layout/write_driver.tcl` | bitline pull-downs in two-finger strips, cross-coupled pair and its foot |
| `layout/sense_amp.tcl` | sense amplifier with its latch and isolation pairs drawn for matching |
| `layout/column.tcl` | the column top: blocks stacked, bitline bridges, Metal4 supply rails, the common TopMetal1 plate tied to vss, ports |
| `layout/draw.tcl`, `layout/sizes.tcl` | paint and device helpers, sizes from the subcircuits |

Every bench that holds the column simulates its flat extraction (capacitance only), which carries the bitline and wordline wires, so the estimated wire loads of the schematic column are retired. The drawn sizes below come from `make gds` and `signoff run signoff/column.toml --only drc,lvs` (DRC clean, LVS matched).

| Item | Drawn |
|---|---|
| column | 5.04 um x 119.69 um, 603.2 um2 |
| gap between the array's and the precharge's wells (vdda and vddp, rule NW.b1) | 1.81 um |
| cell pitch | 5.04 um x 4.60 um, 23.2 um2 |
| cap_cmim | 3.60 um x 3.16 um, 11.4 um2, 17.6 fF at typical (ngspice AC run of the kit's model) |
| sense amplifier | 5.04 um x 30.74 um |
| write driver | 5.04 um x 6.95 um |
| precharge | 5.04 um x 4.20 um |

The pitch is set by the cap_cmim's Metal5 plate (the MIM with 0.6 um on each side, rule MIM.c) and the 0.24 um space between the plates of neighbouring cells. The cap's top plate goes to vss through TopVia1 and a TopMetal1 plate common to the column, and its bottom plate is a Metal5 island on qb. The sense amplifier's latch NMOS pair is split into half-width devices on two rows in a crossed common-centroid pattern with dummies at both ends of both rows, while its latch PMOS pair (with end dummies) and its isolation pair (sharing one centre dummy) are mirror-symmetric about the column's centre line.

## 2. Pins and timing

The pins are listed below. Every pin is active high except pre_n, and standby is all inputs low (wordlines low, precharge on, sense amplifiers off).

| Pin | Direction | Function |
|---|---|---|
| a0..a3 | in | word address |
| din0..din15 | in | write data |
| we | in | write enable |
| pre_n | in | precharge, active low |
| wl_en | in | wordline enable |
| sae | in | sense enable |
| dout0..dout15 | out | read data, held while sae is low |
| sleep | in | deep sleep: header off, wordlines clamped low, outputs isolated low |
| ready | out | high once vddp is up and the clamps have released, low in deep sleep |
| vdd, vss | supply | 1.08 V to 1.32 V, always on |
| vdda | supply | the cells' supply, vdd in normal operation and V_RET in deep sleep |
| vddp | supply out | the header's output, which feeds the periphery and the self-test block |

The pin timing is written as minimums on a grid of four equal phases of 1.25 ns, so a 5 ns cycle (tCYC). A controller may stretch any phase, or run at a whole multiple of the grid, and every interval stays at or above its minimum. Every bench uses exactly the minimums below at every corner, counted from the start of an operation, which begins with pre_n low.

| Interval | Minimum | Phases | Edges in the benches |
|---|---|---|---|
| tPRE, precharge (pre_n low) before pre_n, address, din and we rise | 1.25 ns | 1 | 0 to 1.25 ns |
| tAS, address, din and we setup to wl_en rising | 1.25 ns | 1 | 1.25 to 2.5 ns |
| tWS, wl_en rising to sae rising in a read | 1.25 ns | 1 | 2.5 to 3.75 ns |
| tWP, wl_en high | 2.5 ns | 2 | 2.5 to 5.0 ns |
| tSAE, sae high in a read | 1.25 ns | 1 | 3.75 to 5.0 ns |
| tCYC, one operation | 5.0 ns | 4 | wl_en, pre_n, we and sae fall at 5.0 ns |

The output follows sae with the delay below, which is a maximum, and then holds the value read while sae is low.

| Interval | Maximum | Checked in the array bench |
|---|---|---|
| tSD, sae rising to dout valid | 1.875 ns | dout sampled at 5.625 ns |

The array bench reads every bit at that one sample, which lies 1.875 ns after sae rose (tSD) and in the next operation's precharge, after sae was released at its least width (tSAE), so a wrong bit there fails either interval. The slowest sae to dout of a read, from the sae pin through the control driver to the output buffer, was 1.476 ns at ss_cold in the array bench of the CI run below, so tSD is set one and a half phases after sae.

## 3. Results

Every figure below comes from one CI run: `.ci/run` on a clean clone of commit ccd1ca0 on 2026-12-26, which ran `signoff run signoff/acacia_latch.toml` at the five corners (tt, ss_cold, ff_hot, sf_cold, fs_hot) and `signoff run signoff/column.toml`. The column in every transistor figure is its Magic extraction (capacitance only) from `build/gds/column.gds`, drawn with split supplies. The row decoder, the wordline and control drivers, the sleep circuits, the kit's pin buffers and the synthesised self-test and pin multiplexer are simulated from their netlists. The verdicts were SIGNOFF OPEN for acacia_latch, with every failing item on `signoff/pending`, and SIGNOFF PASS for column. The access_time, access_column and model_access figures are the exception: the access bench now reads column 0 as the macro drives and loads it (`doc/models.rst`, section 1), so they come from `signoff sim signoff/acacia_latch.toml access` and `model --corner CORNER` at commit 7bdc890, one run a corner, on the same extracted column. The datasheet (`doc/datasheet.rst`) carries the same figures with more detail.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| function_typical, function_corners (bit errors, checkerboard and inverse) | 0 bits | 0 | 0 at every corner | whole macro with the pin multiplexer and sleep circuits, extracted columns |
| least bitline split at the sae pin (printed, not a row) | | 620 mV | 278 mV (ss_cold) | whole macro, extracted columns |
| slowest sae pin to dout (printed, not a row; tSD 1.875 ns) | | 0.895 ns | 1.476 ns (ss_cold) | whole macro, extracted columns |
| qcrit_n1 | at least 8 fC | 100 fC (no flip) | 100 fC at every corner | extracted column |
| qcrit_p1 | at least 8 fC | 56.6 fC | 20.1 fC (sf_cold) | extracted column |
| qcrit_n2 | at least 8 fC | 17.8 fC | 15.7 fC (sf_cold) | extracted column |
| qcrit_p2 | at least 8 fC | 19.9 fC | 17.6 fC (fs_hot) | extracted column |
| qcrit_n2_typical (stretch) | at least 12 fC at tt | 17.8 fC | | extracted column |
| qcrit_p2_typical (stretch) | at least 12 fC at tt | 19.9 fC | | extracted column |
| standby_typical | at most 200 nA at tt | 61.4 nA (q = 1; 53.5 nA with q = 0) | | whole macro with the self-test logic, vdd and vdda, extracted columns |
| standby_fast_hot | at most 2500 nA at ff_hot | | 2125 nA (q = 1; 1933 nA with q = 0), 15.0 % under the limit | whole macro with the self-test logic, vdd and vdda, extracted columns |
| access_time | at most 5 ns | 0.858 ns | 1.561 ns (ss_cold) | column 0 in the macro's periphery, the other 15 columns and the self-test as loads measured at each corner (signoff sim at 7bdc890) |
| access_column (column.toml) | at most 5 ns at tt, ss_cold, ff_hot | 0.858 ns | 1.561 ns (ss_cold) | the access bench's reads, as access_time |
| read_margin (30 seeds at tt) | at least 200 mV | 992 mV (worst seed, 18) | | extracted column |
| read_errors (30 seeds at tt) | 0 bits | 0 | | extracted column |
| model_access | at most 15 % | 1.0 % | 6.9 % (ss_cold) | model, terms from block runs at each corner, against the access bench's reads (signoff sim at 7bdc890) |
| predictor_heavy (stretch) | at most 20 % | 8.5 % | 14.4 % (ff_hot) | model, against the extracted column |
| predictor_light (stretch) | 0 sites | 0 | 1 site (sf_cold), missed | model, against the extracted column |
| bist_bench | 0 failed runs | 0 of 22 | | RTL around the macro model |
| bist_reset | 0 bits | 0 | | RTL |
| bist_setup_slow, bist_hold_slow | at least 0 ns | 0.566 ns, 0.241 ns | | routed logic |
| bist_setup_fast, bist_hold_fast | at least 0 ns | 1.251 ns, 0.073 ns | | routed logic |
| bist_route | 0 violations | 0 | | routed logic |

The deep-sleep mode has rows of the project's own in the same configuration. Their figures are below, from the same run.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| deep_sleep_typical | at most 15 nA at tt | 14.0 nA | | whole macro, extracted columns, self-test gated |
| deep_sleep_fast_hot | at most 500 nA at ff_hot | | 709.1 nA, missed (out of reach, see below) | whole macro, extracted columns, self-test gated |
| header_drop | at most 30 mV at ss_cold | 28.5 mV (printed) | 21.4 mV (ss_cold) | whole macro, extracted columns |
| wordline_exit_zero, wordline_exit_low | under 100 mV | 5.3 mV, 3.4 mV | 6.7 mV, 4.2 mV (ff_hot) | whole macro, extracted columns |
| wordline_exit_short | under 100 mV | 4.1 mV | 6.9 mV (ff_hot) | sleep circuits, row periphery and one extracted column |
| deep_sleep_short_typical, deep_sleep_short_fast_hot | at most 15 nA at tt, 500 nA at ff_hot | 4.08 nA | 181.7 nA (ff_hot) | sleep circuits, row periphery and one extracted column |
| isolation_entry, _exit_zero, _exit_low | within 50 mV of vss | | 0.67 mV (exit from 0 V, ff_hot) | whole macro, extracted columns |
| wake_time_zero, wake_time_low | at most 50 ns at ss_cold | | 24.7 ns, 24.4 ns | whole macro, extracted columns |
| retention_entry, _exit_zero, _exit_low | 0 bits | 0 | 0 at every corner | whole macro, extracted columns |
| retention_qcrit_n1, _p1, _n2, _p2 (vdda at 0.95 V_RET, bitlines at 0 V) | at least 8 fC | 100, 13.41, 15.46, 17.87 fC | 10.64 fC (P1, ss_cold) | extracted column |
| retention_hold (0.907 V, 30 seeds at tt) | 0 cells | 0 | | extracted column |
| bist_wake_unknown, bist_wake_done | 0 | 0, 0 | | RTL |

The critical charge is found on row 0 of the column in standby, with the wordline driver's schematic on its wordline. The access bench reads row 0 and row 15 of column 0 through the macro's decoder and wordline drivers. signoff's own table (`build/signoff/acacia_latch/spec/table.md`) labels every transistor row of the macro's configuration "met on the schematic", although the column netlist that it simulated (`build/signoff/acacia_latch/netlists/column.spice`) is the Magic extraction. The column's own configuration labels its row "layout". The missed rows are listed in `signoff/pending` with their figures: the stretch row predictor_light, which gates nothing, and the deep-sleep current at ff_hot, where the cells alone draw 511.9 nA from vdda in the hold. One cell in each state at V_RET draws 5.48 nA at ff and 70 C whether the bitlines sit at 0 V or are held at vdda (`make cell-leakage`), so the 256 cells alone exceed the 500 nA budget and the row stays unmet with its analysis in its `out_of_reach` (`doc/failures.rst`, section 30).

The faults phase took 267 s for the macro and 6 s for the column, and every planted fault was caught. The quarter-area capacitor failed qcrit_n2 and, through the model bench's own block run, bist_bench, the sense-amplifier wiring slip failed access_time with every read wrong, the March C- slip failed bist_bench, and the layout slip failed the column's LVS. The two slips of the deep-sleep mode are aimed at short benches that hold the sleep circuits, the row and control periphery and one extracted column: the clamps released with sleep failed wordline_exit_short, and the header gate taken from the wrong stage of the sleep control, which leaves the header on in deep sleep, failed deep_sleep_short_typical (`doc/failures.rst`, sections 31 and 32).

The whole of `.ci/run` took 1431 s wall and 10056 s user plus 70 s system time (168.8 CPU-minutes) on 8 cores, measured with `/usr/bin/time` on the clean clone, within the aim of 25 minutes (a clean clone of d1b4498, run right after it on the same machine, took 2959 s wall and 14766 CPU-seconds). A second run, on a clean clone of commit 2f1fab1 whose decks are the same to the character, took 1604 s wall and 11620 CPU-seconds, over the aim, so the CI time stays in `signoff/pending`. The spec phase took 1148 s and is bound by CPU time: the five array runs took 726 s to 837 s each, and the two configurations run side by side. The array, exit and read_mismatch decks use the trapezoidal rule, which against runs at reltol 1e-4 reads the header drop at tt 1.4 mV high and the least split 23 mV low, and the exit decks hold the plain top level (`doc/failures.rst`, section 39).

## 4. Use

The main job builds the netlists and the column's GDS, simulates the whole array at the typical corner and prints its bit errors, least bitline split and header drop:

```
make typical
```

On a fresh clone of commit ccd1ca0 with an empty HOME it took 668 s (wall and CPU, one thread, run alone) and ended with exit 0: 0 bit errors, least split 620 mV and a header drop of 28.5 mV against the 30 mV that the sign-off holds at ss_cold, where the same deck gives 21.4 mV. `signoff sim` judges every row of a bench at the corner that it runs, so the header_drop row, which the sign-off holds at ss_cold alone, is judged at tt here too.

The tests of the project's own measurements run with:

```
make test
```

On the same fresh clone, right after `make typical`, it passed 479 tests in 9 s.

`make gds` draws the column into `build/gds/column.gds`, `make signoff` runs the whole sign-off of the macro, `make sim BENCH=qcrit CORNER=ff_hot` runs one bench at one corner, `make crossings` runs the block benches at the crossing corners of `doc/crossings.rst`, and `.ci/run` is what CI runs on a clean clone. `make netlists` builds the kit-cell netlists of the self-test and pin multiplexer that the decks hold, `make bist-sequence` and `make bist-reset` run the self-test's testbenches in Icarus, and `make bist-flow` runs it through Yosys and OpenROAD. `make cosim` runs the whole March C- of the self-test through d_cosim and Verilator on the transistor array at tt (about 45 minutes on one core, outside CI), and `make cosim-short` its first element. `make drv` and `make qcrit-vdda` run the two searches that choose V_RET (the data retention voltage over 30 seeds, and the critical charge against vdda) and record them in `doc/retention_drv.txt` and `doc/retention_qcrit.txt`, and `make bist-wake` runs the self-test's wake test in Icarus. `make cell-leakage` holds one cell in each state at V_RET with the wordline low, the bitlines at 0 V and held at vdda, at tt and ff_hot, and records the currents in `doc/retention_leakage.txt`. `make current-blocks` runs the standby deck and the exit from vddp at 0 V on the metered copy of the top level (`standby_blocks`, `sleep_exit_blocks`) at tt and ff_hot, and records the current by block of datasheet section 7.1 in `doc/current_blocks.txt`; CI runs the rows' decks on the plain top level, because the meters nearly triple the exit deck's Newton iterations. `make qcrit-nocap` runs the critical-charge bench on a copy of the cell without its cap_cmim, for the datasheet's comparison, and `python3 doc/plots/plots.py --run build/signoff/acacia_latch` draws the datasheet's plots from a sign-off run. `make plot-sleep-exit` runs the exit from deep sleep with vddp at 0 V (`sleep_exit_zero`) at one corner, reruns its deck with vddp, wl0, ready, sleep and the header current written out, and draws `doc/plots/sleep_exit_tt.png` (for CORNER=tt) with `doc/plots/sleep_exit.py`. `make access-macro` makes the access bench's reads on the whole macro beside its stand-in of column 0 at every corner, outside CI, and records both access times in `doc/access_macro.txt`. `make plot-sense-split` reruns the slowest read of the access bench at ss_cold with sae fired at 17 bitline splits and draws `doc/plots/sense_split_ss_cold.png` with `doc/plots/sense_split.py`. `python3 -m acacia.layout_rules build/gds/column.gds column` prints the margins of two of the kit's rules on the drawn column (the substrate-tie distance LU.b and the space beside wide lines), which CI prints too. The kit's DRC deck, run by signoff, stays the gate for those rules.

## 5. Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2` | sg13_lv devices, cap_cmim, standard cells for pin drivers and loads, device generators and DRC deck |
| Magic | draws the column from `layout/` and extracts it (through signoff) |
| `signoff` | the project's sign-off, with KLayout DRC, netgen LVS and Magic extraction; its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3.11 with numpy, scipy, pytest, matplotlib and klayout | bench scripts, measurements, the layout rule script, the layout picture and their tests |
| GNU make | netlists, decks, the GDS, tests and sign-off |
| Yosys 0.69 with its slang front end | the self-test and pin multiplexer in kit cells for the decks |
| Icarus Verilog 13 | the self-test's sequence and reset testbenches |
| Verilator | the self-test bench around the macro model, and the self-test in the co-simulation through ngspice's d_cosim |
| OpenROAD flow at `$FLOW_HOME` | place and route of the self-test, slack at the slow and fast corners |

## 6. Documents

`doc/design_review.rst` holds the review findings and what covers each, `doc/failures.rst` the failures met in design with their causes and fixes, `doc/crossings.rst` the block benches at the crossing corners, and `doc/self_test.rst` the March C- self-test, its netlists in the decks and its flow, `doc/models.rst` the access model and the separatrix predictor, and `doc/retention.rst` the choice of V_RET and the retention checks. `doc/datasheet.rst` is the macro's datasheet, with the results of one CI run and its plots in `doc/plots/`, made by `doc/plots/plots.py`. `doc/plots/column_layout.png` is a picture of the drawn column and `doc/plots/column_layout_zoom.png` a closer view of a mirrored cell pair and of the sense amplifier's matched pairs, both made from the built GDS by `doc/plots/layout.py`. What is not built or not met yet is listed in `signoff/pending`, which CI prints.
