* ==============================================================================
* settle_core.spice : stand-in pre-amplifier chain of the settle tests
* ==============================================================================
* The deck sets level, gain and tau of each stage output, eq1_on, eq2_on and
* cinj. Behavioural sources are for tests only.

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
cc2p o2p lp  100f
cc2n o2n ln  100f
cs3p lp  vss 10f
cs3n ln  vss 10f
s2p  lp  vcml oos2 vss store_switch
s2n  ln  vcml oos2 vss store_switch
.ends standin_core
