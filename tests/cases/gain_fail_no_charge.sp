* gain_fail_no_charge.sp : gain stand-in whose input is held
* ==============================================================================

.param vdd          = 1.2
.param ranchor      = 1e15
.param drift        = 0
.param rnoise       = 100k
.param gain1        = 12
.param split1       = 0.7
.param offset1      = 20m
.param pole1        = 20meg
.param gain2        = 7
.param split2       = 0.35
.param offset2      = -15m
.param pole2        = 30meg
.param cc1          = 200f
.param cp2          = 30f
.param cc2          = 100f
.param cp3          = 10f
.param clatch       = 40f
.param latch_miller = 0
.param cmiller      = 1e-21
.param tail1        = 0.2
.param tail2        = 0.2

.include standin_chain.spice

* A source holds the input, so the probe charge never reaches the pair.
vhold    in 0 0.45

.include ../../bench/gain_measure.spice
.end
