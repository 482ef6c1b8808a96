..
   --------------------------------------------------------------------------
   models.rst    access model and separatrix predictor
   --------------------------------------------------------------------------

======
Models
======

1. Access model
===============

The access model gives the read access time of the column as the time that
the read cell takes to split the bitlines by dV_sense, followed by the delay
of the sense amplifier:

::

    t_access = C_bl x dV_sense / I_read + t_sense

The equation is ``access_time`` in ``acacia/access_model.py``. Each term is
taken from its own run of the extracted column at the corner of the
comparison, as the table below lists. Every run holds the column with its 16
wordline drivers, the kit's pin buffers and the flip-flop on dout, and sets
the stored pattern of the access bench (the read cell holds the data, every
other cell the opposite value).

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Term
     - Run
     - Conditions
   * - C_bl
     - small-signal current into the discharged bitline at 100 MHz, over
       omega
     - precharge off, every wordline low, both bitlines held at vdd, with
       the device capacitance of the MOS models included
   * - I_read
     - 1 ns transient from the stored pattern
     - wordline of the read row high through its driver, both bitlines held
       at vdd, current out of the discharged bitline once the cell has
       settled, and the run fails unless the cell kept its data
   * - dV_sense
     - none
     - 100 mV, the split at which the access bench fires sae
   * - t_sense
     - 3.3 ns transient with sae rising through its pin buffer
     - every wordline low, the discharged bitline and the latch node behind
       its isolation device set 100 mV below vdd, the other pair at vdd, dout
       preset to the opposite value, delay from sae at 50 % to dout at 50 %,
       and the run fails unless both preset splits are within 10 mV of
       dV_sense

The ``model`` bench also runs the transistor read with the access bench's own
definition, from the wordline at 50 % to dout at 50 % with sae at the 100 mV
split, over rows 0 and 15 and both data. It takes the slowest of the four
reads, computes the model for that row and data, and prints
``access_error_pct``, the difference over the transistor figure.

1.1 Results
-----------

The figures below were printed by ``signoff sim signoff/acacia_latch.toml
model --corner CORNER --out build/model-CORNER`` at commit eac35c2, one run a
corner, on the Magic extraction (capacitance only) of the column. They come
from no CI run. The transistor split is the time from the wordline at 50 % to
the 100 mV split, and the transistor sense delay is the rest of the access
time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read
     - C_bl (fF)
     - I_read (uA)
     - Split, model / transistors (ps)
     - t_sense, model / transistors (ps)
     - t_access, model / transistors (ns)
     - Error (%)
   * - tt
     - row 0, data 0
     - 35.01
     - 53.78
     - 65.1 / 71
     - 465.0 / 511
     - 0.5301 / 0.5832
     - 9.11
   * - ss_cold
     - row 15, data 0
     - 35.14
     - 29.22
     - 120.2 / 135
     - 811.7 / 937
     - 0.9319 / 1.0762
     - 13.40
   * - ff_hot
     - row 15, data 0
     - 34.90
     - 79.55
     - 43.9 / 46
     - 308.2 / 324
     - 0.3520 / 0.3724
     - 5.46
   * - sf_cold
     - row 0, data 0
     - 35.07
     - 33.52
     - 104.6 / 118
     - 615.1 / 667
     - 0.7197 / 0.7881
     - 8.68
   * - fs_hot
     - row 0, data 0
     - 35.08
     - 41.97
     - 83.6 / 89
     - 594.6 / 667
     - 0.6782 / 0.7594
     - 10.69

The model is fast at every corner, and the specification's 15 % is met at
each of them, with the least margin at ss_cold. Most of the error lies in
the sense term. When sae fires in a read, the bitline is still falling at
about 1 mV/ps, and the latch nodes follow it through the isolation PMOS with
a lag. At ss_cold the latch nodes were 34 mV apart as sae reached 50 %,
against 98 mV in the preset run, so the latch took about 125 ps longer to
resolve. The split term is low by 4 to 11 %, because the read current is
taken with the wordline fully high while the cell in a read starts on a
rising wordline.

2. Separatrix predictor
=======================

The predictor applies the dividing line of Jeppson, Lieneweg and Buehler,
"Single Event Upset Behavior of CMOS Static RAM Cells", to cell 0 of the
standby column. Node 1 is the light node q and node 2 the heavy node qb. It
is ``acacia/predictor.py``, driven by the ``predictor`` bench
(``benches/predictor.py``).

