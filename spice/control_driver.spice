* ----------------------------------------------------------------------------
* control_driver.spice    two-stage buffer for a column control line
* ----------------------------------------------------------------------------

.subckt control_driver in out vdd vss

XN1 mid in  vss vss sg13_lv_nmos w=0.50u l=0.13u
XP1 mid in  vdd vdd sg13_lv_pmos w=1.00u l=0.13u   ; a kit buf_1 at the pin drives this alone
XN2 out mid vss vss sg13_lv_nmos w=2.00u l=0.13u   ; fan-out of 4 from the first stage
XP2 out mid vdd vdd sg13_lv_pmos w=4.00u l=0.13u   ; 16 columns of sense-amplifier gates and strap, about 270 fF extracted

.ends control_driver
