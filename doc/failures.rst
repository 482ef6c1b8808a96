..
   --------------------------------------------------------------------------
   failures.rst    design failures met, with cause and fix
   --------------------------------------------------------------------------

========
Failures
========

Each failure met while the macro was designed is kept here with its cause and
its fix, newest last.

1. Array deck stopped before its first step
===========================================

The first array run stopped with ``More than 99 function calls to par()``.
Each of the 512 split measures took ``abs(v(bl) - v(blb))`` through
``par()``, and ngspice allows 99 such calls in a deck. The split of each
column is now a behavioural source (``Bsplit0`` to ``Bsplit15``), and the
measures read its node.

2. Standby deck held in gmin stepping
=====================================

The standby deck holds two macros (about 4,400 transistors) so that both
stored states are measured in one run. Its operating point fell back to
dynamic gmin stepping and had not finished after seven minutes at tt. The
transient now starts from the ``.ic`` state with ``uic``, which fixes every
cell, and the periphery settles within a few nanoseconds, long before the
average is taken from 1 us to 2 us. The run takes about 35 s.

3. Light-node P1 strike below 8 fC
==================================

The first critical-charge runs (qcrit bench, schematic column, before any
other tuning) gave P1 at 5.57 fC at ss_cold, 5.96 fC at sf_cold, 7.23 fC at
fs_hot, 8.69 fC at tt and 12.50 fC at ff_hot, against 8 fC at every corner.
The two early corners read as follows (``signoff sim
signoff/acacia_latch.toml qcrit --corner C``).

.. list-table::
   :header-rows: 1

   * - Corner
     - N1 (fC)
     - P1 (fC)
     - N2 (fC)
     - P2 (fC)
   * - ff_hot
     - 100 (no flip)
     - 12.50
     - 13.96
     - 16.50
   * - sf_cold
     - 100 (no flip)
     - 5.96
     - 12.30
     - 15.92

A strike on q with q low drives the gate of N2 above vdd, and N2 at
0.15/0.13 pulled the heavy node to the dividing line before N1 could bring q
back. N2 was lengthened to
0.15/0.30 and A2 to 0.15/0.40, which keeps A2 below N2 for read stability.
The same bench then gave P1 from 16.8 fC (sf_cold) to 64.5 fC (ff_hot), while
N2 and P2 stayed between 12.3 fC and 16.5 fC. The read_mismatch deck without
mismatch gave no read error and a least abs(q - qb) of 899 mV (fs_hot) to
1011 mV (tt), and the access time at ss_cold stayed at 0.648 ns.

4. Array deck near the CI budget
================================

The first array run at tt took 28 minutes (1695 s of analysis) with the
default sparse solver, since about 2,200 PSP devices are evaluated at every
one of at least 12,800 steps of 50 ps. On an 80 ns slice of the same deck, KLU
took 184 s against 244 s for the sparse solver, so ``klu`` was added to the
simulator options of the sign-off configuration. In the following CI run the
array deck took 21 to 25 minutes a corner, with the five corners side by side
on 8 cores, and the whole of CI took 25 minutes.
