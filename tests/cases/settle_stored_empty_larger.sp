* settle_stored_empty_larger.sp : stand-in whose empty cycle stores the larger share
* ==============================================================================

* o2p - o2n falls with the input, so the threshold step leaves the empty cycle
* a rising reset step and the hit a falling one. The empty cycle stores the
* larger share, and the hit cycle, whose disturbance decays more slowly,
* settles later. The probe slope is negative.

.param vdd        = 1.2
.param cin        = 100f
.param input_tau  = 25n
.param drift      = 0
.param sensor_on  = 1

.param gain2      = -2
.param thr_v      = 50m
.param dist_hit   = 11m
.param tau_hit    = 200n
.param dist_empty = 50m
.param tau_empty  = 100n

.include settle_fixture.spice
.include settle_stored_core.spice

* probe slope that cin_prelude.spice leaves in the real bench
.control
set probe_slope_value = -2e15
.endc

.include ../../bench/settle_measure.spice
.end
