..
   --------------------------------------------------------------------------
   datasheet.rst    acacia-latch datasheet
   --------------------------------------------------------------------------

=====================================
acacia-latch 256-bit always-on SRAM
=====================================

1. Description
==============

acacia-latch is a static RAM macro of 16 words by 16 bits on IHP SG13G2. It
holds the state of a power-management chip through deep sleep at nanoamp
standby current and is built to survive particle strikes while it sleeps.
Every 6T cell carries a cap_cmim of 11.4 um2 (17.6 fF at typical) on its
heavy node qb, so the cell is capacitively asymmetric. A strike on the heavy
node must then deliver about C2 times the critical voltage, and a fast strike
on the light node q cannot cross the dividing line of the two nodes (Jeppson,
Lieneweg and Buehler, "Single Event Upset Behavior of CMOS Static RAM
Cells", sections on the dividing line and the critical charge).

One word is one row, so there is no column multiplexer. Every column has its
own precharge, write driver and latch sense amplifier. A static NAND-NOR
decoder with one driver per row selects the wordline, and two-stage drivers
carry pre_n, we and sae across the 16 columns. Precharge, wordline enable and
sense enable are pins timed by the user or by the built-in March C-
self-test, so the analog core has no clock of its own.

The blocks are shown below.

::

            a0..a3   wl_en                 test   clk  rst_n
              |        |                     |     |     |
              |        |                 +---v-----v-----v---+
              |        |                 |    acacia_bist    |--> pass, done
              |        |                 +---------+---------+
              |        |                           |
        +-----v--------v---------------------------v---------+
        |                   acacia_pin_mux                   |
        +-----+--------------------+-------------------------+
              |                    |
        +-----v--------------+     |  pre_n we sae
        |    row_decoder     |     +---> 3 x control_driver
        +-----+--------------+                 |
              | 16 x wordline_driver           v
              +------------------> 16 columns of 16 cells, precharge,
                                   write driver and sense amplifier
                                              |
                                       dout0..dout15

2. Pins
=======

The pins are listed below. Every pin is active high except pre_n. Standby is
every input low, which leaves the wordlines low, the precharge on and the
sense amplifiers off.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - a0..a3
     - in
     - word address
   * - din0..din15
     - in
     - write data
   * - we
     - in
     - write enable
   * - pre_n
     - in
     - precharge, active low
   * - wl_en
     - in
     - wordline enable
   * - sae
     - in
     - sense enable
   * - dout0..dout15
     - out
     - read data, held while sae is low
   * - test
     - in
     - hands the pins to the self-test and starts it
   * - clk
     - in
     - self-test clock, 400 MHz, stopped in standby
   * - rst_n
     - in
     - self-test reset, active low
   * - pass, done
     - out
     - self-test result, valid while done is high
   * - sleep
     - in
     - deep sleep: header off, wordlines clamped low, outputs isolated low
   * - ready
     - out
     - high once vddp is up and the clamps have released, low in deep sleep
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V, always on
   * - vdda
     - supply
     - the cells' sources and wells, vdd in normal operation and V_RET in
       deep sleep
   * - vddp
     - supply out
     - the header's output, which feeds the periphery and the self-test

3. Timing
=========

The pin timing is a set of minimums on a grid of four equal phases of
1.25 ns. A controller may stretch any phase or run at a whole multiple of the
grid, and every interval then stays at or above its minimum. Every transistor
bench uses exactly the minimums below at every corner, counted from the start
of an operation, which begins with pre_n low.

.. list-table::
   :header-rows: 1

   * - Interval
     - Minimum
     - Phases
     - Edges in the benches
   * - tPRE, precharge (pre_n low) before pre_n, address, din and we rise
     - 1.25 ns
     - 1
     - 0 to 1.25 ns
   * - tAS, address, din and we setup to wl_en rising
     - 1.25 ns
     - 1
     - 1.25 to 2.5 ns
   * - tWS, wl_en rising to sae rising in a read
     - 1.25 ns
     - 1
     - 2.5 to 3.75 ns
   * - tWP, wl_en high
     - 2.5 ns
     - 2
     - 2.5 to 5.0 ns
   * - tSAE, sae high in a read
     - 1.25 ns
     - 1
     - 3.75 to 5.0 ns
   * - tCYC, one operation
     - 5.0 ns
     - 4
     - wl_en, pre_n, we and sae fall at 5.0 ns

The output follows sae within the maximum below and then holds the value
read while sae is low.

.. list-table::
   :header-rows: 1

   * - Interval
     - Maximum
     - Checked by
   * - tSD, sae rising to dout valid
     - 1.875 ns
     - the array bench samples dout 1.875 ns after sae rises, at every corner
   * - access time, wordline at 50 % to dout valid, sae at a 100 mV split
     - 5 ns
     - access_time, column 0 read in the macro's periphery (section 8)

The slowest sae pin to dout of the array bench, from the pin through the
control driver to the output buffer, was 1.476 ns at ss_cold (section 5), so
tSD is set one and a half phases after sae. The array bench's one sample of
each read lies 0.625 ns into the next operation's precharge, after sae was released at its least width, so a wrong
bit there fails tSD or tSAE. The self-test runs the grid at one 2.5 ns clock
a phase (tCYC 10 ns) and reads dout at the clock edge that ends the next
operation's first phase.

4. Operating conditions
=======================

The macro is specified over the ranges below, and every figure in this
datasheet is simulated at the five corners that follow.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - 0 C
     - worst case
   * - ff_hot
     - ff
     - 1.32 V
     - 70 C
     - best case
   * - sf_cold
     - sf
     - 1.08 V
     - 0 C
     - typical
   * - fs_hot
     - fs
     - 1.08 V
     - 70 C
     - typical

The crossings of the passives against the transistors are in section 10.

5. Results
==========

Every figure in this datasheet comes from one CI run, ``.ci/run`` on a
clean clone of commit ccd1ca0, unless its section names another run. That
run ran ``signoff run signoff/acacia_latch.toml`` at the five corners and
``signoff run signoff/column.toml``. The column in every transistor figure is
its Magic extraction (capacitance only). The row decoder, the wordline and
control drivers, the kit's pin buffers and the synthesised logic are
simulated from their netlists. The table below gives every row of the
specification with its limit, its figure at tt and at the worst corner, and
where the figure comes from.

.. list-table::
   :header-rows: 1
   :widths: 26 18 16 18 22

   * - Row
     - Limit
     - tt
     - Worst corner
     - Source
   * - function_typical, bit errors at tt
     - 0 bits
     - 0
     -
     - whole macro, extracted columns
   * - function_corners, bit errors at every corner
     - 0 bits
     - 0
     - 0 at every corner
     - whole macro, extracted columns
   * - qcrit_n1
     - at least 8 fC
     - 100 fC (no flip)
     - 100 fC at every corner
     - extracted column
   * - qcrit_p1
     - at least 8 fC
     - 56.61 fC
     - 20.12 fC (sf_cold)
     - extracted column
   * - qcrit_n2
     - at least 8 fC
     - 17.76 fC
     - 15.66 fC (sf_cold)
     - extracted column
   * - qcrit_p2
     - at least 8 fC
     - 19.86 fC
     - 17.55 fC (fs_hot)
     - extracted column
   * - qcrit_n2_typical (stretch)
     - at least 12 fC at tt
     - 17.76 fC
     -
     - extracted column
   * - qcrit_p2_typical (stretch)
     - at least 12 fC at tt
     - 19.86 fC
     -
     - extracted column
   * - standby_typical
     - at most 200 nA at tt
     - 61.4 nA
     -
     - whole macro with the self-test logic, extracted columns
   * - standby_fast_hot
     - at most 2500 nA at ff_hot
     -
     - 2125 nA (ff_hot)
     - whole macro with the self-test logic, extracted columns
   * - access_time
     - at most 5 ns
     - 0.858 ns
     - 1.561 ns (ss_cold)
     - column 0 in the macro's periphery, extracted column (signoff sim at 7bdc890, section 8)
   * - access_column (column configuration)
     - at most 5 ns at tt, ss_cold, ff_hot
     - 0.858 ns
     - 1.561 ns (ss_cold)
     - column 0 in the macro's periphery, extracted column (signoff sim at 7bdc890, section 8)
   * - read_margin, 30 seeds at tt
     - at least 200 mV
     - 992 mV (worst seed, 18)
     -
     - extracted column
   * - read_errors, 30 seeds at tt
     - 0 bits
     - 0
     -
     - extracted column
   * - model_access
     - at most 15 %
     - 1.04 %
     - 6.89 % (ss_cold)
     - model, terms from block runs, against the access bench's reads (signoff sim at 7bdc890, section 8)
   * - predictor_heavy (stretch)
     - at most 20 %
     - 8.46 %
     - 14.43 % (ff_hot)
     - model, against simulation of the extracted column
   * - predictor_light (stretch)
     - 0 sites
     - 0
     - 1 site (sf_cold), missed
     - model, against simulation of the extracted column
   * - bist_bench
     - 0 failed runs
     - 0 of 22
     -
     - RTL around the macro model
   * - bist_reset
     - 0 unknown bits
     - 0
     -
     - RTL
   * - bist_setup_slow
     - at least 0 ns
     - 0.566 ns
     -
     - routed logic
   * - bist_hold_slow
     - at least 0 ns
     - 0.241 ns
     -
     - routed logic
   * - bist_setup_fast
     - at least 0 ns
     - 1.251 ns
     -
     - routed logic
   * - bist_hold_fast
     - at least 0 ns
     - 0.073 ns
     -
     - routed logic
   * - bist_route
     - 0 violations
     - 0
     -
     - routed logic

The array bench also printed the figures below, which are not rows. The
slowest sae pin to dout of a read that changes the output lies below the
1.875 ns of tSD at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least bitline split at sae (mV)
     - Slowest sae to dout (ns)
   * - tt
     - 620
     - 0.895
   * - ss_cold
     - 278
     - 1.476
   * - ff_hot
     - 823
     - 0.579
   * - sf_cold
     - 404
     - 1.131
   * - fs_hot
     - 444
     - 1.199

6. Critical charge
==================

The critical charge is the least charge of a double-exponential strike on one
site of row 0 that flips the cell in standby, found by a bracketing search to
0.1 fC on the extracted column. N1 and P1 are the drains of the light
inverter (node q), N2 and P2 those of the heavy inverter (node qb, which
carries the cap_cmim). A site that holds at 100 fC is printed as 100 fC. The
table below gives every site at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - N1 (fC)
     - P1 (fC)
     - N2 (fC)
     - P2 (fC)
   * - tt
     - 100 (no flip)
     - 56.61
     - 17.76
     - 19.86
   * - ss_cold
     - 100 (no flip)
     - 22.42
     - 19.17
     - 20.57
   * - ff_hot
     - 100 (no flip)
     - 100 (no flip)
     - 17.69
     - 19.33
   * - sf_cold
     - 100 (no flip)
     - 20.12
     - 15.66
     - 19.27
   * - fs_hot
     - 100 (no flip)
     - 43.53
     - 16.79
     - 17.55

The same search on the cell without its cap_cmim (``make qcrit-nocap``, a
copy of the project with the capacitor deleted from ``spice/bitcell.spice``,
run on 2026-12-25 at commit 9359876, on the schematic column) gives the figures below. The capacitor raises the
heavy-node charge by a factor of 6 to 11 at N2 and P2, and with it the
light-node sites need more charge than the heavy-node sites at every corner.
Note that the figures without the capacitor come from the schematic column,
and those with it from the extracted column.

.. list-table::
   :header-rows: 1

   * - Corner
     - N1 (fC)
     - P1 (fC)
     - N2 (fC)
     - P2 (fC)
   * - tt
     - 5.06
     - 6.61
     - 1.97
     - 2.88
   * - ss_cold
     - 4.09
     - 5.35
     - 1.78
     - 2.39
   * - ff_hot
     - 6.03
     - 7.67
     - 2.06
     - 3.30
   * - sf_cold
     - 4.58
     - 5.54
     - 1.78
     - 2.53
   * - fs_hot
     - 4.19
     - 5.64
     - 1.69
     - 2.60

.. image:: plots/qcrit_corners.png

7. Standby current
==================

The standby current is the supply current of the whole macro with every input
low and the self-test's clock stopped, including the synthesised self-test
and pin multiplexer in kit cells. The standby bench holds two macros, every
cell at q = 0 in one and q = 1 in the other, and the row takes the larger.
vdda is tied to vdd through its own source and sleep is held low, and the
row takes the sum of the vdd and vdda currents.

The figures below come from the CI run of section 5. The specification states
the typical limit at tt and the worst at ff_hot, so the bench runs at those
two corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Limit
     - Every cell q = 0
     - Every cell q = 1
   * - tt
     - 200 nA
     - 53.5 nA
     - 61.4 nA
   * - ff_hot
     - 2500 nA
     - 1933 nA
     - 2125 nA

The self-test and pin multiplexer add about 29 nA at tt and 842 nA at ff_hot
to the macro alone (27.3 nA and 1230 nA in the CI run of commit 031a587). The
decks hold the netlist synthesised for them (160 cells for the self-test).
The routed netlist adds timing-repair buffers and the clock tree, and the
same ff_hot deck gave 2238 nA with it (a run outside CI, ``doc/self_test.rst``).

.. image:: plots/standby_states.png

7.1 Current by block
--------------------

Copies of the standby deck and of the exit deck from vddp at 0 V
(``benches/standby_blocks.sp`` and ``benches/sleep_exit_blocks.sp``) include
a copy of the top level (``benches/acacia_latch_metered.spice``, typed out
from ``spice/acacia_latch.spice`` by ``benches/generate.py``) that places a
0 V meter on the supply of the sleep control, of the header and of the
isolation gates, on the header's gate, on the header's output and on the
periphery's share of that output. The self-test's share is the header's
output less the periphery's. The isolation gates of pass and done sit beside
the macro. The standby copy meters them on their own, while in the exit copy
the isolation row is what the macro's vdd meter leaves after the sleep
control and the header. The blocks therefore add up to the deck's total,
which is the standby row's figure awake and the deep-sleep current asleep.
The rows' own decks hold the plain top level, because the meters nearly
triple the exit deck's Newton iterations (``doc/failures.rst``, sections 38
and 39), and ``make current-blocks`` runs the two copies outside CI.

