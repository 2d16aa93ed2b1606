* ==============================================================================
* mirror.sp                  Ratio error of bp_mirror_n, drains held equal
* ==============================================================================

.param vdd   = 1.8
.param iref  = 10u
.param ratio = 2

* ------------------------------------------------------------------------------
* Supply and reference current
* ------------------------------------------------------------------------------

Vdd   vdd  0    {vdd}
Iref  vdd  in   {iref}

* ------------------------------------------------------------------------------
* Mirror, output held at the diode's voltage
* ------------------------------------------------------------------------------

xdut  in   out  0  bp_mirror_n
Ehold hold 0    in   0   1
Vout  hold out  0

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------

.dc   Iref  {0.9 * iref} {1.1 * iref} {0.05 * iref}
.meas dc iout      find i(Vout) at={iref}
.meas dc error_pct param='(iout / (ratio * iref) - 1) * 100'

.end
