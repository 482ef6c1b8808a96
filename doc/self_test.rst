..
   --------------------------------------------------------------------------
   self_test.rst    March C- self-test and pin multiplexer
   --------------------------------------------------------------------------

=========
Self-test
=========

1. Design
=========

The self-test (``rtl/acacia_bist.sv``) runs March C- on the macro from its
own clock and drives the macro's pins through the pin multiplexer
(``rtl/acacia_pin_mux.sv``) while the test pin is high. With test low the
multiplexer passes the user pins, and the self-test holds its outputs at
standby. Its clock is stopped in standby.

One clock is one phase of the pin timing. At 400 MHz a phase is 2.5 ns, twice
the datasheet's 1.25 ns grid, so every interval the self-test makes is twice
its minimum and one operation takes 10 ns. A slower clock only stretches the
phases further.

test is synchronised by two registers, so the self-test follows the pin two
clocks late. The multiplexer switches on test directly, so test must only
change while the user pins are at standby. When test falls the self-test
returns to standby and clears done and pass.

The self-test has the ports below.

=========== ========= ======================================================
Port        Direction Function
=========== ========= ======================================================
clk         in        self-test clock, 400 MHz, stopped in standby
rst_n       in        asynchronous reset, active low
test        in        runs the self-test while high
a[3:0]      out       address to the multiplexer
din[15:0]   out       write data to the multiplexer
we          out       write enable to the multiplexer
pre_n       out       precharge to the multiplexer, active low
wl_en       out       wordline enable to the multiplexer
sae         out       sense enable to the multiplexer
dout[15:0]  in        read data from the macro
done        out       high once the sequence has ended, until test falls
pass        out       high with done when every read matched
=========== ========= ======================================================

The multiplexer has three groups of the macro's input pins: ``*_pin`` from the
user, ``*_bist`` from the self-test and the plain names to the macro, with
test selecting the self-test when high.

2. Sequence
===========

The self-test writes and reads whole words of all zeros or all ones in the six
March C- elements: up(w0), up(r0, w1), up(r1, w0), down(r0, w1), down(r1, w0),
up(r0). That is 160 operations. Each operation takes four clocks, timed from
the clock edge that lowers pre_n as follows.

==================================== ============ ==================
Edge                                 Time (ns)    Datasheet minimum
==================================== ============ ==================
pre_n low, precharge                 0            
pre_n, address, din and we rise      2.5          tPRE 1.25 ns
wl_en rises                          5.0          tAS 1.25 ns
sae rises in a read                  7.5          tWS 1.25 ns
wl_en, pre_n, we and sae fall        10.0         tWP 2.5 ns, tCYC 5 ns
==================================== ============ ==================

Address and data change only when pre_n rises, so they hold through the next
precharge while the wordline falls. dout is compared at the edge that ends the
next precharge, 12.5 ns after the read began, against 11.25 ns for the
datasheet's sample point on the doubled grid. dout holds while sae is low. The
last read is compared in one more precharge phase, after which done rises with
pass. A whole run takes 644 clocks from test rising, 1.61 us at 400 MHz.

3. Netlists in the decks
========================

``make netlists`` synthesises both modules with Yosys onto the typical
sg13g2_stdcell Liberty (``flow/netlist.tcl``) and converts them to SPICE
subcircuits of kit cells (``acacia/verilog_spice.py``, port order in
``acacia/logic_ports.py``). The subcircuits are built into ``build/netlist/``
and read by the sign-off configuration, never committed.

The array deck passes every user pin through the multiplexer with test low, as
in normal use, and ties its self-test side low with an sg13g2_tielo. The
standby deck gives each of its two macros its own self-test and multiplexer on
the macro's supply, so the measured current includes their leakage. There clk
and test are held low by kit buffers, and rst_n is released at 20 ns, long
before the current is averaged from 1 us to 2 us.

The decks hold the netlist synthesised for them (160 cells for the
self-test), not the routed one of 196 cells, which adds timing-repair buffers
and the clock tree.

4. Flow
=======

