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
back. N2 was lengthened to 0.15/0.30 and A2 to 0.15/0.40, which keeps A2 below N2 for read stability.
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

5. CI time over its budget
==========================

CI spent about 200 CPU-minutes, most of it in the array deck (1381 s to
1544 s a corner), the qcrit bench (about 7 CPU-minutes a corner) and 30
read_mismatch seeds of 66 s each. Three changes brought it down without
dropping an operation, corner, seed or check.

The pin timing moved to four phases of 1.25 ns (tCYC 5 ns instead of 10 ns),
because the bitline is fully split long before sae (1037 mV at tt), so the
array and read_mismatch decks simulate half the time. Both decks now run at
reltol 1e-3 with the step left to the error control instead of a 50 ps
ceiling. The qcrit search now brackets from a first estimate of each site,
C2 min(VM, vdd - VM) for the heavy node, and spends one strike on a site that
holds at 100 fC, instead of bisecting down from 100 fC at the same 0.1 fC
resolution.

The table gives each ratio at tt on the schematic column, from
``signoff sim signoff/acacia_latch.toml BENCH --corner tt`` before and after
the change.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - Ratio
   * - array (analysis time)
     - 1381 s to 1544 s
     - 545 s
     - 2.5 to 2.8
   * - qcrit (strikes, four sites)
     - 34
     - 31
     - 1.1
   * - qcrit (CPU time)
     - 220 s
     - 86.6 s
     - 2.5

The strike count fell less than the CPU time, because each strike also got
cheaper in the same change: the largest step outside the strike went from
10 ps to 100 ps, the span of fine steps around the strike from 200 ps to
60 ps (its rise and four fall time constants), and the sixteen wordline
inputs, all held low, now share one buffer. The two parts of the gain were
not measured apart.

6. Sense amplifier supplies open in the drawn column
=====================================================

The first LVS of the whole column found 16 pMOS bodies and 12 pMOS
sources on well nets of their own instead of vdd. The sense amplifier
draws six vdd and five vss Metal3 straps, one for each band of devices,
and joins them only through the column's Metal4 rails, but the column top
dropped its via3 taps on one strap of each supply, taken from the block's
pins. The sense amplifier now lists every supply strap, and the column
taps each one. The column then matched (``signoff run signoff/column.toml
--only drc,lvs``).

7. Macro decks on the extracted column
======================================

Three decks failed once the column's layout key put the flat extraction
into every bench.

The array and standby decks set their cells with ``.ic`` lines such as
``v(xmac.xcol0.xc0.q)``, which ngspice refused with a syntax error.
signoff renames such paths for a listed cell that a deck instantiates
itself, but these decks reach the column through the macro's own netlist.
``benches/generate.py`` now writes the flat form (``xmac.xcol0.xc0_q``)
through ``acacia/nodes.py``.

The standby deck then ran for more than 12 minutes at tt without
finishing, against 30 s on the schematic. A 10 ns slice of it with one
macro took 1419 Newton iterations for 95 time points with KLU and 253 for 73
with the sparse solver, so the deck now selects ``.options sparse``. The
whole deck then took 105 s at tt. The array deck is faster with KLU
(122 s against 211 s for its first 40 ns), so it keeps it.

The read_mismatch deck stopped with a time step too small at the inner
node of the pre_n pin buffer in 2 of 30 seeds (8 and 10), with the step left
to the error control at reltol 1e-3. A 0.1 ns ceiling on the step mended
both, and all 30 seeds then ran with no read error and a least split of
987 mV at tt, in 1293 CPU-seconds.

8. Sense enable too slow on the extracted columns
=================================================

The first CI run on the extracted column read 256 wrong bits at ss_cold,
sf_cold and fs_hot. The sae pin's kit buffer drove the sense-amplifier
inputs of all 16 columns straight, about 17 fF a column in the extraction
(about 270 fF with the strap), where the schematic column had carried a
20 fF wire load alone; sae reached 0.39 V by the end of its phase at ss_cold,
so no column latched. pre_n and we share the same layout of one kit buffer
against 16 columns. Each of the three lines now goes through a
``control_driver`` (a two-stage buffer, 4 um pMOS out) at the columns, and
the macro keeps only the 25 um from each pin to its driver as a wire load,
since the extraction carries the straps across the columns. The array deck
then read no wrong bit at any of the five corners in the CI run of
031a587, with a least split of 233 mV at the sae pin (ss_cold).

9. Output one phase after sae missed at ss_cold
================================================

With the output first specified 1.0 ns after sae rose, the array deck read
488 wrong bits at ss_cold when it sampled dout there. From the sae pin,
the control driver took about 0.54 ns to bring sae up at the columns and
the sense amplifier then took 0.77 ns to 0.86 ns to its output buffer, so
dout settled 1.30 ns to 1.40 ns after the pin. The same deck read no wrong
bit at 5.625 ns in the CI run of 031a587. tSD is now a maximum of
1.875 ns, one and a half phases, and the array bench samples dout there,
in the next operation's precharge after sae was released at its least
width, so that one sample checks both intervals.

10. Function row stopped at the corners
=======================================

