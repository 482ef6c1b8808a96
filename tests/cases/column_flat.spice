* flat column in the form of an extraction, two cells kept, sizes in um
.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we sae din dout bl blb vdd vss
X0 xc0_q xc0_qb vss vss sg13_lv_nmos w=0.3u l=0.13u
X1 xc0_q xc0_qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
X2 bl wl0 xc0_q vss sg13_lv_nmos w=0.2u l=0.13u
X3 xc0_qb xc0_q vss vss sg13_lv_nmos w=0.15u l=0.3u
X4 xc0_qb xc0_q vdd vdd sg13_lv_pmos w=0.15u l=0.35u
X5 blb wl0 xc0_qb vss sg13_lv_nmos w=0.15u l=0.4u
X6 vss xc0_qb cap_cmim w=3.16u l=3.6u
X7 xc1_q xc1_qb vss vss sg13_lv_nmos w=0.3u l=0.13u
X8 xc1_qb xc1_q vss vss sg13_lv_nmos w=0.15u l=0.3u
X9 vss xc1_qb cap_cmim w=1.58e-6 l=1.8e-6
X10 xsa_lat xsa_set_n xsa_qg1 vss sg13_lv_nmos w=0.4u l=0.13u
C0 xc0_q vss 0.31f
C1 xc0_qb bl 0.05f
C2 xsa_lat_n vss 0.2f
.ends column
