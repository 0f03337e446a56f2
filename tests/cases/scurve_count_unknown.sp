* scurve_count_unknown.sp : a hit line at mid-rail in cycle 2
* ==============================================================================

.param hit_level_2 = 0.6
.include scurve_count_fixture.spice

.control
set pulse_cycles = 4
tran 10n 40u
.endc

.include ../../bench/scurve_count.spice
.end