The first CI run with the pin multiplexer in the array deck stopped the
function_corners row before any corner but tt was simulated, with "schematic
of acacia_pin_mux: there is no file spice/acacia_pin_mux.spice". The
synthesised cells were given only as ``netlist``, so a row at every corner
looked for their schematic at the library's default path. The same error was
met again on a copy of the project with a one-line deck in place of the array
deck, and it went away once each synthesised cell named its netlist as its
``schematic`` as well. The figures in the datasheet come from the CI run
after that change.

11. CI over its time budget
===========================

With the model, predictor, self-test benches and their two faults added, and
the pin multiplexer in the array deck, ``.ci/run`` on a clean clone of commit
9a94437 took 2198 s wall and 268 CPU-minutes, against 30 minutes and 200
CPU-minutes. The array deck is about half of that time, 1240 s to 1475 s a
corner. Its first 120 ns were run alone on the same machine from the CI run's
own decks: 492 s of analysis with the multiplexer, 402 s without it, and 389 s
with the measures of commit 031a587 alone. The multiplexer therefore costs
about a fifth and the new measures nothing. The deck without the multiplexer,
unchanged since the CI run of commit 031a587 that took 596 s to 655 s a
corner, now extrapolates to about 1050 s, so this machine runs it about 1.7
times slower.

Two levers were tried on the same 120 ns: reltol 2e-3 ran 17 % faster but
moved a bitline split by 17.7 mV, and the trapezoidal method ran 18 % faster
but moved an sae-to-dout delay by 107 ps. Neither was taken. Removing the
0.1 ns step ceiling of the read_mismatch deck saved 12 % and moved the margin
by 4 mV, which was not taken either. A CI run of commit d9a98f8 took 1965 s
wall and 243 CPU-minutes, still over.

Cause: two costs that no figure needed. The array deck's operating point ended
in dynamic gmin stepping after 447 iterations (with gmin stepping turned off,
Newton from zero gave NaN in a critical-charge deck, whose column was driven
by a kit buffer). With the deck's 512 ``.ic`` nodes, a run of that operating
point alone took 94 s at tt, and a profile put most of it in ngspice's own
code rather than in the devices; the whole deck took 991 s, run alone with
``.options acct``. The read decks of the access, model and
self-test benches held a 5 ps largest step over 13 ns, 2600 points a run,
though the read is over about 1.5 ns after the wordline.

Fix, with what was run to check it:

- The array deck starts from its ``.ic`` state with ``uic``. The tt deck of
  the CI run was run whole both ways, alone: 991 s and 905 s, and all 1601
  printed measures agreed within 1.2 ps and 1 uV, with the same bit errors,
  least split (572.796 mV) and slowest sae to dout. The first read comes 80 ns
  after the start.
- The read decks take a 10 ps largest step and a 6 ns window past the
  wordline, still past the 5 ns limit, so a wrong read counts 6 ns instead
  of 10 ns. At ss_cold, the same read deck with the same sae time gave 1076.08
  ps with 5 ps, 1075.35 ps with 10 ps and 1068.95 ps with 20 ps, and the split
  time moved 0.6 ps with 10 ps; 20 ps was not taken. At tt the access time
  moved from 0.5832 ns to 0.5829 ns (``signoff sim ... access --corner tt``).
- Tried and not taken: the sparse solver (the operating point alone was
  slower), ``noopiter`` (5 % of a critical-charge run) and a KLU run of the
  standby deck (over ten times slower than its sparse run).

The CI run of commit 1f06689 on a clean clone took 1654 s wall and 11403 s
user plus 87 s system (191.5 CPU-minutes), with SIGNOFF PASS for both
configurations; the access figures moved by at most 1.5 ps and model_access
by at most 0.21 points, and every other figure was unchanged. Polling
``/proc`` during that run put the array deck at 5228 CPU-seconds, 46 % of the
whole, and the 30 mismatch runs at 1666 s. The margin under 200 CPU-minutes
is 4 %, and the CI run of commit d9a98f8 ran the same array deck about a
fifth slower, so a slower machine may still go over.

12. Skewed sae coupling in the redrawn sense amplifier
======================================================

The drawn column had its sae lanes on Metal2 beside the bitlines, 0.24 um
away over 15.5 um, which coupled 3.14 fF of sae into each bitline and lifted
the high bitline by about 150 mV above vdd at ss_cold as sae rose. The first
redraw took sae from the strap to the tail through a Metal4 trunk on the
centre line and a Metal3 bar across the tail. The extraction then gave
0.377 fF from sae to st and 0.258 fF to sc, against 0.772 fF and 0.770 fF
before, so every sae edge would have kicked the latch to one side. The bar
lay 0.45 um from the lower st crossing and 1.05 um from the lower sc
crossing, which the common-centroid pattern puts at different heights. A
Metal2 bar with a Metal3 landing for the trunk still gave 0.348 fF and
0.277 fF.

Cause: any sae shape between the two lower crossings sees st and sc at
different distances. Fix: the lanes stay below the isolation gates, where
the bitlines no longer run because they now end at the isolation devices,
and the trunk starts at a Metal3 bar over the isolation gates, above every
latch crossing. The extraction gives 0.581 fF to st and 0.580 fF to sc, and
0.133 fF from sae to each bitline (``signoff run signoff/column.toml --only
drc,lvs,pex``). In the read decks of the access bench at ss_cold the high
bitline now rises at most 32 mV above vdd at sae, against 154 mV before.

