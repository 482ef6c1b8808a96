* ----------------------------------------------------------------------------
* column_wires.spice    estimated wire loads of one column
* ----------------------------------------------------------------------------

* Metal2 bitlines and Metal1 wordline strips at about 0.2 fF/um, until the
* column is drawn and extracted.

.subckt column_wires wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl blb vss

* bitline pair, 74 um each
CBL  bl  vss 15f
CBLB blb vss 15f

* wordline share, 4.6 um each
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
