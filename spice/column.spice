* ----------------------------------------------------------------------------
* column.spice    one bit column of 16 cells with periphery
* ----------------------------------------------------------------------------

.include bitcell.spice
.include precharge.spice
.include write_driver.spice
.include sense_amp.spice

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we sae din dout bl blb vdda vddp vss

* cells on vdda, row 0 farthest from the sense amplifier
XC0  bl blb wl0  vdda vss bitcell
XC1  bl blb wl1  vdda vss bitcell
XC2  bl blb wl2  vdda vss bitcell
XC3  bl blb wl3  vdda vss bitcell
XC4  bl blb wl4  vdda vss bitcell
XC5  bl blb wl5  vdda vss bitcell
XC6  bl blb wl6  vdda vss bitcell
XC7  bl blb wl7  vdda vss bitcell
XC8  bl blb wl8  vdda vss bitcell
XC9  bl blb wl9  vdda vss bitcell
XC10 bl blb wl10 vdda vss bitcell
XC11 bl blb wl11 vdda vss bitcell
XC12 bl blb wl12 vdda vss bitcell
XC13 bl blb wl13 vdda vss bitcell
XC14 bl blb wl14 vdda vss bitcell
XC15 bl blb wl15 vdda vss bitcell

* periphery on vddp
XPRE bl blb pre_n vddp precharge
XWD  bl blb din we vddp vss write_driver
XSA  bl blb sae dout vddp vss sense_amp

.ends column
