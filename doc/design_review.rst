..
   --------------------------------------------------------------------------
   design_review.rst    review findings and what covers them
   --------------------------------------------------------------------------

=============
Design review
=============

1. Findings of the plan's review
================================

The plan was reviewed before any circuit existed. The table below keeps one
row for each finding, with the case that would have failed, its severity, the
fix that the design carries and the bench or run that covers it. A finding
whose part is not built yet is marked open, and its part is on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - sae timed from the column's split while the wl_en pin still has to
       pass the decoder and a driver sized for 16 gates
     - breaks function
     - tWS is one datasheet value (one 1.25 ns phase from wl_en) at every
       corner, and the wordline driver is sized for 32 access gates and
       74 um of wire
     - array bench, ``split_min_mv`` at every corner
   * - 2
     - P1 strike on the light node near 10 fC in a symmetric cell, because
       an overdriven N2 pulls qb to the dividing line
     - breaks qcrit_p1
     - asymmetric cell: N2 and P2 narrow and long (0.30 um and 0.35 um),
       A2 longer still (0.40 um), the light inverter sized for read and write
     - qcrit bench at ff_hot and sf_cold before other tuning, then at every
       corner
   * - 3
     - cell pitch set by MIM.c rather than MIM.b
     - breaks the area budget
     - the drawn pitch is 5.04 um by 4.60 um (23.2 um2), set by the
       cap_cmim's Metal5 plate (MIM.c) and the 0.24 um space between plates
     - closed: ``signoff run signoff/column.toml`` (DRC clean, LVS matched),
       areas in the README
   * - 4
     - heavy-node charge taken with the light node held still, while q
       follows qb within about 5 ps
     - breaks the 12 fC stretch
     - C2 of about 17 fF, weak P1 and N1 relative to A1 so q moves slowly
     - qcrit_n2 and qcrit_p2 and their typical stretch rows, and
       predictor_heavy (``doc/models.rst``, section 2)
   * - 5
     - array deck stepping at tstep makes CI too long
     - breaks the CI budget
     - pin timing on a grid of four 1.25 ns phases, reltol 1e-3 with the
       step left to the error control, cells set by .ic
     - array run time at every corner, recorded in the README and in
       ``doc/failures.rst``, section 5
   * - 6
     - planted circuit faults stop meaning anything once the column is drawn
     - breaks the faults check
     - sizes of the drawn column read from the subcircuits, a wiring slip
       for the sense amplifier, a wrong read counted as the full window
     - closed: the cap_cmim quarter-area patch (qcrit_n2), the
       sense-amplifier wiring slip (access_time) and the layout slip (column
       LVS) are ``[[fault]]`` entries that rebuild the GDS with ``make gds``
       and are caught in CI
   * - 7
     - predictor reads C1 from extracted capacitors only
     - breaks predictor_heavy
     - C1 and C2 from a small-signal run of the column
     - ``tests/test_predictor.py`` on a latch with known added capacitors,
       and predictor_heavy (``doc/models.rst``, section 2)
   * - 8
     - output latch follows the bitlines while sae is low, so dout drifts
       during a write
     - a bench cannot run
     - NAND set and reset gated by sae feed an SR latch, so dout changes only
       while sae is high
     - access bench with dout preset to the opposite value; array bench reads
       after writes
   * - 9
     - netlists are chosen by cell name, and wire loads inside the column
       would fail LVS
     - rows on the wrong netlist
     - every block is a listed leaf and the top netlist holds only the top
       level; the drawn column's extraction carries the bitline and wordline
       wires, so the estimated loads (``column_wires``) are retired
     - README results table names the netlist of every figure
   * - 10
     - standby leaves out the self-test logic, which stays powered
     - standby figure low
     - standby budget keeps 50 nA (0.5 uA at ff_hot) for the logic
     - closed: the standby deck holds the synthesised self-test and pin
       multiplexer in kit cells with the clock stopped, and standby_typical
       and standby_fast_hot count them at every corner in CI
       (``doc/self_test.rst``, section 3)

2. Cases from the second review
===============================

Three more cases came from a second reading of the plan. Each is kept below
with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Status
     - Action
   * - 1
     - the asymmetric cell leaks differently with q low and q high, so one
       pattern (or a checkerboard) can hide the worse state
     - fixed
     - the standby deck holds two macros, every cell at q = 0 in one and at
       q = 1 in the other, and prints ``idd_na`` as the larger of
       ``idd_q0_na`` and ``idd_q1_na``
   * - 2
     - the macro model's access time starts inside the column and ignores
       when sae fires, and the pin table has no sae-to-dout delay or least
       sae width
     - fixed
     - the macro model (``rtl/acacia_latch_model.sv``) changes dout t_sense
       after sae rises, with t_sense from the bist_bench's own block run, and
       flags tWS, tWP and sae-width violations; the pin table gives tSD and
       tSAE, and the array bench samples dout once, 1.875 ns after sae and
       after sae fell at its least width, at every corner, and prints
       ``sae_to_dout_max_ns``
   * - 3
     - no run co-simulates the self-test with the transistor array
     - fixed
     - ``make cosim`` runs March C- through d_cosim and Verilator on the
       transistor array at tt with kit buffers on the pins; its record (pass
       pin, run time, command) is in ``doc/datasheet.rst``, section 14