The table below gives each block's current. Awake is the standby deck with
every cell at q = 1, the state that sets the row. Asleep is the hold of the
exit from vddp at 0 V, with vdda at V_RET and vddp, the periphery and the
bitlines at 0 V, where the exit decks hold the pin multiplexer, two tie
cells and the 38 decap cells of section 16.3 in place of the self-test. Every
figure comes from the run of ``make current-blocks`` on 2026-12-26 that
``doc/current_blocks.txt`` records, on the extracted columns.

.. list-table::
   :header-rows: 1
   :widths: 34 10 14 14 14 14

   * - Block
     - Supply
     - Awake, tt (nA)
     - Awake, ff_hot (nA)
     - Asleep, tt (nA)
     - Asleep, ff_hot (nA)
   * - cells
     - vdda
     - 8.94
     - 162.3
     - 8.85
     - 511.9
   * - periphery (decoder, wordline and control drivers, precharge, write
       drivers, sense amplifiers)
     - vddp
     - 18.39
     - 1067.8
     - 1.58
     - 86.2
   * - self-test and pin multiplexer
     - vddp
     - 29.85
     - 855.0
     - 2.06
     - 85.7
   * - header gate
     - vdd
     - 3.75
     - 20.85
     - 0.12
     - 9.19
   * - sleep control, with the gates of the wordline clamps
     - vdd
     - 0.30
     - 8.16
     - 1.23
     - 10.00
   * - isolation gates (18)
     - vdd
     - 0.21
     - 10.57
     - 0.18
     - 6.22
   * - total
     -
     - 61.44
     - 2124.7
     - 14.01
     - 709.1