The first version of that bar also failed DRC. Its 0.30 um Metal2 pads were
under the 0.144 um2 of M2.d, and the bar lay 0.22 um from the 0.50 um vdd
strap of the latch pMOS, where M3.e asks 0.24 um over a run above 1 um. The
pads are now 0.48 um by 0.30 um, and the bar is 0.26 um wide at 1.175 um
above the latch pMOS row.

13. Hold row refused over the mismatch run
==========================================

The first hold deck printed only the number of cells that lost their state,
which was 0 at every seed. signoff refused the row over 30 seeds, because
nothing in the printed figures showed that the mismatch acted. The deck now
also prints the cells' vdda current and the least split of a held cell,
which differ from seed to seed (1.01 nA to 1.35 nA at tt on the schematic
column).

14. Critical charge against vdda left no record
===============================================

The first coarse sweep of ``make qcrit-vdda`` ended without writing its
record. signoff drops a whole row of its values table once one run of it
fails, and the runs at ss_cold with vdda at 0.80 V and 0.85 V failed because
the struck cell was still near the metastable point after the 16 ns window.
The record step now reads each run's own folder, so a failed level is
written down as missed and the other levels keep their figures. Those two
levels lie far below V_Q8, so the window was not lengthened.

15. P-site strikes from the periphery's supply
==============================================

Once the column had separate vdda and vddp ports, the strike writer still
tied the P1 and P2 strikes of a flat column to the net vdd. The extracted
column has no such net, and the critical-charge and predictor benches
stopped with ``column has no net vdd``. The strike writer now takes the
cells' supply (vdda) wherever the column has that port, with a test on a
flat netlist with split supplies.

16. Array deck stopped with vddp set by an initial condition
============================================================

The first array deck with the header set vddp to vdd by ``.ic`` in its
``uic`` start, while every periphery node started at 0 V. The run stopped
at 14 ns at ss_cold with ``timestep too small``. vddp now starts at 0 V with
the header on and charges in about 0.1 ns, as at power-up.

17. Release delay lost its initial state
========================================

With the cap_cmim's top plate on the RC node of the release delay, the
``.ic`` on that node was lost, because the model holds the charge on an
internal node behind 55 mOhm. The clamps stayed on and every read failed.
The top plate now goes to vss, as in the cells.

18. Long-channel header stopped the simulator
=============================================

A wide header with a 0.30 um channel (tt, ss_cold) or a 0.50 um channel
(sf_cold) stopped ngspice with ``timestep too small`` while vddp ramped or
fell through it. The header is now two minimum-length devices in series,
with a 2 um gate pull-down, which runs at every corner. The longer channel
had the lower off current (631 nA of deep-sleep current at ff_hot against
698 nA), so the choice costs leakage.

19. Behavioural maximum of the isolated outputs
===============================================

A behavioural source taking ``max()`` over the isolated output pins has
kinks that stopped the entry deck at sf_cold. Each pin now has its own
measure, and the largest is taken in a ``.meas`` expression.

20. Operating point of the awake macro
======================================

The entry deck's operating point, with the macro awake, ended in minutes of
gmin stepping. The entry now starts at power-up with the clamps on, reads
one word and then goes to sleep.

21. Isolation window opened before ready fell
=============================================

The entry deck's first isolation window started 1 ns after sleep rose and
caught outputs still high (1087 mV) at ss_cold, where ready falls about
1 ns after sleep. The ready driver was doubled, and the window now covers
the hold only.

22. Self-test on a ramping vddp
===============================

With the synthesised self-test on vddp in the deep-sleep decks, ngspice
stopped with ``timestep too small``, or advanced a few nanoseconds in ten
minutes, while vddp ramped (sf_cold and tt, entry and exit). It is not
fixed. The deep-sleep decks hold the pin multiplexer on vddp with tie cells
standing in for pass and done, and the self-test's reset while ready is low
is shown in Icarus by the wake test. This stands in ``signoff/pending``.

23. Exit deck without an operating point
========================================

The exit deck from 0 V spends a third of its run in the operating point
(28 s of 82 s at tt, ``.options acct``), which ends in dynamic gmin
stepping. To save CPU time, a copy started with ``uic`` from the sleeping
state of the sleep control and isolation gates, every other periphery node
at 0 V. It stopped at 136 ns with ``timestep too small`` at a pin buffer's
inner node, after 413 s of CPU time, so it was not taken. The sparse solver
halved the transient's Newton iterations (1345 against 2560) and gave the
same figures, but its operating point took 65 s against 28 s, so it was not
taken either.

24. Entry deck stalled with KLU on the extracted columns
=======================================================

In the first CI run with the deep-sleep decks (commit cdc21e5), the entry
deck at ff_hot had run for over 11 minutes of CPU time without finishing,
and at ss_cold it stopped at 1.7 ns with ``timestep too small``. Both had
passed on the schematic column. The same decks, copied from that run and
given ``.options sparse``, ran in 38 s at ff_hot and 47 s at ss_cold, and
gave the same figures as KLU to the printed digits at tt, sf_cold and fs_hot.
The entry deck now selects the sparse solver. It starts with ``uic``, so it
has no operating point, where the sparse solver was the slower one on the
exit decks (section 23).

