* spread_search.sp : threshold of one sample by an 8-step bisection
* ==============================================================================
* Slow reference for the secant of spread.sp.

.param vdd = 1.2
.include pixel_fixture.spice
.include phases.spice
.include cin_prelude.spice

.control
set search_param = qsig
.endc

.include threshold_search.spice
.end
