* scurve_count_short.sp : a transient that stops before the last strobe
* ==============================================================================

.param hit_level_2 = 0
.include scurve_count_fixture.spice

.control
set pulse_cycles = 4
tran 10n 35u
.endc

.include ../../bench/scurve_count.spice
.end