The metastable point (VM1, VM2) comes from a DC sweep of q from 0 to vdd in
1 mV steps by a source, with qb left to follow. It is where the source
current passes zero between its two extremes. A small-signal run at 100 MHz
holds q and qb by sources at each stored state and at the metastable point,
and drives each node in turn. The four entries of the capacitance matrix give
C1, C2 and the mutual capacitance Cm, with the device capacitance of the MOS
models included. The slope of the line is sqrt(C11/C22) of the paper's
appendix, which equals sqrt((C1 + Cm)/(C2 + Cm)) and reduces to sqrt(C1/C2)
without Cm. Each site takes the capacitances of the state that it is struck
in. The line through the metastable point gives the critical voltages and
charges below.

::

    V2 - VM2 = K (V1 - VM1)
    VCn2 = VM2 - K VM1              QCn2 = C2 (vdd - VCn2)
    VCp2 = VM2 + K (vdd - VM1)      QCp2 = C2 VCp2

The paper prints its equation 21 with a plus sign, and the line gives the
form above, which is used. The simulation sets the struck cell by .ic and
releases it, with the rest of the column in standby. At N2 and P2, q starts
at its stored level and qb is bisected to 2 mV between holding and flipping.
``heavy_error_pct`` is the larger error of the two predicted charges against
the simulated ones, with the same C2 on both sides. At N1 and P1 the largest
strike of the critical-charge search (100 fC) gives the extreme of q, where
its junctions clamp it, and the cell is released from that q with qb at its
stored level. ``light_disagreements`` counts the light-node sites where the
line and the release disagree on flip or no flip.

2.1 Results
-----------

The figures below were printed by ``signoff sim signoff/acacia_latch.toml
predictor --corner CORNER --out build/predictor-CORNER``, one run a corner,
on the Magic extraction of the column. The tt run used commit 1148280 and the
others commit 660e078, which changes comments only. They come from no CI run.
Both rows are stretch rows of the specification.

.. list-table::
   :header-rows: 1

   * - Corner
     - VM1, VM2 (V)
     - C1, C2, Cm at q = 0 (fF)
     - QCn2, predicted / simulated (fC)
     - QCp2, predicted / simulated (fC)
     - heavy_error_pct
     - q clamp at N1, P1 (V)
     - light_disagreements
   * - tt
     - 0.483, 0.578
     - 1.864, 22.56, 0.882
     - 17.77 / 16.38
     - 18.50 / 17.12
     - 8.46
     - -1.014, 2.260
     - 0
   * - ss_cold
     - 0.476, 0.517
     - 1.880, 24.29, 0.869
     - 17.48 / 17.23
     - 17.35 / 17.74
     - 2.20
     - -1.038, 2.145
     - 0
   * - ff_hot
     - 0.483, 0.623
     - 1.851, 20.84, 0.894
     - 18.10 / 16.37
     - 19.11 / 16.70
     - 14.43
     - -0.966, 2.359
     - 0
   * - sf_cold
     - 0.489, 0.568
     - 1.871, 22.56, 0.884
     - 15.34 / 14.19
     - 17.31 / 16.62
     - 8.06
     - -1.037, 2.144
     - 1 (P1)
   * - fs_hot
     - 0.387, 0.480
     - 1.865, 22.57, 0.878
     - 16.52 / 15.54
     - 16.14 / 15.10
     - 6.85
     - -0.964, 2.121
     - 0

predictor_heavy is met at every corner. predictor_light misses at sf_cold by
one site. With q clamped at 2.144 V at P1, the line lies at 1.127 V, above
the stored qb of 1.08 V, so the predictor calls a flip, while the released
cell holds. The clamp is 1.66 V away from the metastable point, where the
straight line no longer follows the true dividing curve, and the row is left
as it is.

3. Run time
===========

Each bench runs two ngspice runs at a time. The CPU time below (user and
system, ``/usr/bin/time`` around the ``signoff sim`` commands above) is for
one corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - model (s)
     - predictor (s)
   * - tt
     - 197
     - 121
   * - ss_cold
     - 198
     - 151
   * - ff_hot
     - 184
     - 124
   * - sf_cold
     - 222
     - 123
   * - fs_hot
     - 194
     - 148

The model's own three runs take about 14 s at tt. The rest is the transistor
read, whose eight runs each lasted 13 ns of simulated time at that commit,
because the access bench's window ran 10 ns past the wordline. Since commit
1f06689 the window runs 6 ns past the wordline, each read run lasts 9 ns and
takes a 10 ps largest step instead of 5 ps (``doc/failures.rst``, section 11);
the times above were not measured again.
