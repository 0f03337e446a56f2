* search_far_uncentred.sp : bisection stand-in, window on the crossing, 150 e below the threshold
* ==============================================================================

.param vdd          = 1.2
.param cin_total    = 60f
.param cin_vthr     = 0
.param pre_gain     = 10
.param input_offset = 0.8m
.param latch_trip   = 4m
.param latch_cubic  = 0
.param sensor_on    = 1
.param strobe_on    = 1

.include standin_fixture.spice
.include ../../bench/cin_prelude.spice

.control
set search_param = qsig
.endc

.include ../../bench/threshold_secant.spice
.include ../../bench/threshold_search.spice
.include ../../bench/search_difference.spice
.end
