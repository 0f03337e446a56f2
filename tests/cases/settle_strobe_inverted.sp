* settle_strobe_inverted.sp : the latch inputs fall with the signal
* ==============================================================================

.param vdd         = 1.2
.param cin         = 100f
.param input_tau   = 25n
.param drift       = 0
.param sensor_on   = 1
.param memory_gain = 0.004
.param residue_v   = 3m

.include settle_fixture.spice
.include settle_strobe_core.spice

* probe slope that cin_prelude.spice leaves in the real bench
.control
set probe_slope_value = -2e15
.endc

.include ../../bench/settle_measure.spice
.end