Awake, the header's gate current flows from vdd through its gate oxide into
the sleep control's pull-down. Asleep, the header is off and its off current
is what vddp draws (the periphery and the logic), while its gate carries a
fraction of a nanoampere, of either sign. The sleep control drives the gates
of the 16 wordline clamps, which asleep draw about 1 nA of gate current at
tt.

The header and the always-on gates were sized with their leakage in the
trade. A header's gate current grows with its gate area, and a minimum
channel gives the least area for a given drop, while its off current asleep
falls with a longer channel. The stack of two 300 um devices of d1b4498 had
four times the gate area of one device of the same resistance. The header is
now one device of 200 um and 0.15 um, which drops 28.5 mV in the array
deck's reads at tt and 21.4 mV at ss_cold against 30 mV (the CI run of
section 5, extracted columns, with the trapezoidal rule, which reads the
drop at tt 1.4 mV above a reltol 1e-4 run). A single device of
0.13 um with the same drop would draw about a quarter less gate current and
about 40 % more off current (one-device operating points with the kit's
corner models), which would put the deep-sleep current at tt near 15.2 nA,
over its 15 nA. The sleep control's
devices are of about minimum width, and a PMOS that is off while awake has a
0.20 um channel, which cuts its off current to about a quarter at ff_hot.
The clamp gate keeps its 1 um NMOS and 2 um PMOS, because narrower devices
there left the array deck stopping at ss_cold. The header's gate is pulled up
by a 1 um device, which turns the header off over several nanoseconds at
entry, well within tSLP, and pulled down by a 1 um device at exit. The
isolation gates are of minimum width with 0.20 um PMOS. The table below
compares the always-on blocks with those of commit d1b4498 on the same decks.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Block
     - Awake, ff_hot, d1b4498 (nA)
     - Awake, ff_hot, now (nA)
     - Asleep, tt, d1b4498 (nA)
     - Asleep, tt, now (nA)
   * - header gate
     - 57.24
     - 20.85
     - 0.18
     - 0.27
   * - sleep control
     - 67.35
     - 8.16
     - 1.96
     - 1.08
   * - isolation gates (18)
     - 55.29
     - 10.57
     - 1.19
     - 0.17
   * - header off current (periphery and logic asleep)
     -
     -
     - 2.15
     - 3.42
   * - deck total
     - 2264.9
     - 2124.7
     - 14.33
     - 13.73

