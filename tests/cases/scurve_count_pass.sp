* scurve_count_pass.sp : four cycles with two hits
* ==============================================================================

.param hit_level_2 = 0
.include scurve_count_fixture.spice

.control
set pulse_cycles = 4
tran 10n 40u
.endc

.include ../../bench/scurve_count.spice
.end