3. Findings of the column review
================================

The drawn column and the faster benches were reviewed before they were
built. The table below keeps one row for each finding and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Status
     - Covered by
   * - 11
     - the extracted column is flat, so the strike writer and the .ic lines
       of the command benches found no bitcell instance and no cell nets
     - closed
     - ``acacia/nodes.py`` writes every node path in the schematic or flat
       form, the strike source goes into the flat column's body, with tests
       on ``tests/cases/column_flat.spice``; the qcrit and access rows run on
       the extracted column in CI
   * - 12
     - the self-test's clock places edges only on its own grid, and the old
       pin timing lay on no four-phase grid
     - closed
     - the pin timing is written as minimums on four phases of 1.25 ns and
       the array bench proves it at every corner; the self-test counts one
       2.5 ns clock a phase, so every interval is twice its minimum
       (``doc/self_test.rst``, section 2), ``make bist-sequence`` checks its
       order and phases, and the flow closes at 400 MHz (bist_flow rows in
       CI)
   * - 13
     - the pin multiplexer of the self-test acts in normal use but is not in
       the array deck
     - closed
     - the multiplexer's synthesised netlist sits in the array deck's pin
       path with test low, so function_typical and function_corners count
       it at every corner in CI
   * - 14
     - faults ran against the built, unpatched views
     - closed
     - every fault that touches ``spice/`` or ``layout/`` names ``make gds``
       as its build, so the copy's column is drawn and extracted again; the
       faults check in CI
   * - 15
     - the critical-charge search cost about 7 CPU-minutes a corner
     - closed
     - the search brackets from a first estimate, and the bench's CPU time
       is in ``doc/failures.rst``, section 5; CI's wall and CPU time are
       measured on a clean clone


4. Findings of the deep-sleep review
====================================

The deep-sleep mode and the drawn macro were reviewed before the mode was
built. The table below keeps one row for each finding, with its severity and
what covers it. The drawn macro comes after the mode, so finding 19 stays
open until it is drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 26 14 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - the exit from deep sleep is never simulated from a collapsed vddp,
       because vddp falls over tens to hundreds of microseconds
     - a hazard never tested
     - the exit decks set the hold's end state by initial conditions,
       vddp, periphery, logic and bitlines at 0 V in one and at 0.4 V in the
       other, and start the exit from it; a fault releases the clamps with
       sleep
     - ``sleep_exit_zero`` and ``sleep_exit_low`` at every corner in CI
       (wordline excursion, bit errors, isolated outputs, tWAKE, header
       current); the ``clamp_early`` fault fails ``wordline_exit_zero``
   * - 17
     - a split supply puts the array's wells and the periphery's wells on
       different nets 0.71 um apart, which breaks NW.b1
     - breaks DRC of the column
     - the column is drawn with vdda and vddp rails and 1.81 um between the
       array's wells and the precharge's well
     - ``signoff run signoff/column.toml`` (DRC, LVS, access on the
       extracted column, the layout fault) in CI
   * - 18
     - the gated self-test's outputs float into the always-on logic, and its
       flip-flops power up at random, so done and pass can report a test
       that never ran
     - crowbar current far above the deep-sleep budget, and a false pass
       at wake
     - isolation gates on vdd hold dout, pass and done low while ready is
       low, and the self-test is held in reset while ready is low
     - the isolation rows of the three deep-sleep decks at every corner;
       ``bist_wake`` in Icarus (unknown flip-flops, no reset pulse)
   * - 19
     - the self-test does not fit inside a 14,000 um2 macro
     - breaks the macro's area
     - the self-test stays a separate routed block, powered from the
       macro's vddp output
     - open: the macro is not drawn yet; the decks place the self-test's
       netlist beside the macro on vddp
   * - 20
     - new checks push CI past what 2 cores finish in 120 minutes
     - breaks landing
     - new checks add at most 10 % to CI's CPU time against a clean clone
       of commit 05e9f8f on the same machine, paid for by savings elsewhere
     - CI's CPU time of both commits, measured with ``/usr/bin/time`` on
       clean clones; the critical-charge search now runs one ngspice
       session per struck site (``doc/failures.rst``)

5. Findings of the review of the deep-sleep work
================================================