8. Access time
==============

The access time runs from the selected wordline at 50 % to the dout pin at
50 %, with the column's sae at 50 % when the bitlines are split by 100 mV.
The access bench reads rows 0 and 15 of column 0, both data, in the macro's
own periphery: every pin through a kit buffer and the top level's pin wire,
the row decoder and the 16 wordline drivers on vddp behind the header, the
control drivers, and the column's output through its isolation gate onto
the pin's 4 fF wire, the self-test's inputs and a receiving flip-flop. The
other 15 columns' loads on sae, pre_n and each wordline, and the
self-test's largest dout input, are capacitors measured at each corner (at
tt 13.4 fF of sae, 2.7 fF of pre_n and 2.6 fF of wordline a column, and
6.6 fF on the worst dout pin). A first run finds the split and the delay
from the sae source to the column's sae, and the timed read fires sae so
that the column's sae crosses 50 % at the split.

The access model predicts the same interval from block runs at the same
corner:

   t_access = t_split + t_sense + t_track + t_iso

with t_split the time from the wordline at 50 % until the read cell, whose
current follows its rising wordline, has taken C_bl x 100 mV from its
bitline; t_sense the sense amplifier's delay from a held split with sae
through the control driver carrying 16 columns; t_track its extra delay
from the smaller split that the latch nodes hold when sae fires; and t_iso
the isolation gate's delay onto the pin's load (``doc/models.rst``).

The table gives the slowest read at every corner, the model's figure for
the same read and its terms. They were printed by ``signoff sim
signoff/acacia_latch.toml model --corner CORNER`` at commit 7bdc890 on the
extracted column, one run a corner outside CI; the transistor figures are
the access bench's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest read
     - Transistors (ns)
     - Model (ns)
     - Error (%)
     - t_split, model / transistors (ps)
     - t_sense (ns)
     - t_track (ns)
     - t_iso (ns)
   * - tt
     - row 15, q = 1
     - 0.858
     - 0.867
     - 1.04
     - 158.6 / 138.5
     - 0.438
     - 0.028
     - 0.242
   * - ss_cold
     - row 0, q = 0
     - 1.561
     - 1.453
     - 6.89
     - 199.1 / 195.6
     - 0.908
     - 0.087
     - 0.260
   * - ff_hot
     - row 0, q = 1
     - 0.572
     - 0.589
     - 2.93
     - 111.9 / 94.1
     - 0.275
     - 0.015
     - 0.188
   * - sf_cold
     - row 15, q = 0
     - 1.127
     - 1.100
     - 2.39
     - 157.5 / 156.1
     - 0.682
     - 0.044
     - 0.217
   * - fs_hot
     - row 15, q = 1
     - 1.117
     - 1.118
     - 0.06
     - 197.9 / 171.6
     - 0.562
     - 0.040
     - 0.319

