* settle_stored_no_step.sp : stand-in without a threshold step
* ==============================================================================

* Only the hit moves o2p - o2n in the first cycle, so the empty cycle starts
* at its settled state.

.param vdd        = 1.2
.param cin        = 100f
.param input_tau  = 25n
.param drift      = 0
.param sensor_on  = 1

.param gain2      = 2.5
.param thr_v      = 0
.param dist_hit   = -150m
.param tau_hit    = 100n
.param dist_empty = 4m
.param tau_empty  = 200n

.include settle_fixture.spice
.include settle_stored_core.spice

* probe slope that cin_prelude.spice leaves in the real bench
.control
set probe_slope_value = 1e15
.endc

.include ../../bench/settle_measure.spice
.end
