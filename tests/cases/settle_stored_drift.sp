* settle_stored_drift.sp : stand-in of settle_stored_hit_larger.sp with an input drift
* ==============================================================================

* The input drifts by 1 mV/us, so o2p - o2n ramps by 2.5 mV/us from each oos1
* storage, and the first cycle adds 9 us of ramp to each reset step.

.param vdd        = 1.2
.param cin        = 100f
.param input_tau  = 25n
.param drift      = 1000
.param sensor_on  = 1

.param gain2      = 2.5
.param thr_v      = 40m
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
