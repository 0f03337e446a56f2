* settle_drift.sp : stand-in of settle_memory.sp with an input drift of 1 mV/us
* ==============================================================================

.param vdd       = 1.2
.param cin       = 100f
.param input_tau = 25n
.param drift     = 1000
.param sensor_on = 1

.param level1p   = 0.50
.param gain1p    = 4
.param tau1p     = 12n
.param level1n   = 0.55
.param gain1n    = -0.5
.param tau1n     = 30n
.param eq1_on    = 1

.param level2p   = 0.50
.param gain2p    = 2
.param level2n   = 0.55
.param gain2n    = -2
.param tau2      = 20n
.param eq2_on    = 1
.param cinj      = 1e-21

.include settle_fixture.spice

* The same releases as settle_memory.sp, which this case is compared with.
.param tick_rst = 200n
.include settle_core.spice

* probe slope that cin_prelude.spice leaves in the real bench
.control
set probe_slope_value = 1e15
.endc

.include ../../bench/settle_measure.spice
.end
