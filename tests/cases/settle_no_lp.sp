* settle_no_lp.sp : stand-in without the latch input lp
* ==============================================================================

.param vdd       = 1.2
.param cin       = 100f
.param input_tau = 25n
.param drift     = 0
.param sensor_on = 1

.param level1p   = 0.60
.param gain1p    = 0
.param tau1p     = 40n
.param level1n   = 0.55
.param gain1n    = 0
.param tau1n     = 25n
.param eq1_on    = 1

.param level2p   = 0.50
.param gain2p    = 2
.param level2n   = 0.55
.param gain2n    = -2
.param tau2      = 20n
.param eq2_on    = 1
.param cinj      = 1e-21

.include settle_fixture.spice

* The positive latch input is named lpx, so lp does not exist.
.subckt standin_core in vreset vcm vcml eq oos1 oos2 thr vss
xo1p o1p in  vreset eq vss standin_output level={level1p} gain={gain1p} tau={tau1p} eq_on={eq1_on}
xo1n o1n in  vreset eq vss standin_output level={level1n} gain={gain1n} tau={tau1n} eq_on={eq1_on}
cc1p o1p i2p 200f
cc1n o1n i2n 200f
cs2p i2p vss 20f
cs2n i2n vss 20f
s1p  i2p vcm oos1 vss store_switch
s1n  i2n vcm oos1 vss store_switch
cinj oos1 i2p {cinj}
cthr thr  i2p {cthr}
xo2p o2p i2p i2n   eq vss standin_output level={level2p} gain={gain2p} tau={tau2}  eq_on={eq2_on}
xo2n o2n i2p i2n   eq vss standin_output level={level2n} gain={gain2n} tau={tau2}  eq_on={eq2_on}
cc2p o2p lpx 100f
cc2n o2n ln  100f
cs3p lpx vss 10f
cs3n ln  vss 10f
s2p  lpx vcml oos2 vss store_switch
s2n  ln  vcml oos2 vss store_switch
.ends standin_core

* probe slope that cin_prelude.spice leaves in the real bench
.control
set probe_slope_value = 1e15
.endc

.include ../../bench/settle_measure.spice
.end
