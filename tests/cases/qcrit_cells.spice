* The cells of bench qcrit
* column
.subckt bitcell bl blb wl vdd vss
XN1 q qb vss vss sg13_lv_nmos w=0.30u l=0.13u
XP1 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XA1 bl wl q vss sg13_lv_nmos w=0.20u l=0.13u
XN2 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u
XP2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.35u
XA2 blb wl qb vss sg13_lv_nmos w=0.15u l=0.18u
XC2 vss qb cap_cmim w=3.16u l=3.60u
.ends bitcell

.subckt precharge bl blb pre_n vdd
XPBL bl pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPBLB blb pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPEQ bl pre_n blb vdd sg13_lv_pmos w=0.30u l=0.13u
.ends precharge

.subckt write_driver bl blb din we vdd vss
XNI din_n din vss vss sg13_lv_nmos w=0.30u l=0.13u
XPI din_n din vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNBL bl din_n bl_s vss sg13_lv_nmos w=1.00u l=0.13u
XNBLE bl_s we vss vss sg13_lv_nmos w=1.00u l=0.13u
XNBB blb din blb_s vss sg13_lv_nmos w=1.00u l=0.13u
XNBBE blb_s we vss vss sg13_lv_nmos w=1.00u l=0.13u
XNXL bl blb foot vss sg13_lv_nmos w=0.50u l=0.13u
XNXB blb bl foot vss sg13_lv_nmos w=0.50u l=0.13u
XNF foot we vss vss sg13_lv_nmos w=1.00u l=0.13u
.ends write_driver

.subckt sense_amp bl blb sae dout vdd vss
XPIST st sae bl vdd sg13_lv_pmos w=0.50u l=0.13u
XPISC sc sae blb vdd sg13_lv_pmos w=0.50u l=0.13u
XNLT st sc tail vss sg13_lv_nmos w=1.00u l=0.20u
XNLC sc st tail vss sg13_lv_nmos w=1.00u l=0.20u
XPLT st sc vdd vdd sg13_lv_pmos w=0.50u l=0.20u
XPLC sc st vdd vdd sg13_lv_pmos w=0.50u l=0.20u
XNT tail sae vss vss sg13_lv_nmos w=1.50u l=0.13u
XNST st_n st vss vss sg13_lv_nmos w=0.30u l=0.13u
XPST st_n st vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNSC sc_n sc vss vss sg13_lv_nmos w=0.30u l=0.13u
XPSC sc_n sc vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNSA set_n sae sg1 vss sg13_lv_nmos w=0.40u l=0.13u
XNSB sg1 sc_n vss vss sg13_lv_nmos w=0.40u l=0.13u
XPSA set_n sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPSB set_n sc_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNRA rst_n sae rg1 vss sg13_lv_nmos w=0.40u l=0.13u
XNRB rg1 st_n vss vss sg13_lv_nmos w=0.40u l=0.13u
XPRA rst_n sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPRB rst_n st_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNQA lat set_n qg1 vss sg13_lv_nmos w=0.40u l=0.13u
XNQB qg1 lat_n vss vss sg13_lv_nmos w=0.40u l=0.13u
XPQA lat set_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPQB lat lat_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNNA lat_n rst_n ng1 vss sg13_lv_nmos w=0.40u l=0.13u
XNNB ng1 lat vss vss sg13_lv_nmos w=0.40u l=0.13u
XPNA lat_n rst_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPNB lat_n lat vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNO1 dout_n lat vss vss sg13_lv_nmos w=0.30u l=0.13u
XPO1 dout_n lat vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNO2 dout dout_n vss vss sg13_lv_nmos w=0.60u l=0.13u
XPO2 dout dout_n vdd vdd sg13_lv_pmos w=0.90u l=0.13u
.ends sense_amp

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we sae din dout bl blb vdd vss
XC0 bl blb wl0 vdd vss bitcell
XC1 bl blb wl1 vdd vss bitcell
XC2 bl blb wl2 vdd vss bitcell
XC3 bl blb wl3 vdd vss bitcell
XC4 bl blb wl4 vdd vss bitcell
XC5 bl blb wl5 vdd vss bitcell
XC6 bl blb wl6 vdd vss bitcell
XC7 bl blb wl7 vdd vss bitcell
XC8 bl blb wl8 vdd vss bitcell
XC9 bl blb wl9 vdd vss bitcell
XC10 bl blb wl10 vdd vss bitcell
XC11 bl blb wl11 vdd vss bitcell
XC12 bl blb wl12 vdd vss bitcell
XC13 bl blb wl13 vdd vss bitcell
XC14 bl blb wl14 vdd vss bitcell
XC15 bl blb wl15 vdd vss bitcell
XPRE bl blb pre_n vdd precharge
XWD bl blb din we vdd vss write_driver
XSA bl blb sae dout vdd vss sense_amp
.ends column

* column_wires
.subckt column_wires wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb vss
CBL  bl  vss 15f
CBLB blb vss 15f
CW0  wl0  vss 0.9f
CW1  wl1  vss 0.9f
CW2  wl2  vss 0.9f
CW3  wl3  vss 0.9f
CW4  wl4  vss 0.9f
CW5  wl5  vss 0.9f
CW6  wl6  vss 0.9f
CW7  wl7  vss 0.9f
CW8  wl8  vss 0.9f
CW9  wl9  vss 0.9f
CW10 wl10 vss 0.9f
CW11 wl11 vss 0.9f
CW12 wl12 vss 0.9f
CW13 wl13 vss 0.9f
CW14 wl14 vss 0.9f
CW15 wl15 vss 0.9f
.ends column_wires

* wordline_driver
.subckt wordline_driver in wl vdd vss
XN1 mid in vss vss sg13_lv_nmos w=0.40u l=0.13u
XP1 mid in vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XN2 wl mid vss vss sg13_lv_nmos w=1.20u l=0.13u
XP2 wl mid vdd vdd sg13_lv_pmos w=2.40u l=0.13u
.ends wordline_driver
