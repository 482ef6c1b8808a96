..
   --------------------------------------------------------------------------
   models.rst    access model and separatrix predictor
   --------------------------------------------------------------------------

======
Models
======

1. Access model
===============

The access model gives the read access time of column 0 of the macro, from
the selected wordline at 50 % to the dout pin at 50 % with the column's sae
at 50 % when the bitlines are split by dV_sense, as the time that the read
cell takes to split the bitlines while its wordline rises, followed by the
delay of the sense amplifier from a held split on the macro's sae edge, by
the delay that the latch loses because its nodes trail a bitline that is
still falling when sae fires, and by the isolation gate's delay onto the
dout pin's load:

::

    t_access = t_split + t_sense + t_track + t_iso

    integral from the wordline's start to t_wl50 + t_split of
        I_read x g(V_wl(t)) dt  =  C_bl x dV_sense

    t_track  = t_sense(dV_latch) - t_sense

with g(V) the read cell's current at wordline level V as a part of I_read,
and V_wl(t) the read row's wordline in the macro, which reaches 50 % at
t_wl50. For a wordline that steps at its 50 % point, t_split is
C_bl x dV_sense / I_read. The equations are ``access_time`` and
``bitline_split`` in ``acacia/access_model.py``.

Each term is taken from its own run at the corner of the comparison, as the
table below lists. The runs that hold the periphery place the extracted
column as column 0 in the macro's own periphery, as the access bench does
(``periphery`` in ``acacia/access.py``): every pin through a kit buffer on
vdd and the top level's pin wire, the row decoder and the 16 wordline
drivers on vddp behind the power header, the released clamps, the control
drivers, and the column's output through its isolation gate, with ready
high, onto the dout pin's 4 fF wire, the synthesised self-test's inputs and
a receiving flip-flop. The other 15 columns' loads on sae, pre_n and each
wordline, and the self-test's largest dout input, are capacitors, each the
charge that a 0 to vdd edge draws over vdd in the loads runs of the same
corner (the extracted column with ideal sources on its ports, and the
self-test in reset with its 16 dout inputs rising together). Every run sets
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
     - in the periphery, precharge off, every wordline low, both bitlines
       held at vdd, with the device capacitance of the MOS models included
   * - I_read, g(V)
     - 5.5 ns transient of the column alone, its read row's wordline driven
       by a source from 0 V at 0.5 ns to vdd at 4.5 ns and held
     - both bitlines held at vdd, precharge off, sae low; the current out of
       the discharged bitline's source against the wordline level, I_read
       at its end, and the run fails unless the cell kept its data
   * - V_wl(t)
     - 3 ns transient in the periphery, wl_en rising through its pin buffer
     - the decoder and the read row's wordline driver carrying this column
       and the other 15 columns' load, precharge off, sae low
   * - dV_sense
     - none
     - 100 mV, the split at which the access bench fires sae
   * - t_sense, t_iso
     - 3.3 ns transient in the periphery, sae rising through its pin buffer
       and the control driver carrying the other 15 columns
     - every wordline low, the discharged bitline and the latch node behind
       its isolation device set dV_sense below vdd, the other pair at vdd,
       dout preset to the opposite value; t_sense from the column's sae at
       50 % to the column's output at 50 %, t_iso from there to the dout
       pin at 50 %, and the run fails unless both preset splits are within
       10 mV
   * - dV_latch
     - 1 ns transient in the periphery, the tracking run
     - wordline of the read row high, both bitlines and both latch nodes
       released from vdd, sae held low, split of the latch nodes at the
       moment the bitline split first reaches dV_sense, and the run fails
       unless it lies between 0 and dV_sense + 10 mV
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
latch starts from the full dV_sense and the term is missing there.

The ``model`` bench also runs the transistor read of the access bench, over
rows 0 and 15 and both data. It takes the slowest of the four reads,
computes the model for that row and data, and prints ``access_error_pct``,
the difference over the transistor figure. Beside each part of the model it
prints the same interval of that read. The split interval
(``split_transistor_ps``) runs from the wordline at 50 % to the 100 mV split
in the access bench's first run, which fires sae late so that its edge
leaves the bitlines alone. The sense interval (``sense_transistor_ps``) runs
from the column's sae at 50 % to the dout pin at 50 % in the timed read, and
the model's sense part is t_sense + t_track + t_iso. sae reaches 50 % within
10 ps of the split, so the two intervals add up to the access time within
that.

1.1 Results
-----------

The figures below were printed by ``signoff sim signoff/acacia_latch.toml
model --corner CORNER`` at commit 7bdc890, one run a corner, on the Magic
extraction (capacitance only) of the column with the periphery's
schematics. They come from no CI run. The first table gives the terms;
t_wl is t_split less C_bl x dV_sense / I_read, the delay that the rising
wordline adds to the split.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read
     - C_bl (fF)
     - I_read (uA)
     - t_wl (ps)
     - t_sense (ps)
     - dV_latch (mV)
     - t_track (ps)
     - t_iso (ps)
   * - tt
     - row 15, data 1
     - 31.17
     - 25.82
     - 37.9
     - 437.7
     - 49.92
     - 28.4
     - 241.9
   * - ss_cold
     - row 0, data 0
     - 31.64
     - 29.22
     - 90.8
     - 908.1
     - 45.54
     - 86.5
     - 259.8
   * - ff_hot
     - row 0, data 1
     - 31.05
     - 34.37
     - 21.5
     - 274.7
     - 48.66
     - 14.7
     - 187.9
   * - sf_cold
     - row 15, data 0
     - 31.57
     - 33.51
     - 63.3
     - 681.6
     - 51.36
     - 43.9
     - 216.6
   * - fs_hot
     - row 15, data 1
     - 31.23
     - 20.53
     - 45.7
     - 561.9
     - 47.05
     - 39.5
     - 318.5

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
     - 158.6 / 138.5
     - 708.0 / 717.7
     - 0.8667 / 0.8577
     - 1.043
     - 13.957
   * - ss_cold
     - 199.1 / 195.6
     - 1254.3 / 1364.5
     - 1.4534 / 1.5610
     - 6.893
     - 8.107
   * - ff_hot
     - 111.9 / 94.1
     - 477.3 / 477.3
     - 0.5892 / 0.5724
     - 2.931
     - 12.069
   * - sf_cold
     - 157.5 / 156.1
     - 942.2 / 969.3
     - 1.0997 / 1.1267
     - 2.394
     - 12.606
   * - fs_hot
     - 197.9 / 171.6
     - 920.0 / 944.6
     - 1.1178 / 1.1172
     - 0.055
     - 14.945

The model's split is long by 1 to 26 ps, and its sense part short by up to
110 ps (ss_cold). The cell run ramps the wordline over 4 ns, so the cell's
nodes follow each wordline level, and the tracking run holds sae low while
in the read sae's edge from the control driver is already rising; neither
difference was traced further here.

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
At commit 7bdc890, with the reads in the macro's periphery and the two loads
runs, the model bench took 111 CPU-s at tt and the access bench 83 CPU-s (user
and system, ``/usr/bin/time`` around ``signoff sim ... --corner tt``, beside
other work); the loads run of the self-test alone takes about 10 s of that.
The other corners were not timed.
