..
   --------------------------------------------------------------------------
   retention.rst    deep-sleep retention level and its checks
   --------------------------------------------------------------------------

========================
Deep-sleep retention
========================

1. Retention level
==================

In deep sleep the bitcells' supply vdda is lowered to the retention level
V_RET, while the periphery (vddp, the wordline drivers and the pin buffers)
is off and both bitlines fall to 0 V over the hold. The access devices' leakage
then pulls on every high node, so the critical charge and the hold are taken
with the bitlines at 0 V. V_RET is set in ``acacia/retention.py``, which every
retention deck reads.

V_RET is the lowest level, on a 10 mV grid, whose value 5 % low (the
regulator's tolerance) lies at least 100 mV above the data retention voltage
(DRV) and at least 20 mV above V_Q8, the lowest vdda at which every site
keeps 8 fC at every corner. Both bounds are the worst over the five corners.
The derivation is given below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - DRV, worst of 30 seeds and five corners
     - 267.5 mV (fs_hot, seed 23)
     - ``make drv``, section 2
   * - V_Q8, every site and corner at 8 fC or more
     - 0.980 V (P1 at ss_cold, 8.10 fC)
     - ``make qcrit-vdda``, section 3
   * - Bound from the DRV, (DRV + 100 mV) / 0.95
     - 0.387 V
     -
   * - Bound from V_Q8, (V_Q8 + 20 mV) / 0.95
     - 1.053 V
     -
   * - V_RET
     - 1.06 V
     - the higher bound, rounded up to 10 mV
   * - 0.95 V_RET, where the critical charge is checked
     - 1.007 V
     - qcrit_ret in CI
   * - 0.95 V_RET less 100 mV, where the hold is checked
     - 0.907 V
     - hold in CI

The critical charge sets the level, through the light node's P1 site, and the
DRV lies far below it. Every figure in this document comes from the schematic
column, because the column with separate vdda and vddp ports was not yet
drawn when the searches ran. Both targets take the extracted column once it
is drawn (``RETENTION_VIEW=``), and the CI rows of section 4 simulate the
extracted column in any case.

2. Data retention voltage
=========================

The DRV deck (``benches/drv.sp``, typed out by ``benches/generate_hold.py``)
holds two sleeping columns on shared wordlines, one in a checkerboard and one
in its inverse, so every cell is held in both states. Each cell's state is
given as a nodeset, and vdda is swept down from 1.2 V in 5 mV steps, each
point a DC operating point that starts from the one above. A cell holds while
its high node lies above 0.6 vdda and its low node below 0.4 vdda, so a
flipped or metastable cell counts as lost. The DRV of a seed is the vdda at
which the first cell of the 32 is lost, interpolated between two points of
the sweep, so it lies within 2.5 mV of the last point that held. The worst seed at each corner is given below (record in
``doc/retention_drv.txt``).

.. list-table::
   :header-rows: 1

   * - Corner
     - DRV, worst of 30 seeds
     - Seed
   * - tt
     - 172.5 mV
     - 17
   * - ss_cold
     - 147.5 mV
     - 4
   * - ff_hot
     - 214.9 mV
     - 17
   * - sf_cold
     - 172.5 mV
     - 2
   * - fs_hot
     - 267.5 mV
     - 23

3. Critical charge against vdda
===============================

The qcrit bench with ``--sleep`` strikes row 0 of the sleeping column with
vdda at the corner's supply, set by ``--at vdd=``, with the periphery at 0 V
and the bitlines starting at 0 V. The least charge over the five corners at
each level is given below (record in ``doc/retention_qcrit.txt``, with every
site at every corner). N1 holds at 100 fC at every level where its run ends.
The grid steps by 5 mV between 0.975 V and 1.0 V, so V_Q8 lies within 5 mV
above the level at which 8 fC is just reached.

.. list-table::
   :header-rows: 1

   * - vdda
     - Least charge
     - Corner and site
   * - 0.900 V
     - 4.43 fC
     - ss_cold, P1
   * - 0.950 V
     - 6.16 fC
     - ss_cold, P1
   * - 0.975 V
     - 7.71 fC
     - ss_cold, P1
   * - 0.980 V
     - 8.10 fC
     - ss_cold, P1
   * - 1.000 V
     - 9.60 fC
     - sf_cold, P1
   * - 1.025 V
     - 10.59 fC
     - ff_hot, N2
   * - 1.050 V
     - 10.85 fC
     - ff_hot, N2
   * - 1.100 V
     - 11.36 fC
     - ff_hot, N2
   * - 1.200 V
     - 12.56 fC
     - ff_hot, N2

Below about 1.02 V the light node's P1 site is the weakest. Its charge falls
by 72 fC/V at ss_cold between 0.95 V and 1.0 V, against 10 fC/V for N2 at
ff_hot. At
ss_cold with vdda at 0.80 V and 0.85 V the struck cell was still within
10 % of vdda/2 of the metastable point at the end of the bench's 16 ns
window, so those two runs failed and their levels count as missed. The plot
below gives the least charge over the corners for each site.

.. image:: plots/retention_qcrit.png

4. Checks in CI
===============

CI checks the chosen level with two benches of ``signoff/acacia_latch.toml``.
Their rows are the project's own, beside the specification's, and are listed
below.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Limit
     - Condition
   * - retention_qcrit_n1, _p1, _n2, _p2
     - qcrit_ret (``benches/qcrit.py --retention``)
     - at least 8 fC at every corner
     - vdda at 0.95 V_RET, periphery off, bitlines at 0 V
   * - retention_hold
     - hold (``benches/hold.sp``)
     - 0 cells, 30 seeds at tt
     - vdda at 0.95 V_RET less 100 mV, periphery off, bitlines held at 0 V

The hold deck is the DRV deck at one level, from DC operating points with
every cell's state given as a nodeset, because the hold's time constants at
low supply reach milliseconds and a short transient would prove nothing. A
failed operating point is an ngspice error, which voids the run. An operating
point reached without the nodesets leaves the cells of a checkerboard and its
inverse undecided or in one common state, so it reads at least 16 cells lost,
never a hold (32 on the schematic column at tt, with the nodesets removed).

The figures at V_RET = 1.06 V on the schematic column are given below
(``signoff sim signoff/acacia_latch.toml qcrit_ret --corner C --schematic``).
Every site keeps 8 fC at every corner, the least being P1 at sf_cold and N2
at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - N1 (fC)
     - P1 (fC)
     - N2 (fC)
     - P2 (fC)
   * - tt
     - 100 (no flip)
     - 11.81
     - 12.08
     - 14.05
   * - ss_cold
     - 100 (no flip)
     - 10.47
     - 14.75
     - 15.96
   * - ff_hot
     - 100 (no flip)
     - 16.36
     - 10.34
     - 12.35
   * - sf_cold
     - 100 (no flip)
     - 10.11
     - 11.61
     - 14.60
   * - fs_hot
     - 100 (no flip)
     - 20.73
     - 12.48
     - 13.14

The hold at 0.907 V (``signoff sim signoff/acacia_latch.toml hold --corner tt
--schematic --samples 30``) lost no cell in any of the 30 seeds. The deck
also prints the current that the 32 cells draw from vdda, 1.01 nA to
1.35 nA over the seeds, and the least split between the high and the low
node of a held cell, 906.996 mV, so that the seeds show mismatch at work
beside the count.

5. Searches and records
=======================

Both searches are make targets outside CI, with their benches in
``retention/retention.toml``. Each writes its record under ``doc/``, with
the commands, their exit codes, the CPU time of each run and the figures,
and the searches run two simulations at a time.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - Record
   * - ``make drv``
     - 30 seeds at each of the five corners, two seeds at a time
     - ``doc/retention_drv.txt``
   * - ``make qcrit-vdda``
     - vdda from 0.80 V to 1.20 V at each of the five corners; a finer grid
       near V_Q8 is added with ``SLEEP_RUN=fine SLEEP_LEVELS=...``
     - ``doc/retention_qcrit.txt``, ``doc/plots/retention_qcrit.png``

The records were made on 2026-12-25 on the schematic column, and the plot
was drawn from the same runs by ``python3 doc/plots/retention.py`` once V_RET
was set. signoff exits with 1 in every coarse run because the rows
of ``retention/retention.toml`` miss 8 fC at the low levels and because the
two runs at ss_cold below 0.9 V failed. That first call read its figures from
signoff's table of values, which leaves out every level of a corner once one
of its runs has failed, so it stopped without a record. The figures are now
read from each run's own folder, and the coarse run folders were renamed to
``qcrit-coarse-CORNER`` before the fine sweep, whose call wrote the record.

6. Cost in CI
=============

The critical-charge search runs one ngspice session for each struck site. The
netlist is expanded once, and every strike after the first sets the
source's peak by ``alter`` and runs the transient again from the ``.ic``
state, which gives the end states of a batch run to the last printed digit.
The CPU times below were measured with ``/usr/bin/time`` around ``signoff
sim ... --schematic`` on one 8-core host, one bench at a time, before the
change (commit abd3f91) and after it. The critical charges were identical at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - qcrit before (CPU-s)
     - qcrit after (CPU-s)
     - qcrit_ret (CPU-s)
   * - tt
     - 69.4
     - 46.0
     - 34.2
   * - ss_cold
     - 74.7
     - 47.5
     - 37.5
   * - ff_hot
     - 58.2
     - 44.8
     - 33.6
   * - sf_cold
     - 62.2
     - 48.1
     - 36.6
   * - fs_hot
     - 52.8
     - 45.5
     - 40.7
   * - total
     - 317.3
     - 231.9
     - 182.6

The hold over 30 seeds at tt took 36.3 CPU-s. On the schematic column the
session saves 85.4 CPU-s on the qcrit bench and, estimated from these runs,
about as much on the capacitor fault that reruns it and about 23 CPU-s in
each of the two self-test bench runs that search at tt. That is about
217 CPU-s in all, against 218.9 CPU-s for the new rows.
