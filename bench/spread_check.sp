* spread_check.sp : secant threshold against an 8-step bisection, one sample
* ==============================================================================

.param vdd = 1.2
.include pixel_fixture.spice
.include phases.spice
.include cin_prelude.spice

.control
set search_param = qsig
.endc

.include threshold_secant.spice
.include threshold_search.spice
.include search_difference.spice
.end
