* ----------------------------------------------------------------------------
* predictor_latch.spice    small latch for the predictor tests
* ----------------------------------------------------------------------------

* asymmetric, sized as the bitcell, with a plain capacitor on qb
.subckt latch q qb vdd vss
XN1 q  qb vss vss sg13_lv_nmos w=0.30u l=0.13u
XP1 q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XN2 qb q  vss vss sg13_lv_nmos w=0.15u l=0.30u
XP2 qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.35u
C2  qb vss 15f
.ends latch

* matched inverters, so the metastable point lies on q = qb
.subckt symmetric q qb vdd vss
XN1 q  qb vss vss sg13_lv_nmos w=0.30u l=0.13u
XP1 q  qb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN2 qb q  vss vss sg13_lv_nmos w=0.30u l=0.13u
XP2 qb q  vdd vdd sg13_lv_pmos w=0.45u l=0.13u
.ends symmetric
