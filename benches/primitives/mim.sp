* ==============================================================================
* mim.sp                     Ratio error between the capacitors of bp_mimarray
* ==============================================================================

* The shared bottom plate is ramped while both top plates are held at ground,
* so that each carries the steady current C dV/dt. The ratio error is
* |I(A)| / |I(B)| - 1 in percent: positive when A is the larger. A ramp gives
* real currents, which .meas reads without the complex vector forms.

.param vdd  = 1.8
.param ramp = 1u

* ------------------------------------------------------------------------------
* Bottom plate ramp, top plates held at ground
* ------------------------------------------------------------------------------

Vbot  bot  0    pwl(0 0 {ramp} {vdd})
Va    a    0    0
Vb    b    0    0
xdut  a    b    bot  0  bp_mimarray

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------

.tran {ramp / 100} {ramp}
.meas tran ia              avg i(Va) from={ramp / 4} to={3 * ramp / 4}
.meas tran ib              avg i(Vb) from={ramp / 4} to={3 * ramp / 4}
.meas tran ratio_error_pct param='(abs(ia) / abs(ib) - 1) * 100'

.end
