* storage_range.sp : stage branch imbalance at storage against the linear range
* ==============================================================================

.param vdd = 1.2
.include pixel_fixture.spice
.include phases.spice

* ------------------------------------------------------------------------------
* Stage-2 input drive
* ------------------------------------------------------------------------------
* Drives i2p and i2n apart by v(vdiff) about vcm, only in the stage-2 sweep.
* rdrive stays at 1e18 ohm in the storage transient and the stage-1 sweep.

.param rdrive = 1e18
vdiff     vdiff   0 0
edrive_p  drive_p vcm vdiff 0 0.5
edrive_n  drive_n vcm vdiff 0 -0.5
rdrive_p  drive_p xdut.xcore.i2p {rdrive}
rdrive_n  drive_n xdut.xcore.i2n {rdrive}

.include storage_range_measure.spice
.end
