* ----------------------------------------------------------------------------
* precharge.spice    bitline precharge and equaliser
* ----------------------------------------------------------------------------

.subckt precharge bl blb pre_n vdd

XPBL  bl  pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u   ; 30 fF back to vdd well inside tPRE
XPBLB blb pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPEQ  bl  pre_n blb vdd sg13_lv_pmos w=0.30u l=0.13u   ; evens out a residual split

.ends precharge