The model agrees within 6.89 % at every corner (ss_cold), against the
specification's 15 %. Its split is long by up to 26 ps and its sense part
short by up to 110 ps (ss_cold).

The stand-in of the other 15 columns and the self-test was checked once
against the whole macro. ``make access-macro`` at commit 7bdc890 (outside
CI, record in ``doc/access_macro.txt``) made the same reads on
``spice/acacia_latch.spice`` with its 16 extracted columns, header and sleep
control and the synthesised self-test in reset on its dout pins, every
column holding the bench's pattern, and took the last of the 16 dout pins.
The whole macro read 0.861 ns (tt), 1.571 ns (ss_cold), 0.589 ns (ff_hot),
1.140 ns (sf_cold) and 1.132 ns (fs_hot), so the access bench is fast by
0.40 % to 2.74 % (ff_hot). Against the whole macro the model is within 7.50
% (fast, ss_cold).

The read below is the slowest read of the access bench at ss_cold (row 0, q
= 0), from the access bench run that ``make plot-sense-split`` makes first,
at commit 7bdc890, drawn by ``plot_read`` of ``doc/plots/plots.py``.

.. image:: plots/read_ss_cold.png

The access bench fires sae when its first run of the same read shows the
bitlines split by 100 mV. The curve below reruns that read at ss_cold with
sae fired at 17 times around the bench's own (``make plot-sense-split`` at
commit 7bdc890, a run outside CI). In the timed read the bench's sae meets a
split of 121.9 mV at its 50 % point, against the 100 mV of the split run,
whose sae fires after the window. Every read gave the right data for splits
from 33.6 mV to 360.6 mV. The time from the column's sae at 50 % to the dout
pin at 50 % falls from 1.551 ns at 33.6 mV to 1.364 ns at the bench's own
sae and 1.160 ns at 360.6 mV.

.. image:: plots/sense_split_ss_cold.png

9. Read margin under mismatch
=============================

The read margin is the least abs(q - qb) of any cell during a read, with
fixed-seed device mismatch on every transistor of the extracted column and
an untrimmed sense amplifier. The 30 seeds at tt of the CI run of section 5
gave a worst margin of 987 mV (seed 8) against the limit of 200 mV, and every
seed read every bit right. The specification asks for this row on the
schematic column, so the extracted column is the stricter case.

10. Crossings
=============

The block benches were also run once at four crossings of the passives
against the transistors (``doc/crossings.rst``), first on the schematic
column and again with ``make crossings`` on the extracted column with split
supplies. Every row that applies there was met. On the extracted column the
least margin was the light-node P1 strike at ss with best-case passives,
13.03 fC against 8 fC.

11. Layout and area
===================

The column is drawn by the Magic Tcl scripts in ``layout/`` from the kit's
device generators, and every device size is read from its subcircuit. The
drawn sizes below come from ``make gds``, and the column's DRC and LVS from
the CI run of section 5.

