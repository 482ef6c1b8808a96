* ----------------------------------------------------------------------------
* sense_amp.spice    latch sense amplifier with gated output latch
* ----------------------------------------------------------------------------

.subckt sense_amp bl blb sae dout vdd vss

* isolation, open while sae is high
XPIST st  sae bl  vdd sg13_lv_pmos w=0.50u l=0.13u
XPISC sc  sae blb vdd sg13_lv_pmos w=0.50u l=0.13u

* cross-coupled latch
XNLT st  sc  tail vss sg13_lv_nmos w=1.00u l=0.20u   ; long pair, offset sigma near 8 mV
XNLC sc  st  tail vss sg13_lv_nmos w=1.00u l=0.20u
XPLT st  sc  vdd  vdd sg13_lv_pmos w=0.50u l=0.20u
XPLC sc  st  vdd  vdd sg13_lv_pmos w=0.50u l=0.20u
XNT  tail sae vss vss sg13_lv_nmos w=1.50u l=0.13u

* latch side inverters, equal load on st and sc
XNST st_n st vss vss sg13_lv_nmos w=0.30u l=0.13u
XPST st_n st vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNSC sc_n sc vss vss sg13_lv_nmos w=0.30u l=0.13u
XPSC sc_n sc vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* set and reset, gated by sae
XNSA set_n sae  sg1 vss sg13_lv_nmos w=0.40u l=0.13u
XNSB sg1   sc_n vss vss sg13_lv_nmos w=0.40u l=0.13u
XPSA set_n sae  vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPSB set_n sc_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNRA rst_n sae  rg1 vss sg13_lv_nmos w=0.40u l=0.13u
XNRB rg1   st_n vss vss sg13_lv_nmos w=0.40u l=0.13u
XPRA rst_n sae  vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPRB rst_n st_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u

* output SR latch of NAND2s, changes only while sae is high
XNQA lat    set_n qg1 vss sg13_lv_nmos w=0.40u l=0.13u
XNQB qg1  lat_n   vss vss sg13_lv_nmos w=0.40u l=0.13u
XPQA lat    set_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPQB lat    lat_n   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNNA lat_n  rst_n ng1 vss sg13_lv_nmos w=0.40u l=0.13u
XNNB ng1  lat     vss vss sg13_lv_nmos w=0.40u l=0.13u
XPNA lat_n  rst_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPNB lat_n  lat     vdd vdd sg13_lv_pmos w=0.30u l=0.13u

* output buffer, drives a flip-flop input and the top-level wire
XNO1 dout_n lat      vss vss sg13_lv_nmos w=0.30u l=0.13u
XPO1 dout_n lat      vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNO2 dout   dout_n vss vss sg13_lv_nmos w=0.60u l=0.13u
XPO2 dout   dout_n vdd vdd sg13_lv_pmos w=0.90u l=0.13u

.ends sense_amp
