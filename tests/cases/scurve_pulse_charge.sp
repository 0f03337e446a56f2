* scurve_pulse_charge.sp : charge of each generated pulse on an ideal capacitor
* ==============================================================================

.param qe        = 1.602177e-19
.param qstep_e   = 500
.param sigma_e   = 40
.param pulses_on = 1
.include scurve_pulses_case.spice

cin in 0 1n

.control

* pulses on
tran 10n 40u
let per_electron = 1n / 1.602177e-19
meas tran before_0 find v(in) at=1u
meas tran after_0  find v(in) at=9u
meas tran before_1 find v(in) at=11u
meas tran after_1  find v(in) at=19u
meas tran before_2 find v(in) at=21u
meas tran after_2  find v(in) at=29u
meas tran before_3 find v(in) at=31u
meas tran after_3  find v(in) at=39u
let pulse_0 = (after_0 - before_0) * per_electron
let pulse_1 = (after_1 - before_1) * per_electron
let pulse_2 = (after_2 - before_2) * per_electron
let pulse_3 = (after_3 - before_3) * per_electron
print pulse_0 pulse_1 pulse_2 pulse_3

* pulses off
alterparam pulses_on = 0
reset
tran 10n 40u
meas tran off_total find v(in) at=39u
let off_e = off_total * 1n / 1.602177e-19
print off_e
.endc
.end
