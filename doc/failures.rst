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
