* settle_tau.sp : stage and bias-line time constants in the reset configuration
* ==============================================================================

.param vdd = 1.2
.include pixel_fixture.spice
.include settle_tau_measure.spice
.end
