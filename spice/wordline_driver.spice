* ----------------------------------------------------------------------------
* wordline_driver.spice    two-stage wordline buffer
* ----------------------------------------------------------------------------

.subckt wordline_driver in wl vdd vss

XN1 mid in  vss vss sg13_lv_nmos w=0.40u l=0.13u
XP1 mid in  vdd vdd sg13_lv_pmos w=0.60u l=0.13u   ; fan-out of about 4 into the last stage
XN2 wl  mid vss vss sg13_lv_nmos w=1.20u l=0.13u   ; holds wl low against 32 access gates
XP2 wl  mid vdd vdd sg13_lv_pmos w=2.40u l=0.13u   ; 32 access gates and 74 um in about 60 ps

.ends wordline_driver