.. list-table::
   :header-rows: 1

   * - Item
     - Drawn
   * - column
     - 5.04 um x 119.69 um, 603.2 um2
   * - gap from the array's wells (vdda) to the precharge's well (vddp)
     - 1.81 um, rule NW.b1 asks 1.8 um
   * - cell pitch
     - 5.04 um x 4.60 um, 23.2 um2
   * - cap_cmim
     - 3.60 um x 3.16 um, 11.4 um2, 17.6 fF at typical (ngspice AC run of the kit's model)
   * - sense amplifier
     - 5.04 um x 30.74 um
   * - write driver
     - 5.04 um x 6.95 um
   * - precharge
     - 5.04 um x 4.20 um

The bitcell is drawn once and placed 16 times, mirrored in pairs that share
bitline contacts and substrate ties, on a pitch set by the cap_cmim's Metal5
plate (rule MIM.c). The cap's top plate goes to vss through TopVia1 and a
TopMetal1 plate common to the column, and its bottom plate is a Metal5 island
on qb. The sense amplifier's latch NMOS pair is split into half-width devices
on two rows in a crossed common-centroid pattern with dummies at both ends,
while its latch PMOS pair and its isolation pair are mirror-symmetric about
the column's centre line.

The cells are on vdda and the periphery on vddp, so their N-wells are on
different nets and lie 1.81 um apart. sae reaches the latch through a
Metal3 bar over the isolation gates and a Metal4 trunk on the centre line,
and the bitlines end at the isolation devices, which leaves 0.133 fF from sae
to each bitline in the extraction, against 3.14 fF before the redraw. The
whole column and a closer view of a mirrored cell pair and of the sense
amplifier's pairs are shown below.

.. image:: plots/column_layout.png

.. image:: plots/column_layout_zoom.png

12. Rule margins
================

The project's own rule script (``acacia/layout_rules.py``) measures two of
the kit's rules on the built column and prints each as a margin. LU.b keeps
every N+ area outside an NWell within 20 um of a substrate tie, because a
far tie lets a particle strike or an injected current trigger latch-up. The
wide-line space rule keeps the extra space that wide lines need against
etch loading and metal slotting. The kit's DRC deck stays the gate for both.

The margins below were printed by ``python3 -m acacia.layout_rules
build/gds/column.gds column`` in the CI run of section 5. A margin is the
measured distance less the rule's value, so zero is exactly at the rule.

.. list-table::
   :header-rows: 1

   * - Rule
     - Margin
   * - LU.b, N+ outside NWell within 20 um of a substrate tie
     - 15.75 um
   * - Metal1 space beside a line wider than 0.3 um
     - 0.03 um
   * - Metal2 space beside a wide line
     - no neighbour within 20 um of a wide line
   * - Metal3 space beside a wide line
     - 0 um
   * - Metal4 space beside a wide line
     - 0.43 um
   * - Metal5 space beside a wide line
     - 0 um
   * - TopMetal2 space beside a line wider than 5 um
     - no wide line

13. Self-test
=============

The March C- self-test (``rtl/acacia_bist.sv``) runs from its own clock and
takes the macro's pins through the pin multiplexer (``rtl/acacia_pin_mux.sv``)
while test is high. One 2.5 ns clock is one phase, so every interval it makes
is twice the minimum of section 3 and one operation takes 10 ns. It writes and
reads whole words of zeros and ones in the six March C- elements, 160
operations in 644 clocks (1.61 us at 400 MHz) from test rising, and then
raises done, with pass high if every read matched. Its design is described in
``doc/self_test.rst``.

The self-test is checked by three benches of the CI run of section 5, whose
figures are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Result
   * - bist_bench (Verilator, macro model)
     - failed cases
     - 0 of 22
   * - bist_reset (Icarus)
     - unknown output bits after reset
     - 0
   * - bist_flow, slow corner (1.08 V, 125 C)
     - setup and hold slack at 400 MHz, 5 % derate
     - 0.566 ns and 0.241 ns
   * - bist_flow, fast corner (1.32 V, -40 C)
     - setup and hold slack
     - 1.251 ns and 0.073 ns
   * - bist_flow, route
     - detailed-route DRC and antenna violations
     - 0


The bist_bench runs the self-test in Verilator around the real-number model of
the macro (``rtl/acacia_latch_model.sv``). Its access time and its sense
delay, from the sae pin to the dout pin (1.005 ns at tt at commit 7bdc890,
against the model's tSD check of 1.875 ns), come from the access bench's reads
of column 0 in the macro's periphery, and its critical charges from the
critical-charge runs of the extracted column, both made by the bench at tt in
the same run. Its 22 cases include the good model, a stuck-at cell, a coupling
fault between neighbours and a wrong address decode, each of which must be
reported, and 8 fC strikes at every site, which must flip no cell. The routed
self-test holds 196 cells, 29 of them registers (``doc/self_test.rst``).

Two planted faults check the bench in the same run: a slip in the March C-
sequence (``tests/faults/march_slip.patch``) and the cap_cmim at a quarter of
its area (``tests/faults/cap_quarter.patch``), whose critical charge from the
block run falls below 8 fC so that the 8 fC strikes flip cells. Both made
bist_bench fail, as the faults check requires.

14. Co-simulation
=================

The self-test was run once through the whole March C- on the transistor
array by ``make cosim``, outside CI. The RTL of the self-test and the pin
multiplexer runs in Verilator through ngspice's d_cosim, and the macro is the
transistor-level array at tt with the extracted column, the decoder and
drivers from their schematics and every pin through an sg13g2_buf_1. The
bridges switch in 10 ps and the clock is a 400 MHz sawtooth source, because
Verilator cannot step back when ngspice rejects a time step. The record of
that run is given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Record
   * - command
     - ``make cosim`` at commit 8c603fd, which runs ``signoff sim
       cosim/cosim.toml cosim --corner tt --out build/cosim/cosim``
   * - operations
     - 160 (10 a word), sampled at 1623.25 ns
   * - done pin
     - 1.2 V (done = 1)
   * - pass pin
     - 1.2 V (pass = 1)
   * - run time
     - 2538.6 s wall, 2541.0 s user and 2.2 s system, one ngspice thread

``make cosim-short`` runs the first March element and the first two reads of
the second as a quicker check, and its last run read both words right in
336 s. The rows that make
``make cosim`` exit with an error when done or pass is low were added to
``cosim/cosim.toml`` after the run above and do not change the simulation.

15. Stability and start-up
==========================

The macro contains no feedback amplifier, reference or self-biased block.
The sense amplifier is a clocked latch that starts from its precharged state
at every read, so there is no loop to compensate and no start-up state to
check.

16. Deep sleep
==============

In deep sleep the cells keep their data on vdda at the retention level
V_RET, while a PMOS header (``spice/power_header.spice``, one device of
200 um and 0.15 um) cuts vdd from the periphery's supply vddp. The
decoder, the wordline and control drivers, the precharge, write drivers and
sense amplifiers and the self-test block are on vddp. An NMOS clamp on every
wordline, with its gate on vdd, turns on as soon as sleep rises, and the
sleep control (``spice/sleep_control.spice``) releases it after an RC delay
on vdd that outlasts vddp's ramp from 0 V at every corner. ready rises when
the clamps release. Every output (dout0 to dout15, and the self-test's pass
and done) passes an isolation gate on vdd that holds it low while ready is
low, and the self-test is held in reset while ready is low. Normal operation
is unchanged with vdda tied to vdd and sleep low.

The sequence is given below.

.. list-table::
   :header-rows: 1

   * - Step
     - Order
     - Limit
   * - entry
     - every pin at standby (pre_n, wl_en, we and sae low), sleep rises,
       ready falls, vdda may fall to V_RET after tSLP
     - tSLP of 20 ns in the benches
   * - hold
     - vdda at V_RET, vddp falling with its leakage over tens to hundreds of
       microseconds, wordlines clamped, bitlines floating down
     - no bit error for any hold time
   * - exit
     - vdda back at vdd, sleep falls, the header recharges vddp, the clamps
       release, ready rises, the macro may be read
     - tWAKE, sleep falling to ready rising, at most 50 ns

16.1 Retention level
--------------------

V_RET is the lowest level whose value 5 % low (the regulator's tolerance)
still lies 100 mV above the data retention voltage (DRV) and 20 mV above
V_Q8, the lowest vdda at which every site keeps 8 fC at every corner. Both
bounds are the worst of the five corners, taken by ``make drv`` and ``make
qcrit-vdda`` on the schematic column on 2026-12-25 (``doc/retention.rst``,
records in ``doc/retention_drv.txt`` and ``doc/retention_qcrit.txt``). The
derivation is given below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - DRV, worst of 30 seeds and five corners
     - 267.5 mV (fs_hot, seed 23)
   * - V_Q8
     - 0.980 V (P1 at ss_cold)
   * - (DRV + 100 mV) / 0.95
     - 0.387 V
   * - (V_Q8 + 20 mV) / 0.95
     - 1.053 V
   * - V_RET, the higher bound rounded up to 10 mV
     - 1.06 V
   * - 0.95 V_RET, where CI checks the critical charge
     - 1.007 V
   * - 0.95 V_RET less 100 mV, where CI checks the hold
     - 0.907 V

The light node's P1 site sets the level, because its charge falls fastest
with the supply. The plot below gives the least charge of each site over the
five corners against vdda, with the periphery off and the bitlines at 0 V
(schematic column).

.. image:: plots/retention_qcrit.png

16.2 Figures
------------

The figures below come from the CI run of section 5, on the extracted
columns, with vdda at V_RET in the hold. The exit decks start from the end
of a hold that no transient could reach (vddp, every periphery and logic
node and both bitlines at 0 V in one deck and at 0.4 V in the other) and
read one word after ready. The deep-sleep current is the sum of the vdd and
vdda currents of the macro with the self-test gated, averaged over 80 ns of
the hold from 0 V. vddp carries the stand-in for the self-test's supply
capacitance of section 16.3.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 11 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - deep-sleep current (nA)
     - 15 at tt, 500 at ff_hot
     - 14.0
     - 0.8
     - 709.1 (missed)
     - 4.8
     - 170.5
   * - tWAKE from 0 V / 0.4 V (ns)
     - 50 at ss_cold
     - 14.7 / 14.7
     - 24.7 / 24.4
     - 8.3 / 8.4
     - 18.4 / 18.3
     - 13.1 / 13.5
   * - vddp ramp from 0 V to 0.95 vdd (ns)
     -
     - 1.18
     - 1.75
     - 0.87
     - 1.56
     - 1.44
   * - largest wordline excursion, entry / exit from 0 V / from 0.4 V (mV)
     - 100
     - 2.2 / 5.3 / 3.4
     - 1.8 / 4.7 / 2.6
     - 2.9 / 6.7 / 4.2
     - 2.1 / 5.5 / 2.7
     - 1.8 / 4.6 / 2.9
   * - highest isolated output, exit from 0 V (mV)
     - 50
     - 0.46
     - 0.07
     - 0.67
     - 0.33
     - 0.40
   * - peak header current at exit from 0 V (mA)
     -
     - 5.34
     - 3.12
     - 9.17
     - 3.87
     - 3.94
   * - bit errors at entry, and at exit from 0 V and 0.4 V
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - critical charge at 0.95 V_RET, bitlines at 0 V, least site (fC)
     - 8
     - 13.41 (P1)
     - 10.64 (P1)
     - 13.29 (N2)
     - 11.27 (P1)
     - 15.91 (N2)

Every cell of two sleeping columns kept both states at 0.907 V in all 30
seeds at tt (retention_hold), and the header drop in the array deck's reads
was 21.4 mV at ss_cold and 28.5 mV at tt against 30 mV. The cells on vdda
draw 511.9 nA of the deep-sleep current at ff_hot with the bitlines at 0 V,
so that row is missed and listed in ``signoff/pending`` with its analysis
(``doc/failures.rst``, section 30). The exit from 0 V at tt is shown below,
from ``make plot-sleep-exit`` on the extracted column at commit d80d2ff,
before the header was resized and before vddp carried the self-test's
load.

.. image:: plots/sleep_exit_tt.png

16.3 Self-test load on vddp
---------------------------

The self-test runs on vddp, so its supply capacitance is charged at every
exit and sets part of vddp's ramp and the header's inrush. ngspice stalls
when the synthesised self-test powers up from 0 V (``doc/failures.rst``,
sections 22 and 29), so the three deep-sleep decks load vddp with 38 kit
decap cells (sg13g2_decap_8) in its place. The deck ``benches/vddp_load.sp``
holds the self-test in reset with every input low, on a supply held at vdd
or at 0.4 V and stepped by 20 mV, and takes the capacitance from the step's
charge less the leakage. The table below gives both loads from ``signoff sim
signoff/acacia_latch.toml vddp_load --corner CORNER`` at commit 9767e1d
(kit-cell netlists, no layout).

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - self-test capacitance at vdd / 0.4 V (pF)
     - 1.339 / 1.117
     - 1.322 / 0.861
     - 1.375 / 1.238
     - 1.348 / 1.072
     - 1.336 / 1.133
   * - stand-in capacitance at vdd / 0.4 V (pF)
     - 1.350 / 1.038
     - 1.311 / 0.805
     - 1.395 / 1.179
     - 1.358 / 1.065
     - 1.334 / 1.028
   * - self-test leakage at vdd / 0.4 V (nA)
     - 23.3 / 5.95
     - 1.79 / 0.09
     - 709 / 310
     - 14.8 / 4.11
     - 73.7 / 36.2
   * - stand-in leakage at vdd / 0.4 V (nA)
     - 25.8 / 0.16
     - 3.42 / 0.03
     - 196 / 0.94
     - 10.3 / 0.14
     - 31.1 / 0.32

The stand-in matches the capacitance within 2 % at vdd and 10 % at 0.4 V at
every corner. It leaks less than the self-test at the hot corners, which
lowers a floating vddp by a few millivolts over the decks' 100 ns hold and
is negligible beside the header's inrush of several milliamperes. The
self-test's own leakage on an awake vddp is counted in the standby rows,
whose deck holds its synthesised netlist.

16.4 Short benches
------------------

Two short benches guard the mode's own circuits at a few seconds a corner.
Each holds the sleep control, the header, the decoder, the wordline drivers
and clamps, the control drivers and all 18 isolation gates, with one
extracted column on the wordlines and on vddp. ``sleep_exit_short`` starts
from the hold's end state with vddp and both bitlines at 0 V and wakes the
macro, and ``sleep_hold_short`` stays asleep and takes the deep-sleep current
of the always-on parts on vdd and of the column's 16 cells on vdda. Each
wordline carries one column instead of sixteen, so the same pull-up during
vddp's ramp moves it further than in the macro, and the short exit is the
stricter test of the 100 mV excursion row. The hold current is a part of the
macro's own, so it is held to the macro's budgets of 15 nA at tt and 500 nA
at ff_hot.

The clean figures below come from the CI run of section 5, on the extracted
column. The hold bench runs at tt and ff_hot alone, where its rows lie. The
faults are the planted patches of ``tests/faults`` applied to a copy of
commit 8c680ce (the sizes of 4352c43), run with ``signoff sim
signoff/acacia_latch.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 11 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - largest wordline excursion at exit from 0 V (mV)
     - 100
     - 4.1
     - 3.7
     - 6.9
     - 4.3
     - 4.4
   * - the same with clamp_early (mV)
     - 100
     - 105.4
     - 170.4
     - 36.5
     - 131.3
     - 90.7
   * - tWAKE (ns)
     -
     - 14.7
     - 24.4
     - 8.3
     - 18.2
     - 13.0
   * - deep-sleep current, always-on parts and one column (nA)
     - 15 at tt, 500 at ff_hot
     - 4.08
     -
     - 181.7
     -
     -
   * - the same with header_stage (nA)
     - 15 at tt
     - 19.7
     -
     - 267.0
     -
     -

The always-on parts draw 3.55 nA of the 4.08 nA at tt and 151.6 nA of the
181.7 nA at ff_hot, almost all of it the header's off current with vddp near
0 V. With header_stage the header stays on, vddp sits at vdd and the
periphery leaks through it. clamp_early fails its row at tt, ss_cold and
sf_cold, where the wordline drivers pull up longest during vddp's ramp, and
stays under 100 mV at ff_hot and fs_hot.

17. Unmet figures
=================

Every row of the specification is met in the CI run of section 5 except the
stretch row predictor_light, which gates nothing. At sf_cold the predictor
calls a flip at the light-node P1 site, where the clamp of 2.144 V puts the
dividing line at 1.127 V, above the stored qb of 1.08 V, while the released
cell holds. The straight dividing line no longer follows the true boundary
that far (1.66 V) from the metastable point.

Of the deep-sleep mode's own rows, the deep-sleep current at ff_hot is
missed, 709.1 nA against 500 nA. The cells on vdda draw 511.9 nA of it in
the hold, and one cell in each state at V_RET draws 5.48 nA at ff and 70 C
whether the bitlines sit at 0 V or are held at vdda, so the 256 cells alone
exceed the budget (``make cell-leakage``, ``doc/retention_leakage.txt``). In
this kit a longer lv NMOS leaks more, so only a bitcell of other devices
could meet the row, and that would be a new design with its own rows. The
row carries this analysis and the header attempts in its ``out_of_reach``.
The planted fault that releases the clamps with sleep lifts the wordlines
of the full exit decks by 43 mV to 56 mV only, under their 100 mV rows, and
is caught by the short exit bench of section 16.4 instead. The deep-sleep
decks hold the pin multiplexer and a stand-in for the self-test's supply
capacitance, because ngspice stalls when the synthesised self-test powers
up from 0 V. Each is listed in ``signoff/pending`` with its figure. CI
took 23.9 minutes on 8 cores in the run of section 5, within its 25 minutes,
after the rows' decks moved to the trapezoidal rule and the plain top level
(``doc/failures.rst``, section 39). A second run of the same decks (commit
2f1fab1) took 26.7 minutes, so the CI time is listed too.
