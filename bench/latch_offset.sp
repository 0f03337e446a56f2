* latch_offset.sp : latch offset in place, through Cc2 from a loaded stage 2
* ==============================================================================

.param vdd = 1.2
.include pixel_fixture.spice
.include phases.spice
.include cin_prelude.spice

.control
set search_param = qsig
.endc

.include threshold_secant.spice
.include latch_offset_measure.spice
.end
