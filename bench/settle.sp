* settle.sp : reset and offset storage after a full-scale hit
* ==============================================================================

.param vdd = 1.2
.include pixel_fixture.spice
.include settle_phases.spice
.include cin_prelude.spice
.include settle_measure.spice
.end
