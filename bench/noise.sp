* noise.sp : input-referred noise estimate with OOS double sampling
* ==============================================================================

.param vdd = 1.2
.include pixel_fixture.spice
.include phases.spice
.include cin_prelude.spice

* ------------------------------------------------------------------------------
* Storage node anchors
* ------------------------------------------------------------------------------
* The input and the storage nodes hold charge, so with every switch open their
* DC level would be set by gate and junction leakage alone. For .noise they are
* tied to their storage levels through noiseless 1 Gohm anchors, which only cut
* the response below a few kHz, where the double-sampling weight is under 0.03.
* A noisy anchor would add 4kT/R of current, as much as a 60 pA leak. The
* anchors stay at 1e18 ohm in every transient.

.param ranchor = 1e18
ranc_in  in             vreset {ranchor} noisy=0
ranc_i2p xdut.xcore.i2p vcm    {ranchor} noisy=0
ranc_i2n xdut.xcore.i2n vcm    {ranchor} noisy=0
ranc_lp  xdut.xcore.lp  vcml   {ranchor} noisy=0
ranc_ln  xdut.xcore.ln  vcml   {ranchor} noisy=0

* input and storage node probes, driven only in their own AC runs
iprobe1 0 in             dc 0 ac 0
iprobe2 0 xdut.xcore.i2p dc 0 ac 0
iprobe3 0 xdut.xcore.lp  dc 0 ac 0

.include noise_estimate.spice

.end
