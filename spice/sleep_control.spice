* ----------------------------------------------------------------------------
* sleep_control.spice    header gate, wordline clamps and ready on vdd
* ----------------------------------------------------------------------------

.subckt sleep_control sleep header_gate clamp ready vdd vss

* Every device here is always on, so each is as small as its timing allows.
* A PMOS that is off while awake has a 0.20 um channel, which cuts its off
* current to a quarter at the fast hot corner.

* sleep input
XNI awake sleep vss vss sg13_lv_nmos w=0.30u l=0.13u
XPI awake sleep vdd vdd sg13_lv_pmos w=0.50u l=0.13u

* ============================================================================
* Header gate
* ============================================================================

XN1 s1 awake vss vss sg13_lv_nmos w=0.30u l=0.13u
XP1 s1 awake vdd vdd sg13_lv_pmos w=0.30u l=0.20u
XN2 s2 s1    vss vss sg13_lv_nmos w=0.30u l=0.13u
XP2 s2 s1    vdd vdd sg13_lv_pmos w=0.50u l=0.13u

* The pull-up turns the header off over several nanoseconds at entry,
* well within tSLP. The pull-down lowers its gate over a nanosecond or two
* at exit, so that the inrush into an empty vddp stays at a few mA.
XN3 header_gate s2 vss vss sg13_lv_nmos w=1.00u l=0.13u   ; about 0.6 pF of header gate
XP3 header_gate s2 vdd vdd sg13_lv_pmos w=1.00u l=0.20u

* ============================================================================
* Release delay
* ============================================================================

* awake charges the RC through the resistor, and the clamps release when it
* has crossed the inverter's threshold. The delay must outlast vddp's ramp
* from 0 V at every corner.
XR awake rc vss rhigh w=0.50u l=40u                 ; about 120 kohm typical
XC vss rc cap_cmim w=10u l=10u                      ; about 150 fF, top plate on vss as in the cells

XNR1 rc_n rc   vss vss sg13_lv_nmos w=0.30u l=0.13u
XPR1 rc_n rc   vdd vdd sg13_lv_pmos w=0.30u l=0.20u
XNR2 rc_ok rc_n vss vss sg13_lv_nmos w=0.30u l=0.13u
XPR2 rc_ok rc_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u

* ============================================================================
* Clamp and ready
* ============================================================================

* clamp = not (awake and rc_ok): on at once when sleep rises, off after the delay.
* Narrower devices here left the array deck stopping at ss_cold with a time
* step too small, so they keep their first widths.
XNCA clamp awake cm  vss sg13_lv_nmos w=1.00u l=0.13u
XNCB cm    rc_ok vss vss sg13_lv_nmos w=1.00u l=0.13u
XPCA clamp awake vdd vdd sg13_lv_pmos w=2.00u l=0.20u   ; 16 clamp gates and 120 um of line
XPCB clamp rc_ok vdd vdd sg13_lv_pmos w=2.00u l=0.20u

XNY ready clamp vss vss sg13_lv_nmos w=0.50u l=0.13u
XPY ready clamp vdd vdd sg13_lv_pmos w=1.00u l=0.13u   ; 18 isolation gates, 100 um of line and the pin

.ends sleep_control
