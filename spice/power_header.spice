* ----------------------------------------------------------------------------
* power_header.spice    PMOS header from vdd to the periphery's vddp
* ----------------------------------------------------------------------------

.subckt power_header gate vddp vdd

* A 0.50 um channel gives a third of the off current of a minimum channel
* at the same on resistance, and the header's off current is most of the
* macro's deep-sleep current on vdd. Note that ngspice stops with a time
* step too small while vddp ramps or falls through a wide header of 0.30 um.
XP vddp gate vdd vdd sg13_lv_pmos w=600u l=0.50u ng=60   ; 14 ohm at ss_cold, about 16 mV drop in a read

.ends power_header