The deep-sleep mode as first built was reviewed as a designer reads it: its
netlists, an exit waveform, a CI run and its per-run times, and one-cell and
one-device leakage runs. The table below keeps one row for each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 26 14 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - ``make typical`` judges every row of the array bench at tt, where the
       header dropped 30.24 mV against the 30 mV budget, so a new user's
       first run read every bit right and still exited 1
     - a new user's first run fails
     - the header is one device of 200 um and 0.15 um, which drops 28.5 mV
       at tt and 21.4 mV at ss_cold in the array deck's reads and keeps the
       deep-sleep current at tt at 14.0 nA
     - ``make typical`` on a fresh clone with an empty HOME; the array
       bench's ``header_drop_mv`` at every corner in CI
   * - 22
     - the deep-sleep decks left out the self-test's supply capacitance
       and leakage on vddp, so vddp's ramp, the inrush and tWAKE were taken
       on too light a supply
     - figures taken on a lighter load than the product's
     - the self-test on a ramping vddp stalled ngspice once more at the
       kit's settings; the three decks load vddp with 38 kit decap cells
       that match its supply capacitance within 2 % at vdd
     - ``vddp_load`` at every corner in CI prints the self-test's and the
       stand-in's capacitance and leakage at vdd and at 0.4 V; the three
       deep-sleep decks at every corner; ``sleep_self_test`` stays in
       ``signoff/pending``
   * - 23
     - the clamp fault lifted the extracted wordlines by 43 to 56 mV,
       under the 100 mV row, so no slip of the mode was caught, and its
       five reruns of the full exit deck cost 690 s of CI
     - the mode unguarded, and CI over its time
     - a short exit bench and a short hold bench (sleep control, header,
       row periphery, control drivers, isolation gates and one extracted
       column); clamp_early aimed at the short exit's excursion row, and a
       second slip that takes the header gate from the wrong stage, aimed at
       the short hold current
     - the faults phase of CI (``clamp_early`` against
       ``wordline_exit_short``, ``header_stage`` against
       ``deep_sleep_short_typical``); ``doc/failures.rst``, sections 31
       and 32
   * - 24
     - the cells alone draw about 700 nA at ff_hot and V_RET with the
       bitlines at 0 V, so no header can bring the macro to its 500 nA
       budget, and holding the bitlines up moves the current to another
       supply
     - a row out of reach for an lv cell
     - none within this cell; the row stays printed as unmet with its
       best figure, its ``out_of_reach`` holding three header attempts and
       the analysis
     - ``make cell-leakage`` (``doc/retention_leakage.txt``);
       ``doc/failures.rst``, section 30
   * - 25
     - CI took 31 minutes on 8 cores before the macro is drawn, with the
       deep-sleep decks listed last and the uncaught clamp fault's five
       exit runs in series
     - no room for the drawn macro's checks
     - every mode fault on a short bench, which brought the faults phase
       from 1190 s (d1b4498) to 245 s on one machine; the slow fs_hot exit traced to KLU's reused
       pivots while the release delay's rhigh carries current, and left on
       KLU because the sparse solver's operating point costs more at every
       corner; the benches listed longest run first, which ``signoff run``
       does not follow, since it starts them in the order of the rows; the
       exit and standby decks on the plain top level with the split by block
       outside CI, the trapezoidal rule in the array, exit and read_mismatch
       decks (judged against reltol 1e-4 runs), and the two configurations
       side by side
     - open: ``.ci/run`` on a clean clone of ccd1ca0 took 1431 s and
       10126 CPU-seconds on 8 cores, and on one of 2f1fab1 (the same decks)
       1604 s and 11620 CPU-seconds, against 25 minutes; one of d1b4498 on
       the same machine took 2959 s and 14766 CPU-seconds; it stands in
       ``signoff/pending``; ``doc/failures.rst``, sections 33, 34, 37, 38
       and 39
   * - 26
     - the header's gate current and the always-on gates' leakage raised
       the awake standby current to 2264.9 nA at ff_hot, 9 % under the
       specification's 2500 nA
     - the locked ff_hot standby margin halved
     - one header device with a third of the stack's gate area, a 1 um
       pull-up on the header's gate, and the sleep control and isolation
       gates at about minimum width with 0.20 um channels on the PMOS that
       are off while awake; the always-on blocks draw 39.6 nA at ff_hot
       awake against 179.9 nA, and the standby deck 2124.7 nA, 15.0 %
       under the specification's 2500 nA
     - the standby rows at every corner in CI; the standby current by
       block in the datasheet, from the metered standby and deep-sleep
       decks
   * - 27
     - the access model's sense term was 144 ps short of the same interval
       in a read at ss_cold, leaving 0.21 points on the locked model row
     - the locked model row one change from failing
     - the latch nodes lag the falling bitline through the isolation
       devices, so the model adds a tracking term from a block run with the
       cell pulling through the open wordline and a held sense run from the
       tracked latch split
     - the model bench at every corner in CI, which prints each model term
       beside the same interval of the transistor read; known-answer tests
       of the access equation and the latch split
   * - 28
     - one-column access bench and model, 35 % fast at ss_cold against the
       macro's read
     - model row failing
     - column 0 read in the macro's periphery; wordline, sae edge and
       isolation gate terms
     - access and model benches, every corner; ``make access-macro``
