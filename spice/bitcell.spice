* ----------------------------------------------------------------------------
* bitcell.spice    capacitively asymmetric 6T cell
* ----------------------------------------------------------------------------

.subckt bitcell bl blb wl vdd vss

* light node q
XN1 q  qb  vss vss sg13_lv_nmos w=0.30u l=0.13u   ; cell ratio 1.5 over A1, pulls q back in a P1 strike
XP1 q  qb  vdd vdd sg13_lv_pmos w=0.15u l=0.13u   ; weaker than A1 so bl can pull q down
XA1 bl wl  q   vss sg13_lv_nmos w=0.20u l=0.13u

* heavy node qb
XN2 qb q   vss vss sg13_lv_nmos w=0.15u l=0.30u   ; long, bounds the pull on qb in a P1 strike
XP2 qb q   vdd vdd sg13_lv_pmos w=0.15u l=0.35u   ; weakest device, bounds the pull in an N1 strike
XA2 blb wl qb  vss sg13_lv_nmos w=0.15u l=0.40u   ; below N2 for read, above P2 for write

* storage capacitor, top plate on vss
XC2 vss qb cap_cmim w=3.16u l=3.60u               ; 11.4 um2, about 17 fF

.ends bitcell
