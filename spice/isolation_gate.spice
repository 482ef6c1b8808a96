* ----------------------------------------------------------------------------
* isolation_gate.spice    AND gate on vdd holding an output low
* ----------------------------------------------------------------------------

.subckt isolation_gate in ready out vdd vss

* ready is the lower device, so an input at any level between the rails
* draws no current through the stack while ready is low
XNA out_n in    mid vss sg13_lv_nmos w=0.15u l=0.13u
XNB mid   ready vss vss sg13_lv_nmos w=0.15u l=0.13u
XPA out_n in    vdd vdd sg13_lv_pmos w=0.15u l=0.20u
XPB out_n ready vdd vdd sg13_lv_pmos w=0.15u l=0.20u

* Every device is of minimum width, and the PMOS are longer because
* their off current then falls by a third or more. 18 of these gates are
* always on.
XN out out_n vss vss sg13_lv_nmos w=0.15u l=0.13u
XP out out_n vdd vdd sg13_lv_pmos w=0.30u l=0.20u   ; 20 um of pin wire and a receiving flip-flop

.ends isolation_gate
