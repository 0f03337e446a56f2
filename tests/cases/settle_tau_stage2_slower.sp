* settle_tau_stage2_slower.sp : stand-in whose stage 2 and vbp are the slower
* ==============================================================================

.param vdd        = 1.2
.param tau_stage1 = 40n
.param tau_stage2 = 80n
.param tau_ibias  = 60n
.param tau_vbp    = 120n
.param r_switch   = 60k

.include settle_tau_fixture.spice
.include settle_tau_core.spice

.include ../../bench/settle_tau_measure.spice
.end
