* settle_tau_stage1_slower.sp : stand-in whose stage 1 and ibias are the slower
* ==============================================================================

.param vdd        = 1.2
.param tau_stage1 = 80n
.param tau_stage2 = 40n
.param tau_ibias  = 120n
.param tau_vbp    = 60n
.param r_switch   = 150k

.include settle_tau_fixture.spice
.include settle_tau_core.spice

.include ../../bench/settle_tau_measure.spice
.end
