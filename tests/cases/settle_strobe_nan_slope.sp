* settle_strobe_nan_slope.sp : stand-in whose probe slope did not come out as a number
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

* probe slope of a prelude whose measures failed
.control
set probe_slope_value = "nan"
.endc

.include ../../bench/settle_measure.spice
.end
