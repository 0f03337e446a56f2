* ==============================================================================
* settle_tau_core.spice : stand-in stages of the settle_tau tests
* ==============================================================================
* Stage 1 follows the input through an RC of tau_stage1 with a gain of 8.
* Each stage-2 output is an RC of tau_stage2 to its level, and each latch
* input is held at vcml through r_switch while oos2 is high. Behavioural
* sources are for tests only.

.subckt standin_tau_core in vreset vcml oos2 vss
vlevel1  level1 vss    0.6
ein      drive1 vss    in     vreset  1
rstage1  drive1 follow 1k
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
