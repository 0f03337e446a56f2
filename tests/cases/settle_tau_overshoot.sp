* settle_tau_overshoot.sp : stand-in whose stage 1 overshoots by about 10 %
* ==============================================================================

.param vdd        = 1.2
.param tau_stage1 = 80n
.param tau_stage2 = 40n
.param tau_ibias  = 120n
.param tau_vbp    = 60n
.param r_switch   = 150k

.include settle_tau_fixture.spice

* Stage 1 follows the input through a series RLC with a damping of 0.6, which
* overshoots by 9.5 % and has died out by the end of its hold.
.param l_stage1 = 55.6u

.subckt standin_tau_core in vreset vcml oos2 vss
vlevel1  level1 vss    0.6
ein      drive1 vss    in     vreset  1
rstage1  drive1 middle 1k
lstage1  middle follow {l_stage1}
cstage1  follow vss    {tau_stage1 / 1k}
eo1p     o1p    level1 follow vss     4
eo1n     o1n    level1 follow vss     -4

vlevel2  level2 vss    0.5
ro2p     level2 o2p    {tau_stage2 / c_stage}
co2p     o2p    vss    {c_stage}
ro2n     level2 o2n    {tau_stage2 / c_stage}
co2n     o2n    vss    {c_stage}

slp      lp     vcml   oos2   vss     store_switch
clp      lp     vss    20f
sln      ln     vcml   oos2   vss     store_switch
cln      ln     vss    20f
.ends standin_tau_core

.include ../../bench/settle_tau_measure.spice
.end
