* settle_tau_no_o1n.sp : stand-in without the stage-1 output o1n
* ==============================================================================

.param vdd        = 1.2
.param tau_stage1 = 80n
.param tau_stage2 = 40n
.param tau_ibias  = 120n
.param tau_vbp    = 60n
.param r_switch   = 150k

.include settle_tau_fixture.spice

* The negative stage-1 output is named o1nx, so o1n does not exist.
.subckt standin_tau_core in vreset vcml oos2 vss
vlevel1  level1 vss    0.6
ein      drive1 vss    in     vreset  1
rstage1  drive1 follow 1k
cstage1  follow vss    {tau_stage1 / 1k}
eo1p     o1p    level1 follow vss     4
eo1n     o1nx   level1 follow vss     -4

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
