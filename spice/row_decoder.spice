* ----------------------------------------------------------------------------
* row_decoder.spice    static NAND-NOR row decoder
* ----------------------------------------------------------------------------

* ============================================================================
* Gates
* ============================================================================

.subckt decoder_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.30u l=0.13u
XP y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u
.ends decoder_inv

* drives four NOR2 inputs and 20 um of predecode line
.subckt decoder_nand3 a b c y vdd vss
XNA y  a n1  vss sg13_lv_nmos w=0.90u l=0.13u   ; three in series, three times the unit width
XNB n1 b n2  vss sg13_lv_nmos w=0.90u l=0.13u
XNC n2 c vss vss sg13_lv_nmos w=0.90u l=0.13u
XPA y  a vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPB y  b vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPC y  c vdd vdd sg13_lv_pmos w=0.60u l=0.13u
.ends decoder_nand3

.subckt decoder_nand2 a b y vdd vss
XNA y  a n1  vss sg13_lv_nmos w=0.60u l=0.13u
XNB n1 b vss vss sg13_lv_nmos w=0.60u l=0.13u
XPA y  a vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPB y  b vdd vdd sg13_lv_pmos w=0.60u l=0.13u
.ends decoder_nand2

* drives one wordline_driver input
.subckt decoder_nor2 a b y vdd vss
XNA y  a vss vss sg13_lv_nmos w=0.30u l=0.13u
XNB y  b vss vss sg13_lv_nmos w=0.30u l=0.13u
XPA n1 a vdd vdd sg13_lv_pmos w=0.90u l=0.13u   ; two in series, twice the unit width
XPB y  b n1  vdd sg13_lv_pmos w=0.90u l=0.13u
.ends decoder_nor2

* ============================================================================
* Decoder
* ============================================================================

* Row r = 4 a3a2 + a1a0. wl_en sits in the a1:a0 group, so every wlp is low
* while wl_en is low.

.subckt row_decoder a0 a1 a2 a3 wl_en
+ wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7 wlp8 wlp9 wlp10 wlp11 wlp12 wlp13 wlp14 wlp15
+ vdd vss

* address complements
XI0 a0 a0_n vdd vss decoder_inv
XI1 a1 a1_n vdd vss decoder_inv
XI2 a2 a2_n vdd vss decoder_inv
XI3 a3 a3_n vdd vss decoder_inv

* predecode a1:a0 with wl_en, active low
XL0 a1_n a0_n wl_en lo0_n vdd vss decoder_nand3
XL1 a1_n a0   wl_en lo1_n vdd vss decoder_nand3
XL2 a1   a0_n wl_en lo2_n vdd vss decoder_nand3
XL3 a1   a0   wl_en lo3_n vdd vss decoder_nand3

* predecode a3:a2, active low
XH0 a3_n a2_n hi0_n vdd vss decoder_nand2
XH1 a3_n a2   hi1_n vdd vss decoder_nand2
XH2 a3   a2_n hi2_n vdd vss decoder_nand2
XH3 a3   a2   hi3_n vdd vss decoder_nand2

* final NOR2 stage
XR0  lo0_n hi0_n wlp0  vdd vss decoder_nor2
XR1  lo1_n hi0_n wlp1  vdd vss decoder_nor2
XR2  lo2_n hi0_n wlp2  vdd vss decoder_nor2
XR3  lo3_n hi0_n wlp3  vdd vss decoder_nor2
XR4  lo0_n hi1_n wlp4  vdd vss decoder_nor2
XR5  lo1_n hi1_n wlp5  vdd vss decoder_nor2
XR6  lo2_n hi1_n wlp6  vdd vss decoder_nor2
XR7  lo3_n hi1_n wlp7  vdd vss decoder_nor2
XR8  lo0_n hi2_n wlp8  vdd vss decoder_nor2
XR9  lo1_n hi2_n wlp9  vdd vss decoder_nor2
XR10 lo2_n hi2_n wlp10 vdd vss decoder_nor2
XR11 lo3_n hi2_n wlp11 vdd vss decoder_nor2
XR12 lo0_n hi3_n wlp12 vdd vss decoder_nor2
XR13 lo1_n hi3_n wlp13 vdd vss decoder_nor2
XR14 lo2_n hi3_n wlp14 vdd vss decoder_nor2
XR15 lo3_n hi3_n wlp15 vdd vss decoder_nor2

.ends row_decoder
