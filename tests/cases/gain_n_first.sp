* gain_n_first.sp : gain stand-in, stage 1 on n, latch load raises a12
* ==============================================================================

.param vdd          = 1.08
.param ranchor      = 1e15
.param drift        = -2m
.param rnoise       = 100k
.param gain1        = 5
.param split1       = 0.3
.param offset1      = -10m
.param pole1        = 30meg
.param gain2        = 11
.param split2       = 0.8
.param offset2      = 25m
.param pole2        = 20meg
.param cc1          = 150f
.param cp2          = 50f
.param cc2          = 100f
.param cp3          = 30f
.param clatch       = 20f
.param latch_miller = 2
.param cmiller      = 1e-21
.param tail1        = 0.24
.param tail2        = 0.16

.include standin_chain.spice

.include ../../bench/gain_measure.spice
.end