``make bist-flow`` runs ``flow/run.py``, which runs Yosys and the stock
OpenROAD flow (``$FLOW_HOME``, platform ihp-sg13g2) on the self-test with the
settings of ``flow/config.mk`` and ``flow/constraint.sdc``, and then prints the
figures of the sign-off rows from the flow's reports
(``acacia/flow_reports.py``). It starts from an empty ``build/flow`` every
time. The main settings are given in the table below.

=============================== =============================================
Setting                         Value
=============================== =============================================
clock                           2.5 ns, 50 ps uncertainty
derate                          0.95 early, 1.05 late
corners                         slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
port budgets                    30 % of the period on every input and output
die, core                       150 um x 150 um, 105 um x 105 um
placement density               0.60
port buffers                    none (DONT_BUFFER_PORTS)
hold margin in repair           50 ps
clock tree                      clusters of 8, buffer distance 100 um
routing tracks                  0.48 um x 0.42 um on Metal1 to Metal5
fill                            sg13g2_fill_1 and sg13g2_fill_2, no decap
=============================== =============================================

The worst slack at each corner is written by ``flow/corner_slack.tcl`` after
the final report. route_violations is the count of the detailed router's DRC
report, which must agree with the router's last count in its log, plus the net
antenna violations of the last antenna check.

5. Results
==========

The results below were made on this machine on 2026-12-25. The reset and
sequence figures come from RTL simulation in Icarus Verilog 13, the flow
figures from the routed logic, and the standby and array figures from
transistor-level runs of the whole macro with the extracted column and the
synthesised logic in kit cells.

The sign-off rows of the logic read as follows.

==================== ======== ========= ====================================
Row                  Limit    Result    Run
==================== ======== ========= ====================================
bist_reset           0 bits   0         ``make bist-reset``
bist_setup_slow      0 ns min 0.299 ns  ``make bist-flow``
bist_hold_slow       0 ns min 0.244 ns  ``make bist-flow``
bist_setup_fast      0 ns min 1.127 ns  ``make bist-flow``
bist_hold_fast       0 ns min 0.073 ns  ``make bist-flow``
bist_route           0        0         ``make bist-flow`` (0 DRC, 0 antenna)
==================== ======== ========= ====================================

``make bist-sequence`` ran the self-test on a behavioural memory (not the
macro model). It passed the good memory after 644 clocks and failed four
stuck bits and two single inverted reads (the first and the last), with no
error in the operation order or the pin phases.

The flow routed 196 cells (29 registers) in a 10,680 um2 core. With one core
(``FLOW_CORES=1``) and an empty HOME it took 149 s wall and 154 s CPU
(``/usr/bin/time``), and an earlier run with HOME set took 159 s and 163 s.

The standby current with the logic in the deck is given below against the
macro alone. The first is from ``signoff sim signoff/acacia_latch.toml standby
--corner C``, the second from the CI run of the README's results, both on the
extracted column.

============ ========== ===================== =====================
Corner       Limit      Macro and logic       Macro alone
============ ========== ===================== =====================
tt           200 nA     56.3 nA (48.3 at q=0) 27.3 nA (19.4 at q=0)
ff_hot       2500 nA    2072 nA (1881 at q=0) 1230 nA (1039 at q=0)
============ ========== ===================== =====================

The logic adds 29 nA at tt and 842 nA at ff_hot, which leaves 428 nA below the
specification's limit at ff_hot. The routed netlist leaks more. With the
flow's ``6_final.v`` converted in place of the decks' netlist (its 14
port-to-port assignments as zero-volt links, a run outside the project's
files), the same deck gave 2238 nA at ff_hot (2046 nA at q=0), 166 nA above
the figure in the table and 262 nA below the limit. The standby run took 188 s
of analysis at tt and 195 s at ff_hot, against about 35 s without the logic.

With the multiplexer in its pin path, the array deck at tt (``signoff sim
signoff/acacia_latch.toml array --corner tt``) gave 0 bit errors and a least
bitline split of 572.8 mV, against 575.4 mV for the deck without the
multiplexer run the same day. Its analysis took 1146 s against 883 s. The
array deck with the multiplexer and the standby deck with the logic have not
been run at the other corners.
