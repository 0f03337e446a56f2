* settle_o1n_slower.sp : stand-in whose slowest node is o1n, from its eq recovery
* ==============================================================================

.param vdd       = 1.2
.param cin       = 80f
* The reset pulls the hit off the input within its single tick (10 ns against
* 100 ns), so the input settles before either output.
.param input_tau = 10n
.param drift     = 0
.param sensor_on = 1

.param level1p   = 0.55
.param gain1p    = 0
.param tau1p     = 25n
.param level1n   = 0.60
.param gain1n    = 0
.param tau1n     = 40n
.param eq1_on    = 1

.param level2p   = 0.55
.param gain2p    = 2
.param level2n   = 0.50
.param gain2n    = -2
.param tau2      = 15n
.param eq2_on    = 1
.param cinj      = 1e-21

.include settle_fixture.spice
.include settle_core.spice

* probe slope that cin_prelude.spice leaves in the real bench
.control
set probe_slope_value = 1e15
.endc

.include ../../bench/settle_measure.spice
.end
