* ----------------------------------------------------------------------------
* power_header.spice    PMOS header from vdd to the periphery's vddp
* ----------------------------------------------------------------------------

.subckt power_header gate vddp vdd

* One device, a little longer than minimum. Awake, its gate draws tunnelling
* current in proportion to its area, which a minimum channel keeps smallest
* for a given drop, while asleep its off current falls with a longer
* channel. At 0.15 um both stay within the standby budgets. Channels of
* 0.30 and 0.50 um stopped ngspice while vddp ramped through them.
XP vddp gate vdd vdd sg13_lv_pmos w=200u l=0.15u ng=20   ; 27 mV drop in a read at tt

.ends power_header
