* late_hit.sp : threshold charge against the arrival time of the pulse
* ==============================================================================

.param vdd = 1.2
.include pixel_fixture.spice
.include phases.spice
.include cin_prelude.spice

* ------------------------------------------------------------------------------
* Pulse start
* ------------------------------------------------------------------------------
* The 2 us pulse starts at 3 us in every other bench. Here it starts later, up
* to ending 100 ns before the strobe at 9.8 us, and the secant finds the
* threshold charge at each start.

.control
set search_param = qsig
alterparam tsig = 3e-6
.endc
.include threshold_secant.spice
.control
let late_3us_e = $threshold_value / 1.602177e-19
print late_3us_e
.endc

.control
set search_param = qsig
alterparam tsig = 6e-6
.endc
.include threshold_secant.spice
.control
let late_6us_e = $threshold_value / 1.602177e-19
print late_6us_e
.endc

.control
set search_param = qsig
alterparam tsig = 7.3e-6
.endc
.include threshold_secant.spice
.control
let late_7p3us_e = $threshold_value / 1.602177e-19
print late_7p3us_e
.endc

.control
set search_param = qsig
alterparam tsig = 7.6e-6
.endc
.include threshold_secant.spice
.control
let late_7p6us_e = $threshold_value / 1.602177e-19
print late_7p6us_e
.endc

.control
set search_param = qsig
alterparam tsig = 7.7e-6
.endc
.include threshold_secant.spice
.control
let late_7p7us_e = $threshold_value / 1.602177e-19
print late_7p7us_e
.endc

.end
