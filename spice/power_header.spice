* ----------------------------------------------------------------------------
* power_header.spice    PMOS header from vdd to the periphery's vddp
* ----------------------------------------------------------------------------

.subckt power_header gate vddp vdd

* Two devices in series. The stack halves the off current of one device of
* the same on resistance, and the header's off current is most of the
* macro's deep-sleep current on vdd. A single header of 0.30 or 0.50 um
* would leak less, but ngspice stopped with a time step too small while
* vddp ramped through it.
XPA mid  gate vdd vdd sg13_lv_pmos w=300u l=0.13u ng=30   ; 9 ohm each at ss_cold
XPB vddp gate mid vdd sg13_lv_pmos w=300u l=0.13u ng=30   ; about 20 mV drop in a read

.ends power_header
