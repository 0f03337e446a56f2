* threshold_leaky_input.sp : linear stand-in with 0.5 pA leaking off the input
* ==============================================================================

.param vdd          = 1.2
.param cin_total    = 60f
.param cin_vthr     = 0
.param pre_gain     = 10
.param input_offset = 0.8m
.param latch_trip   = 0.3m
.param latch_cubic  = 0
.param sensor_on    = 1
.param strobe_on    = 1

.include standin_fixture.spice

* leak from the oos2 release on
ileak    in 0 pwl(0 0 1u 0 1.01u 0.5p)

.include ../../bench/cin_prelude.spice

.control
set search_param = qsig
.endc

.include ../../bench/threshold_secant.spice

.control
let threshold_e = $threshold_value / 1.602177e-19
print threshold_e
.endc
.end
