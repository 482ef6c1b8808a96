* ----------------------------------------------------------------------------
* write_driver.spice    cross-coupled NMOS bitline write driver
* ----------------------------------------------------------------------------

.subckt write_driver bl blb din we vdd vss

* data inverter
XNI din_n din vss vss sg13_lv_nmos w=0.30u l=0.13u
XPI din_n din vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* stacks, din low pulls bl low
XNBL  bl    din_n bl_s  vss sg13_lv_nmos w=1.00u l=0.13u   ; 30 fF to ground in about 0.2 ns
XNBLE bl_s  we    vss   vss sg13_lv_nmos w=1.00u l=0.13u
XNBB  blb   din   blb_s vss sg13_lv_nmos w=1.00u l=0.13u
XNBBE blb_s we    vss   vss sg13_lv_nmos w=1.00u l=0.13u

* cross-coupled pair footed by we
XNXL  bl    blb   foot  vss sg13_lv_nmos w=0.50u l=0.13u   ; finishes the low side once the split opens
XNXB  blb   bl    foot  vss sg13_lv_nmos w=0.50u l=0.13u
XNF   foot  we    vss   vss sg13_lv_nmos w=1.00u l=0.13u

.ends write_driver
