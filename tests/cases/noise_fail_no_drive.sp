* noise_fail_no_drive.sp : noise stand-in whose threshold line is held
* ==============================================================================

.temp 70
.param vdd          = 1.2
.param ranchor      = 1e15
.param drift        = 0
.param rnoise       = 100k
.param gain1        = 9
.param split1       = 0.8
.param offset1      = 20m
.param pole1        = 4meg
.param gain2        = 10
.param split2       = 0.25
.param offset2      = -15m
.param pole2        = 6meg
.param cc1          = 200f
.param cp2          = 20f
.param cc2          = 100f
.param cp3          = 8f
.param clatch       = 30f
.param latch_miller = 0
.param cmiller      = 1.2f
.param tail1        = 0.2
.param tail2        = 0.2

.include standin_chain.spice

* A second source holds vthr, so the AC drive never reaches the pair.
vhold    vthr 0 0.449

* charge per volt, in place of the prelude
.control
let cin_ff = 62.5
.endc

.include ../../bench/noise_estimate.spice
.end
