* ----------------------------------------------------------------------------
* power_header.spice    PMOS header from vdd to the periphery's vddp
* ----------------------------------------------------------------------------

.subckt power_header gate vddp vdd

* A 0.30 um channel gives a third of the off current of a minimum channel
* at the same on resistance, and the header's off current is most of the
* macro's deep-sleep current on vdd.
XP vddp gate vdd vdd sg13_lv_pmos w=400u l=0.30u ng=40   ; 14 ohm at ss_cold, 15 mV drop in a read

.ends power_header