25. Clamps released with sleep are not caught on the extracted columns
======================================================================

The planted fault ``clamp_early`` releases the wordline clamps as sleep
falls, while vddp ramps from 0 V and the wordline drivers start with their
inner nodes low. On the schematic column it lifted a wordline by 184 mV at
tt. On the extracted columns of the same CI run it lifted them by 48.9 mV
(tt), 53.9 mV (ss_cold), 50.1 mV (ff_hot), 55.8 mV (sf_cold) and 43.0 mV
(fs_hot), under the row's 100 mV, and no cell lost its state. The extracted
wordline carries more capacitance than the schematic's estimate, so the
drivers' pull-up during the ramp moves it less. The release delay is
therefore not needed to hold the excursion under 100 mV from these two
starting states, and it is kept as margin. The fault stays in the
configuration as a listed miss.

A second slip of the mode was tried: the header gate's last stage driven
one inverter short, so the header is on in deep sleep and off while awake.
Aimed at the deep-sleep current at tt, the exit deck's operating point
forced 28 mA through the header into the 0 V initial condition of vddp,
and the transient then ran for over 10 minutes of CPU time without an end.
Aimed at the entry deck, every read before sleep failed, so the measure of
dout falling at entry found nothing and signoff voided the run, which is an
error and not a caught fault. Neither was kept, and the mode's second fault
stands in ``signoff/pending``.

26. Sense-amplifier wiring fault broken by the redraw
=====================================================

After the sense amplifier was redrawn, the planted wiring slip still
applied, with fuzz, but its second Metal3 wire lay on the new sae bar, so the
patched copy's extraction lost the cell nets and the access bench stopped
with ``column holds no bitcell instance and no net xc0_q, xc0_qb``, an error
rather than a caught fault. Both crossings now lie in the Metal3 gap between
the sae bar and the vdd strap. The patch applies with no fuzz, the patched
column passes DRC and LVS, and the access bench gives 6 ns at tt with every
read wrong.

27. Array deck stopped at tt with the sleep circuits in place
=============================================================

In the CI run of commit cdc21e5 the array deck at tt stopped at 289.2 ns
with ``timestep too small``, naming the inner node of the pre_n pin buffer,
while the other four corners ran through. That node is quiet at that time
and is the first node of the deck, so the name says little. The same deck
stopped at the same time with gmin at 1e-11, and the sparse solver stopped
it at ss_cold at 254.5 ns instead. With ``.options rshunt=1e12`` (1 pA at
1 V on every node) the deck ran through at every corner. At ss_cold, ff_hot,
sf_cold and fs_hot the shunted deck gave the same bit errors and least
bitline split as the CI run to the printed digit, sae to dout within 10 fs
and the header drop within 0.01 mV, in 567 s to 631 s of CPU time a corner.
The array deck now carries that shunt. The entry deck, which stopped at
ss_cold with the same node named, was mended by the sparse solver instead
(section 24).

28. Access model short in its sense term
========================================

The model row read 14.788 % at ss_cold (``signoff sim
signoff/acacia_latch.toml model --corner ss_cold``, commit d1b4498, extracted
column), 0.21 points inside the specification's 15 %. The split term agreed
with the read within 13 ps, while the sense term was 810 ps against 954 ps in
the read. The access bench's read deck of row 0, data 0, rerun with the sense
amplifier's inner nodes saved, showed the bitlines 114 mV apart at sae's 50 %
point and the latch nodes st and sc only 30.0 mV apart, against 95.9 mV in
the model's sense run. The latch nodes follow the falling bitline through the
isolation pMOS devices with a lag (the extraction puts 3.2 fF between st and
sc), and the sense run held the split still, so its latch started from the
full 100 mV. Held sense runs from 50 mV and 30 mV took 897 ps and 974 ps.

Fix: a tracking run (read cell pulling through its open wordline, sae low)
gives the latch split when the bitlines reach 100 mV, 45.6 mV at ss_cold, and
a second held sense run from that split gives the added term, 100.4 ps. The
row then read 2.345 % (tt), 5.472 % (ss_cold), 0.481 % (ff_hot), 3.239 %
(sf_cold) and 3.471 % (fs_hot) at commit 4575c5c.

Tried and not taken:

- A held run with the bitlines at 100 mV and only the latch nodes at
  45 mV gave 838 ps at ss_cold, because the held bitline split pulls the
  latch nodes back toward it through the isolation devices while sae
  rises. Both pairs are preset to the tracked split instead.
- A tracking run with sae rising as the bitlines reach 100 mV cannot be
  timed at every corner, since the split takes about 40 ps from the
  release at ff_hot and the sae pin buffer alone takes 70 ps. The run keeps
  sae low, which leaves the last 44 ps of the ss_cold gap, where sae's
  edge narrows the isolation devices before its 50 % point.
- The transistor split interval first taken from the timed read gave
  111.7 ps at ss_cold against 121.5 ps in the access bench's split run,
  because sae's rising edge lifts the bitlines unequally before its 50 %
  point. The printed interval is taken from the split run.

29. Self-test on a ramping vddp, once more
=========================================

