* residual.sp : latch-input residue of an empty cycle with no threshold step
* ==============================================================================

.param vdd = 1.2
.include pixel_fixture.spice
.include phases.spice
.include cin_prelude.spice

* ------------------------------------------------------------------------------
* Empty cycle
* ------------------------------------------------------------------------------
* With vstep at zero the latch inputs keep only what the storage phases left
* and what the input's leakage adds by the strobe. The residue is given in the
* signal's direction, the sign of the prelude's probe slope.

.control
setplot const
let sense = $probe_slope_value / abs($probe_slope_value)
set sense_value = "$&sense"
alterparam vstep = 0
alterparam qsig  = 0
reset
save xdut.xcore.lp xdut.xcore.ln
tran 10n 9.9u
let latch_in = v(xdut.xcore.lp) - v(xdut.xcore.ln)
meas tran pre_strobe find latch_in at=9.79u
let residual_uv = $sense_value * pre_strobe * 1e6
print residual_uv
.endc
.end
