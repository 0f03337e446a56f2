* scurve.sp : hit fraction over repeated cycles at one charge step
* ==============================================================================
* The transistors are silent in a transient, so the noise enters as charge.
* Each cycle's pulse carries qstep_e plus a seeded Gaussian of width sigma_e,
* which is the noise estimate of the noise bench, so the width of the curve is
* the estimate's and only its 50 % point and the decisions come from the
* transistors. The pulse file is made by scripts/scurve_pwl.py before the run.

.param vdd       = 1.2
.param qstep_e   = 525
.param sigma_e   = 43.5
.param pulses_on = 0
.include pixel_fixture.spice
.include phases.spice
.include ../build/scurve/pulses.spice
.include cin_prelude.spice

* step readout
vstep_level step_level 0 dc {qstep_e}

.control

* pulse train
* The train is held off while the prelude sets the threshold, and switched on
* for one run of all its cycles.
alterparam pulses_on = 1
reset
save hit vdd step_level
let stop_time = $pulse_cycles * 10u
tran 10n $&stop_time
.endc

.include scurve_count.spice
.end
