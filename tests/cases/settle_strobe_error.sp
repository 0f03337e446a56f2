* settle_strobe_error.sp : lp and ln move apart with the hit and the short phases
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

* probe slope that cin_prelude.spice leaves in the real bench
.control
set probe_slope_value = 1e15
.endc

.include ../../bench/settle_measure.spice
.end
