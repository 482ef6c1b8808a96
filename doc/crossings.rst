..
   --------------------------------------------------------------------------
   crossings.rst    block benches at the crossing corners
   --------------------------------------------------------------------------

=================
Crossing corners
=================

1. Corners
==========

The sign-off corners move the transistors and the passives together. The
specification's ranges also allow the passives to sit against the
transistors, so each block's shortest bench was run once at four crossings.
Slow and cold pairs the weaker devices with the smaller cap_cmim (best-case
passives, 0.9 of the typical capacitance), and fast and hot at the lowest
supply pairs the stronger devices with the larger cap_cmim (worst-case
passives, 1.1 of typical).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - sf_cold_bcs
     - sf
     - 1.08 V
     - 0 C
     - bcs
   * - ff_hot_low_wcs
     - ff
     - 1.08 V
     - 70 C
     - wcs
   * - fs_hot_low_wcs
     - fs
     - 1.08 V
     - 70 C
     - wcs

The corners are defined in ``crossings/crossings.toml``, which includes the
macro's sign-off configuration and is kept outside ``signoff/`` so that CI
does not run it. Every result below comes from one run of

::

   make crossings JOBS=2

on a clean clone of commit ff098a5, which runs
``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0``
for the qcrit, access, read_mismatch and standby benches. The column was not
drawn at that commit, so every figure comes from the schematic column with
its estimated wire loads (``column_wires``). Run folders and logs are in
``build/crossings/``.

2. Results
==========

Every row that applies at these corners is met. The table gives each
figure with its limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_bcs
     - sf_cold_bcs
     - ff_hot_low_wcs
     - fs_hot_low_wcs
   * - qcrit_n1 (fC)
     - at least 8
     - 100 (no flip)
     - 100 (no flip)
     - 100 (no flip)
     - 100 (no flip)
   * - qcrit_p1 (fC)
     - at least 8
     - 10.81
     - 12.32
     - 52.39
     - 51.24
   * - qcrit_n2 (fC)
     - at least 8
     - 13.03
     - 11.30
     - 13.10
     - 14.31
   * - qcrit_p2 (fC)
     - at least 8
     - 14.20
     - 14.04
     - 14.96
     - 14.69
   * - access time (ns)
     - at most 5
     - 0.648
     - 0.504
     - 0.378
     - 0.486
   * - least abs(q - qb) in a read, no mismatch (mV)
     - at least 200
     - 935
     - 925
     - 888
     - 895
   * - read errors, no mismatch
     - 0
     - 0
     - 0
     - 0
     - 0
   * - standby current, worse state (nA)
     - at most 2500 (fast, 70 C)
     - 2.9
     - 9.4
     - 1049
     - 284

The standby bench also printed its typical row as missed at the two hot
crossings (1049 nA and 284 nA against 200 nA). That limit is stated at
typical process and 27 C only, so it does not apply there, and the bench's
exit status of 1 at those two corners comes from that row alone.

The lowest margin is the light-node P1 strike at ss_cold_bcs, 10.81 fC
against 8 fC. The same site also sets the least margin at the slow and cold
sign-off corners (``doc/failures.rst``, section 3). No case failed, so no row was added to the
project's configuration and nothing went to ``signoff/pending``.

3. Results on the extracted column
==================================

The same benches were run again once the column was drawn with its split
supplies, with ``make crossings JOBS=2`` for the qcrit, access and
read_mismatch benches at commit c7e5e2b and for the standby bench at commit
cdc21e5, which adds the deep-sleep circuits to the macro. Every column
figure now comes from the Magic extraction of ``build/gds/column.gds``, and
the standby figure from the whole macro with the extracted columns. Every
row that applies at these corners is met.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_bcs
     - sf_cold_bcs
     - ff_hot_low_wcs
     - fs_hot_low_wcs
   * - qcrit_n1 (fC)
     - at least 8
     - 100 (no flip)
     - 100 (no flip)
     - 100 (no flip)
     - 100 (no flip)
   * - qcrit_p1 (fC)
     - at least 8
     - 13.03
     - 15.33
     - 69.06
     - 62.68
   * - qcrit_n2 (fC)
     - at least 8
     - 16.90
     - 14.69
     - 16.25
     - 17.87
   * - qcrit_p2 (fC)
     - at least 8
     - 18.25
     - 18.09
     - 18.74
     - 18.57
   * - access time (ns)
     - at most 5
     - 1.077
     - 0.783
     - 0.562
     - 0.760
   * - least abs(q - qb) in a read, no mismatch (mV)
     - at least 200
     - 938
     - 928
     - 891
     - 901
   * - read errors, no mismatch
     - 0
     - 0
     - 0
     - 0
     - 0
   * - standby current, worse state (nA)
     - at most 2500 (fast, 70 C)
     - 8.0
     - 40.3
     - 1865
     - 400

As before, the standby bench printed its typical row as missed at the two
hot crossings, where that limit does not apply, and exited with 1 there for
that row alone. The lowest margin is again the light-node P1 strike at
ss_cold_bcs, 13.03 fC against 8 fC. The deep-sleep decks were not run at the
crossings.

The access times in both tables come from the access bench of those commits,
which read one column with sae from a kit buffer on that column alone and
timed the column's port. The access bench now reads column 0 in the macro's
periphery and gives access times 45 % to 54 % longer at the five corners
(``doc/datasheet.rst``, section 8); it was not run again at the crossings.