The exit deck from 0 V was typed out with the synthesised self-test on vddp
in place of the tie cells, at the kit's settings (gear, reltol 1e-4, KLU).
At tt it had not finished after 12 minutes, signoff's limit for the bench.
The self-test alone on a supply that stepped from 0 V to vdd in 1 ns, every
input low, had not reached 30 ns after 5 minutes. The same netlist on a
supply that starts at vdd or at 0.4 V and steps by 20 mV runs in about 30 s
of CPU time, so the stall comes with the power-up of its flip-flops from
0 V. The three deep-sleep decks therefore keep the tie cells and load vddp
with 38 kit decap cells, which match the self-test's supply capacitance
measured by ``benches/vddp_load.sp`` (1.34 pF at vdd and tt). The stand-in
leaks less than the self-test at the hot corners (196 nA against 709 nA at
ff_hot and vdd), which moves vddp by a few millivolts over a hold window of
100 ns and is small beside the milliamperes of the header's inrush. The run
with the self-test itself stays in ``signoff/pending``.

30. Deep-sleep current at ff_hot out of reach for the cell
==========================================================

The deep-sleep budget at ff_hot is 500 nA for the whole macro. The cells
alone draw about that much. ``make cell-leakage`` (record in
``doc/retention_leakage.txt``, schematic bitcell) holds one cell in each
state at V_RET with the wordline at 0 V. With the bitlines at 0 V, where a
long hold leaves them, the pair draws 5.48 nA from vdda at ff and 70 C,
2.74 nA a cell and 701 nA for 256 cells, and 0.076 nA at tt (9.8 nA for
the array). With the bitlines held at vdda the pair still draws 5.48 nA,
2.64 nA from vdda and 2.84 nA from the bitlines, because the low node's
access device then leaks from the bitline. A bitline keeper therefore moves
the current to another supply and does not remove it. Longer channels do
not help in this kit's lv NMOS, whose leakage rises with channel length
(reverse short-channel effect; kit notes give 13 % more at 0.18 um and 42 %
more at 0.26 um for the light side's three devices). No header can bring
the macro under 500 nA with this cell. Three header attempts are recorded in
section 18 and in the row's ``out_of_reach``. A cell of thick-oxide devices
leaks about 250 times less but carries 8 to 17 times less current at
ss_cold, so it would be a new design with its own access, write and
critical-charge rows. The row stays printed as unmet with its best figure.

31. Clamp fault caught on a short exit bench
============================================

The planted fault ``clamp_early`` lifted the wordlines of the sixteen
extracted columns by 43.0 mV to 55.8 mV, under the 100 mV row, and each of
its five reruns of the full exit deck took 111 s to 175 s in series. The new
short exit bench (``sleep_exit_short``) holds the sleep control, the header,
the decoder, the wordline drivers, the clamps, the control drivers and the
isolation gates whole, with one extracted column on the wordlines and vddp.
Each wordline then carries one column instead of sixteen, so the same
pull-up during vddp's ramp moves it further. The clean bench gives 4.1 mV to
8.3 mV over the five corners, and the fault gives 154.6 mV to 184.8 mV
(``signoff sim signoff/acacia_latch.toml sleep_exit_short --corner CORNER``
at each corner on a patched copy), so the fault is now caught by the bench's
own row, ``wordline_exit_short``. The full decks keep their wordline rows.
With KLU the short exit took 83 s at ss_cold (the solver fault of the next
section but one), so both short decks select the sparse solver, which ran
every corner in about 7 s with the same figures.

32. Header left on in deep sleep
================================

The second slip of the mode, ``header_stage``, drives the header gate's
output stage from s1 instead of s2, so the header is on in deep sleep and
off while awake. On the full exit deck it had stalled the run (section 25 of
``doc/failures.rst``), because the exit then powers the periphery down. The
new short hold bench (``sleep_hold_short``) never wakes. It holds the same
blocks as the short exit bench, sleep high throughout, and takes the
deep-sleep current of the always-on parts and of the one column's cells.
The clean bench gives 4.98 nA at tt and 208.1 nA at ff_hot, and the fault
28.5 nA at tt and 389.7 nA at ff_hot, with vddp at vdd. The row
``deep_sleep_short_typical`` (15 nA at tt, the macro's own budget, which a
part of the macro must meet as well) catches it.

33. Slow exit deck at fs_hot
============================

sleep_exit_low took 399 s at fs_hot in the CI run of d1b4498 against 85 s at
tt. The same deck, run alone with ``.options acct`` on a copy of the run
folder, spent 115 s in its operating point and 582 s in the transient at
fs_hot, with 17469 Newton iterations for 803 time points (22 a point),
against 2083 iterations for 372 points at tt (5.6 a point). Nearly all the
extra points lie after sleep falls, while the release delay charges its RC
node through the rhigh resistor. The singular matrix reported at xmac.wl12
comes from the operating point and names a different node at each corner
(xmac.xcol0.xsa_st at tt, xhdr.mid in the short exit deck), so it is not
the cause.

The short exit deck showed the same fault at ss_cold (15563 iterations for
484 points, 73 s, against 7 s at tt), which made it a cheap test case:

- the sparse solver: 552 iterations, 3.9 s;
- a plain 160 kOhm resistor in place of the rhigh (KLU): 589 iterations,
  3.3 s, so the kit's r3_cmc resistor triggers it;
- ``method=trap`` (KLU): 765 iterations, but on the full fs_hot deck still
  14647 iterations, so not taken;
- ``abstol=1e-10`` (KLU): 2647 iterations, so Newton stalls on a current
  near abstol, but a looser abstol blurs the nanoampere hold figures;
- ``rshunt=1e12``, ``gmin=1e-10``, ``vntol=1e-5``, reltol 1e-4 and the
  rhigh's self-heating on: no gain.

ngspice refactors KLU with the pivots of the first factorisation and
ignores the pivot tolerance, while the sparse solver pivots afresh, which
fits what was seen. The sparse solver cured the transient of the full deck
(1184 iterations for 348 points at fs_hot, 49 s), but its operating point
with the deck's 545 ``.ic`` nodes cost about 300 s at every corner, so the
whole deck ran 411 s at fs_hot and 355 s at tt against 639 s and 159 s
with KLU (``signoff sim ... sleep_exit_low``, same machine, nice 19,
shared cores). Its figures at fs_hot matched KLU's to the printed digit,
but at tt its hold current from 0.4 V was 17.2 nA against 12.1 nA, so the
operating point settled the 0.4 V periphery differently. Four ways to
cheapen the operating point failed. The cells set by ``.nodeset`` instead
of ``.ic`` ran the operating point four times faster with KLU, but with the
sparse solver 136 cells lost their state in gmin stepping. A start with
``uic`` and the sleep control set by ``.ic`` ran in 62 s, but the periphery
started at 0 V under a vddp of 0.4 V, which lifted the wordlines by 117 mV
and the isolated outputs by 553 mV at t = 0. ngspice's transient operating
point (``optran``) stopped with a time step too small with either solver,
and 500 direct Newton iterations with gmin stepping off (sparse) did not
converge and fell back to source stepping, which ran past 8 minutes.
The deck is left on KLU. It is listed second, so its slow corner runs beside
the array deck's five runs of about 700 s and no longer sets the spec
phase's length.

34. Bench order and the faults phase
====================================

At d1b4498 the deep-sleep decks were listed last and started after ten
minutes, and the faults phase was the clamp fault's five full exit runs in
series. The benches are now listed by their longest run: array,
sleep_exit_low, sleep_exit_zero, standby, bist_flow, bist_bench,
read_mismatch, predictor, sleep_entry, access, model, qcrit_ret, qcrit,
vddp_load, the two short decks, hold, bist_reset and bist_wake. Replaying the per-run
times of the CI run of d1b4498 made on shared cores (``/usr/bin/time``
4928 s wall, 15273 s user, read from the run folders' file times) through
eight workers in list order gives a spec phase of 3141 s in the old order
and 2907 s in the new, against a bound of 2895 s (the sum over eight). In
that run the clamp fault took 1494 s, and the next longest fault,
cap_quarter, 509 s, which now sets the faults phase. This is an estimate
from one run, not a timed CI run of the new order.

35. Array deck stopped at ss_cold with the smaller sleep control
================================================================

With the header as one 200 um device of 0.15 um, minimum-width isolation
gates and every device of the sleep control shrunk, the array deck at
ss_cold stopped with ``timestep too small`` at 264.7 ns, naming the inner
node of the pre_n pin buffer as in section 27, after six singular-matrix
warnings at the internal node of the release delay's rhigh. The same sizes
ran through at tt (0 bit errors, header drop 27.20 mV).

Copies of the deck cut at 268 ns were run at ss_cold with one group of
devices at a time back at its old sizes. With the old isolation gates the
run stopped at 109.6 ns, with the old header at 264.7 ns, and with the old
sleep control it went through. Within the sleep control, the old header-gate
stages stopped at 94.7 ns, the old input and delay inverters at 254.7 ns,
the old ready inverter at 254.7 ns and its PMOS alone at 94.5 ns, while the
old clamp gate (NMOS 1 um, PMOS 2 um) went through. Its NMOS alone at 1 um,
with 0.6 um PMOS of 0.20 um, stopped at 119.6 ns. Every stop falls 4.6 to
4.7 ns into a read, as the outputs switch, and the stop moves from run to
run, so the deck sits near the edge of its step control at ss_cold and one
run says little about the cause.

The clamp gate now keeps its widths (NMOS 1 um, PMOS 2 um) with the PMOS at
0.20 um, which ran the whole deck at ss_cold (0 bit errors, 20.72 mV) and
sf_cold (0 bit errors, 22.03 mV). Its PMOS cost 1.1 nA of the ff_hot standby
current against the narrower gate, which leaves that row at 2124.65 nA
against the 2125 nA of a 15 % margin.

36. Wordline excursion read as a figure without its prefix
==========================================================

With the resized sleep control, sleep_exit_low at ss_cold printed a
wordline excursion of 2.79 mV, and signoff refused the row as a figure that
seemed not to be in mV (2.8 mV and 2.9 mV had passed before). The figure is
in mV, so the three deep-sleep benches list ``wl_excursion_mv`` in
``as_printed`` beside ``isolation_max_mv``.

37. Benches start in the order of the rows
==========================================

The CI run of commit 4352c43 took 1736 s on 8 cores, over the aim of 25
minutes, with a spec phase of 1441 s. The run folders' creation times show
that ``signoff run`` started the benches in the order in which the rows name
them, the locked rows of ``signoff/acacia_latch.limits.toml`` first (array,
qcrit, standby, access, read_mismatch, model, predictor and the self-test's
benches), and the project's own rows after them, so the order of the
``[[bench]]`` entries of section 34 changed nothing. The deep-sleep decks
therefore started at 979 s, when the first of the five array runs ended
(1007 s to 1083 s of analysis each), and sleep_exit_zero took 193 s to 381 s
a corner. The locked rows' order cannot be changed here, so the lever left
is the cost of the runs themselves.

38. Meters in the top level slow the exit deck
==============================================

In the CI run of 4352c43 sleep_exit_zero took 193 s to 381 s a corner,
against 116 s to 173 s for d1b4498 on the same machine. Its run folder at tt
was copied and rerun with ``.options acct`` in three forms, at nice 19 on
shared cores. As run in CI it took 7737 transient iterations for 509 time
points. Without the 38 decap cells that stand in for the self-test it took
7668 for 510, so the stand-in costs nothing. With the plain top level of
``spice/acacia_latch.spice`` in place of the metered copy it took 2751 for
359. The 0 V meters on the always-on blocks and on vddp therefore nearly
triple the Newton iterations under KLU, which reuses its first pivots
(section 33). The meters are kept, because the datasheet's current by block
is taken from them. Moving that split into a run of its own outside CI, and
running the exit decks on the plain top level, would save several hundred
CPU-seconds a CI run. By an estimate from the run folders' times that
would shorten the spec phase by about two minutes, not enough for the
25-minute aim, since the five array runs alone take 1007 s to 1083 s.

39. CI over 25 minutes: the cost of the decks themselves
========================================================

The run folders of the CI run of 7d4b4e1 show a spec phase bound by CPU
time: the five array runs held five cores for 1100 s to 1245 s while the
other three ran the locked benches, and the deep-sleep decks filled all
eight after that. A list schedule of the run's own durations on eight
cores gave 1615 s against the 1620 s measured, so only a cheaper deck
shortens the phase. Each lever below was tried on copies of that run's
folders with ``.options acct`` (a few runs side by side), or with ``signoff
sim`` on the working tree, and is judged against a run of the same deck at
reltol 1e-4 in place of 1e-3.

The array deck at tt (Newton iterations, time points, figures):

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 14 14 16

   * - Settings
     - Iterations
     - Points
     - Header drop (mV)
     - Least split (mV)
     - Slowest sae to dout (ns)
   * - gear, reltol 1e-4 (reference)
     - 64463
     - 16711
     - 27.01
     - 643.0
     - 0.836
   * - gear (as in CI before)
     - 28542
     - 6146
     - 27.20
     - 623.5
     - 0.853
   * - trapezoidal (taken)
     - 23296
     - 4699
     - 28.45
     - 620.3
     - 0.895
   * - trapezoidal, chgtol 3e-14
     - 18523
     - 3290
     - 28.07
     - 578.5
     - 0.890
   * - trapezoidal, chgtol 2e-14
     - 19502
     - 3723
     - 25.38
     - 609.4
     - 0.811
   * - gear, chgtol 1e-13
     - 18655
     - 3222
     - 24.20
     - 574.9
     - 0.575

The trapezoidal rule was taken: 18 % fewer iterations, no bit error, and a
header drop 1.4 mV above the reference, on the safe side. Raising chgtol cut
a third of the iterations but moved the least split by 34 mV to 68 mV, read
the header drop up to 2.8 mV low in one case, and with gear at 3e-14 the run
stopped with a time step too small at 84 ns at the inner node of the pre_n
pin buffer, so it was not taken. With the trapezoidal rule the deck ran
whole at the other four corners (``signoff sim signoff/acacia_latch.toml
array --corner C``) with no bit error and header drops of 21.40 mV
(ss_cold), 33.54 mV (ff_hot), 22.75 mV (sf_cold) and 24.37 mV (fs_hot),
against 20.72, 33.09, 22.03 and 24.09 mV with gear in the CI run.

The exit decks now run on the plain top level (section 38), and the split
by block moved to ``make current-blocks`` outside CI, on metered copies of
the standby deck and of the exit from vddp at 0 V. On the plain
sleep_exit_zero at tt, the trapezoidal rule took 1415 iterations against
2930 with gear and 7724 at reltol 1e-4. It gave tWAKE 14.70 ns, a header peak
of 5.34 mA and a deep-sleep current of 14.012 nA, against 14.83 ns, 5.69 mA
and 14.013 nA with gear and 14.98 ns, 5.50 mA and 14.013 nA in the
reference. Both exit decks then ran at all five corners with every row as
before. On the metered copy, the trapezoidal rule stopped at tt with a time
step too small at 121 ns, in the read after ready, at the inner node of the
pre_n pin buffer, so that copy keeps gear. About half of each exit run is
its operating point, which ends in dynamic gmin stepping after a singular
matrix at the sense amplifier's inner node; gminsteps of 3 and 10, source stepping (which failed), the
sparse solver (2.3 times slower), noopiter, pivtol and rshunt of 1e13 and
1e15 ohm were tried on it and none was faster by more than a tenth.

The read_mismatch deck capped its step at 0.1 ns because two seeds stopped
with gear (section 7). With the trapezoidal rule and no cap, those seeds
(8 and 10) ran through, seed 18 took 12956 iterations against 16638, and
its least split was 991.9 mV against 988.8 mV with gear and 990.1 mV in the
reference. All 30 seeds at tt then gave 0 read errors and a least split of
991.89 mV (``signoff sim ... read_mismatch --corner tt``). The trapezoidal
rule was not taken for the entry deck, where it lifted an isolated output
to 7.3 mV by ringing, nor for the standby deck, where it saved a tenth of
the iterations and moved the current by 0.03 nA.

The configurations now run side by side in ``.ci/run``, so the column's
sign-off no longer waits for the macro's.

The CI run of ccd1ca0, with these changes, took 1431 s wall and 10126
CPU-seconds on 8 cores, with a spec phase of 1148 s and a faults phase of
267 s. The five array runs took 726 s to 837 s each, against 1100 s to
1245 s in the run of 7d4b4e1, and sleep_exit_zero 97 s to 192 s a corner,
against 246 s to 421 s. Every row was as before, the deep-sleep current at
ff_hot still missed and pending. A clean clone of d1b4498 run right after it
on the same machine took 2959 s wall and 14766 CPU-seconds. A second run, on
a clean clone of 2f1fab1, whose decks are the same to the character, took
1604 s wall and 11620 CPU-seconds (spec 1300 s, faults 286 s), with the
array runs at 815 s to 956 s. The same decks thus ran 12 % to 16 % slower
a corner in the array runs, and the spec phase 13 % longer, from one run to
the next, and the 25-minute aim is met in one run of two.
It stays in ``signoff/pending`` with both figures. What is left to cut is
mostly the array deck's own cost, the exit decks' operating points and the
faults phase's five critical-charge runs of the quarter-area capacitor, two
at a time.

40. Access model fast against the macro's own read
==================================================

The model row held at every corner, 0.48 % to 5.47 %, against the access
bench. Both the access bench and the model's block runs held one extracted
column whose sae came from a kit buffer on that column alone, whose
wordline drivers carried that column alone, and whose output was timed at
the column's port. In the macro, sae passes the control driver, which
carries all 16 columns' sae load, each wordline carries 16 columns, and
dout passes the isolation gate onto the pin's wire, the self-test's inputs
and the receiving flip-flop. The array bench holds the whole macro but
samples dout at a fixed 1.875 ns after the sae pin, so it never timed a
read with sae at the split.

Fix, first in the bench. The access bench now reads column 0 in the
macro's own periphery (``periphery`` in ``acacia/access.py``), with the
other 15 columns' loads on sae, pre_n and each wordline and the
self-test's largest dout input as capacitors measured at each corner, each
the charge that a 0 to vdd edge draws over vdd. At tt these were 13.41 fF
of sae, 2.67 fF of pre_n and 2.65 fF of wordline a column, and 6.61 fF on
the worst dout pin. The access time became 0.858 ns at tt (was 0.583 ns)
and 1.561 ns at ss_cold (was 1.077 ns). Against it the model, unchanged,
gave 1.018 ns at ss_cold, 34.8 % fast (``signoff sim
signoff/acacia_latch.toml model --corner ss_cold`` at commit f3514c8).

Fix, then in the model. Each part of the read that the block runs left out
became a term from a block run at the same corner (``doc/models.rst``): the
split now follows the cell's current as the wordline rises in the macro,
the sense runs take sae through the control driver carrying 16 columns,
and the same runs give the isolation gate's delay onto the pin's load. The
model row then read 1.04 % (tt), 6.89 % (ss_cold), 2.93 % (ff_hot),
2.39 % (sf_cold) and 0.06 % (fs_hot) at commit 7bdc890.

The stand-in was checked once against the whole macro (``make access-macro``
at commit 7bdc890, ``doc/access_macro.txt``): the same reads on the 16
extracted columns with the header, the sleep control and the synthesised
self-test took 0.40 % (tt) to 2.74 % (ff_hot) longer than the access bench,
at about 1800 CPU-s a corner against about 83 CPU-s.

The self-test bench's pin model took its sense delay from the column's sae
in the one-column read. It now counts from the sae pin, which is what the
pin model waits for: 1.005 ns at tt. The pin model still checked that
against a tSD of 1.0 ns, from before the datasheet's tSD became 1.875 ns
(section 9), and against the access time, which a sense delay from the pin
may exceed, since the sae pin that fires the columns at the split rises
before the wordline reaches 50 %. Its tSD is now the datasheet's 1.5
phases, and the second check is gone; bist_bench then passed its 22 runs
at tt.

The reads in the periphery cost about twice as much as the one-column reads
(one timed read of row 15, q = 1, at tt took 10.6 s and 11.7 s of CPU in two
runs of its deck, against 6.7 s for the one-column deck of 7d64f51), and
each access, model and self-test bench run adds the two loads runs, about 11
s. A clean clone of 4a6f503 took 1716 s wall and 12424 CPU-s in CI, against
1444 s and 10123 CPU-s for 7d64f51 run alone on the same machine; the decks
that the change leaves alone also ran 10 % to 37 % longer a bench in that
run, so not all of the difference is the change's.
