* noise_low_pole.sp : noise stand-in with a stage-1 pole inside the weight
* ==============================================================================

.temp 0
.param vdd          = 1.2
.param ranchor      = 1e15
.param drift        = 0
.param rnoise       = 2meg
.param gain1        = 9
.param split1       = 0.8
.param offset1      = 20m
.param pole1        = 30k
.param gain2        = 10
.param split2       = 0.25
.param offset2      = -15m
.param pole2        = 5meg
.param cc1          = 200f
.param cp2          = 20f
.param cc2          = 100f
.param cp3          = 8f
.param clatch       = 30f
.param latch_miller = 0
.param cmiller      = 0.8f
.param tail1        = 0.2
.param tail2        = 0.2

.include standin_chain.spice

* charge per volt, in place of the prelude
.control
let cin_ff = 55
.endc

.include ../../bench/noise_estimate.spice
.end
