* ----------------------------------------------------------------------------
* wordline_clamp.spice    NMOS holding one wordline at vss in sleep
* ----------------------------------------------------------------------------

.subckt wordline_clamp wl clamp vss

XN wl clamp vss vss sg13_lv_nmos w=2.00u l=0.13u   ; sinks the driver's pull-up while vddp ramps

.ends wordline_clamp
