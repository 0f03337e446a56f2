* settle_strobe_no_slope.sp : stand-in run without the prelude's probe slope
* ==============================================================================

.param vdd         = 1.2
.param cin         = 100f
.param input_tau   = 25n
.param drift       = 0
.param sensor_on   = 1
.param memory_gain = 0.005
.param residue_v   = -2m

.include settle_fixture.spice
.include settle_strobe_core.spice

.include ../../bench/settle_measure.spice
.end
