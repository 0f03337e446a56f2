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

* The latch's offset in place can put the threshold more than 80 e from the
* latch-input crossing, so the bisection window is centred on the secant's own
* result. A secant that is off by more than 80 e then leaves the bisection
* without a turn, which is an error.
.control
if $?threshold_value
  set search_centre_value = "$threshold_value"
end
.endc

.include threshold_search.spice
.include search_difference.spice
.end
