..
   --------------------------------------------------------------------------
   models.rst    access model and separatrix predictor
   --------------------------------------------------------------------------

======
Models
======

1. Access model
===============

The access model gives the read access time of one column driven as its
block runs drive it (sae from a kit buffer on that column alone, each
wordline driver carrying that column, the output at the column's port), not
of the macro, as the time that the read cell takes to split the bitlines by
dV_sense, followed by the delay of the sense amplifier from a held split,
and by the delay that the latch loses because its nodes trail a bitline that
is still falling when sae fires:

::

    t_access = C_bl x dV_sense / I_read + t_sense + t_track

    t_track  = t_sense(dV_latch) - t_sense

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
       its isolation device set dV_sense below vdd, the other pair at vdd,
       dout preset to the opposite value, delay from sae at 50 % to dout at
       50 %, and the run fails unless both preset splits are within 10 mV
   * - dV_latch
     - 1 ns transient, the tracking run
     - wordline of the read row high through its driver, both bitlines and
       both latch nodes released from vdd, sae held low, split of the latch
       nodes at the moment the bitline split first reaches dV_sense, and the
       run fails unless it lies between 0 and dV_sense + 10 mV
   * - t_sense(dV_latch)
     - the t_sense run from a split of dV_latch
     - both bitlines and both latch nodes preset to dV_latch, since a held
       bitline split larger than the latch's would pull the latch nodes
       toward it through the closing isolation devices

The latch nodes (st and sc) follow the bitlines through the isolation pMOS
devices while sae is low. Each node carries its devices and wiring, and the
extraction puts 3.2 fF between st and sc, so the split of the two nodes
follows the bitline split through the isolation resistance as an RC network
follows a ramp. When sae fires at a bitline split of dV_sense, the latch
therefore starts from a smaller split, and a latch that starts from less
takes longer to regenerate. The t_sense run holds the split still, so its
latch starts from the full dV_sense and the term is missing there. In the
tracking run at ss_cold the latch split reached 100 mV 84 ps after the
bitline split, and held 45.6 mV when the bitlines were 100 mV apart. The
access bench's slowest read at ss_cold, rerun with the latch nodes saved
(the same deck, outside any bench), showed the same lag: 114 mV on the
bitlines and 30.0 mV on the latch nodes at sae's 50 % point, against
95.9 mV in the t_sense run.

The ``model`` bench also runs the transistor read with the access bench's own
definition, from the wordline at 50 % to dout at 50 % with sae at the 100 mV
split, over rows 0 and 15 and both data. It takes the slowest of the four
reads, computes the model for that row and data, and prints
``access_error_pct``, the difference over the transistor figure. Beside each
term it prints the same interval of that read. The split interval
(``split_transistor_ps``) runs from the wordline at 50 % to the 100 mV split
in the access bench's first run, which fires sae late so that its edge
leaves the bitlines alone. The sense interval (``sense_transistor_ps``) runs
from sae at 50 % to dout at 50 % in the timed read. sae reaches 50 % within
10 ps of the split, so the two intervals add up to the access time within
that.

1.1 Results
-----------

The figures below were printed by ``signoff sim signoff/acacia_latch.toml
model --corner CORNER --out build/sim/model-CORNER`` at commit 4575c5c, one
run a corner, on the Magic extraction (capacitance only) of the column with
the wordline driver's schematic. They come from no CI run. The first table
gives the terms.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read
     - C_bl (fF)
     - I_read (uA)
     - t_sense (ps)
     - dV_latch (mV)
     - t_track (ps)
   * - tt
     - row 0, data 0
     - 31.51
     - 53.78
     - 462.6
     - 36.18
     - 48.4
   * - ss_cold
     - row 0, data 0
     - 31.64
     - 29.22
     - 809.6
     - 45.64
     - 100.4
   * - ff_hot
     - row 15, data 0
     - 31.40
     - 79.55
     - 306.2
     - 32.74
     - 23.5
   * - sf_cold
     - row 0, data 0
     - 31.57
     - 33.52
     - 612.3
     - 51.46
     - 50.8
   * - fs_hot
     - row 0, data 0
     - 31.58
     - 41.97
     - 591.5
     - 35.11
     - 66.6

The second table sets each part of the model beside the same interval of the
transistor read, and gives the margin to the specification's 15 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split, model / transistors (ps)
     - Sense, model / transistors (ps)
     - t_access, model / transistors (ns)
     - Error (%)
     - Margin (points)
   * - tt
     - 58.6 / 63.8
     - 511.1 / 518.6
     - 0.5696 / 0.5833
     - 2.345
     - 12.655
   * - ss_cold
     - 108.3 / 121.5
     - 910.0 / 954.1
     - 1.0182 / 1.0772
     - 5.472
     - 9.528
   * - ff_hot
     - 39.5 / 41.5
     - 329.6 / 329.0
     - 0.3691 / 0.3709
     - 0.481
     - 14.519
   * - sf_cold
     - 94.2 / 106.8
     - 663.2 / 675.1
     - 0.7573 / 0.7827
     - 3.239
     - 11.761
   * - fs_hot
     - 75.2 / 80.8
     - 658.1 / 677.9
     - 0.7334 / 0.7597
     - 3.471
     - 11.529

The model is still fast at every corner, with the least margin at ss_cold.
The split term is low by 2 to 13 ps, because the read current is taken with
the wordline fully high while the cell in a read starts on a rising
wordline. The sense term is low by up to 44 ps (ss_cold). The tracking run
holds sae low, while in the read sae's rising edge already narrows the
isolation devices in the 50 ps before its 50 % point, so the latch in the
read tracks less (30.0 mV at ss_cold against the run's 45.6 mV). A tracking
run with sae rising at the split is not possible at every corner, because
the split takes 40 ps at ff_hot from the release and sae's pin buffer alone
takes 70 ps.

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

The model's own three runs took about 14 s at tt at that commit. The rest is
the transistor read, whose eight runs each lasted 13 ns of simulated time at
that commit, because the access bench's window ran 10 ns past the wordline.
Since commit 1f06689 the window runs 6 ns past the wordline, each read run
lasts 9 ns and takes a 10 ps largest step instead of 5 ps (``doc/failures.rst``,
section 11). At commit 4575c5c, with the tracking run and the second sense
run added, the model bench took 77 to 84 CPU-s a corner (user and system,
``/usr/bin/time`` around the commands of section 1.1, three corners at a
time at nice 19 beside other work). The predictor was not measured again.
