acacia_latch cell_leakage: one cell in each state at V_RET, wordline low
* ----------------------------------------------------------------------------
* cell_leakage.sp    bitcell leakage in deep sleep, bitlines low or high
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies
* ============================================================================

* V_RET of acacia/retention.py; each pair of cells has its own meters
.param vcell=1.06
Vvss   vss    0 0
Vwl    wl     0 0
Vlow   vdda_l 0 {vcell}
Vhigh  vdda_h 0 {vcell}

* ============================================================================
* Bitlines at 0 V, where a long hold leaves them, one source for all four
* ============================================================================

Vbl_l  bl_l 0 0
Xlow0 bl_l bl_l wl vdda_l vss bitcell
Xlow1 bl_l bl_l wl vdda_l vss bitcell

* ============================================================================
* Bitlines held at vdda, as a keeper would hold them
* ============================================================================

Vbl_h  bl_h 0 {vcell}
Xhigh0 bl_h bl_h wl vdda_h vss bitcell
Xhigh1 bl_h bl_h wl vdda_h vss bitcell

* cell 0 of each pair at q = 0, cell 1 at q = 1
.ic v(xlow0.q)=0 v(xlow0.qb)={vcell} v(xlow1.q)={vcell} v(xlow1.qb)=0
.ic v(xhigh0.q)=0 v(xhigh0.qb)={vcell} v(xhigh1.q)={vcell} v(xhigh1.qb)=0

* ============================================================================
* Analysis
* ============================================================================

.tran 0.1n 20n uic

* Current drawn from the supplies. The bitline source at 0 V only returns
* to vss what the access devices leak into it, as the floating bitlines'
* pull-downs would, so the low case counts vdda alone.
.meas tran i_low_cell  avg i(Vlow)  from=10n to=20n
.meas tran i_low_bl    avg i(Vbl_l) from=10n to=20n
.meas tran i_high_cell avg i(Vhigh) from=10n to=20n
.meas tran i_high_bl   avg i(Vbl_h) from=10n to=20n
.meas tran pair_low_na     param='-1e9 * i_low_cell'
.meas tran bitline_low_na  param='1e9 * i_low_bl'
.meas tran pair_high_na    param='-1e9 * (i_high_cell + i_high_bl)'
.meas tran bitline_high_na param='-1e9 * i_high_bl'
.meas tran array_low_na    param='128 * pair_low_na'
.meas tran array_high_na   param='128 * pair_high_na'

* every cell still in its state at the end
.meas tran q_l0 find v(xlow0.q)  at=20n
.meas tran q_l1 find v(xlow1.q)  at=20n
.meas tran q_h0 find v(xhigh0.q) at=20n
.meas tran q_h1 find v(xhigh1.q) at=20n
.meas tran cells_lost param='(q_l0 < vcell / 2 ? 0 : 1) + (q_l1 > vcell / 2 ? 0 : 1) + (q_h0 < vcell / 2 ? 0 : 1) + (q_h1 > vcell / 2 ? 0 : 1)'

.end
