* noise_n_first.sp : noise stand-in, stage 1 swings on n, stage 2 on p
* ==============================================================================

.temp 27
.param vdd          = 1.2
.param ranchor      = 1e15
.param drift        = 0
.param rnoise       = 150k
.param gain1        = 12
.param split1       = 0.25
.param offset1      = -10m
.param pole1        = 7meg
.param gain2        = 6
.param split2       = 0.8
.param offset2      = 25m
.param pole2        = 3meg
.param cc1          = 150f
.param cp2          = 40f
.param cc2          = 180f
.param cp3          = 60f
.param clatch       = 30f
.param latch_miller = 0
.param cmiller      = 0.05f
.param tail1        = 0.2
.param tail2        = 0.2

.include standin_chain.spice

* charge per volt, in place of the prelude
.control
let cin_ff = 75
.endc

.include ../../bench/noise_estimate.spice
.end
