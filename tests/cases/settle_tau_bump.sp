* settle_tau_bump.sp : stand-in whose vbp is kicked again halfway down its decay
* ==============================================================================

.param vdd        = 1.2
.param tau_stage1 = 80n
.param tau_stage2 = 40n
.param tau_ibias  = 120n
.param tau_vbp    = 60n
.param r_switch   = 150k

.include settle_tau_fixture.spice
.include settle_tau_core.spice

* The hit moves vbp down by about 0.53 mV. A tenth of that is taken off it
* again 120 ns later, when the decay is near 14 % of its peak, and only in the
* disturbed run.
.param q_bump = 0.053f
ibump xdut.vbp 0 pulse(0 {kick * q_bump / 2n} {hit_time + 120n} 0.5n 0.5n 1.5n)

.include ../../bench/settle_tau_measure.spice
.end
