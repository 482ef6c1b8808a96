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

The first critical-charge runs (qcrit bench, schematic column) gave P1 at
5.57 fC at ss_cold, 5.96 fC at sf_cold, 7.23 fC at fs_hot, 8.69 fC at tt and
12.50 fC at ff_hot, against 8 fC at every corner. A strike on q with q low
drives the gate of N2 above vdd, and N2 at 0.15/0.13 pulled the heavy node to
the dividing line before N1 could bring q back. N2 was lengthened to
0.15/0.30 and A2 to 0.15/0.40, which keeps A2 below N2 for read stability.
The same bench then gave P1 from 16.8 fC (sf_cold) to 64.5 fC (ff_hot), while
N2 and P2 stayed between 12.3 fC and 16.5 fC. The read_mismatch deck without
mismatch gave no read error and a least abs(q - qb) of 899 mV (fs_hot) to
1011 mV (tt), and the access time at ss_cold stayed at 0.648 ns.
