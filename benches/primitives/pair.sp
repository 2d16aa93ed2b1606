* ==============================================================================
* pair.sp                    Systematic offset of bp_diffpair_p
* ==============================================================================

* The offset is the source in series with INP that stands for the pair's
* imbalance: the input difference that balances the drain currents, negated.

.param vdd   = 1.8
.param itail = 8u
.param vcm   = 0.3
.param vload = 0.2

* ------------------------------------------------------------------------------
* Supply, tail and inputs
* ------------------------------------------------------------------------------

Vdd   vdd  0    {vdd}
Itail vdd  s    {itail}
Vinn  inn  0    {vcm}
Vid   inp  inn  0

* ------------------------------------------------------------------------------
* Pair on matched ideal loads
* ------------------------------------------------------------------------------

xdut  inp  inn  dp  dn  s  bp_diffpair_p
Vdp   dp   0    {vload}
Vdn   dn   0    {vload}

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------

.dc   Vid  -20m 20m 100u
.meas dc vbalance when i(Vdp)=i(Vdn)
.meas dc vos_uv   param='-vbalance * 1e6'

.end
