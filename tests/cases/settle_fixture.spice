* ==============================================================================
* settle_fixture.spice : behavioural pixel for the settle measure tests
* ==============================================================================
* Ideal parts stand in for the pixel, so every node time has a closed form or
* a short numerical one. The input is reset through a conductance that follows
* rst with the time constant input_tau and leaks at drift (V/s). Each stage
* output is an ideal buffer of an RC that follows its target, which eq pulls
* to ground. The storage capacitors have the pixel's values, the switches are
* ideal, and cinj couples the oos1 line into i2p alone. The threshold line thr
* couples into i2p through cthr, so its step after the oos2 release leaves
* o2p - o2n off its reset state until the next cycle starts. The deck sets
* vdd, cin, input_tau, drift and sensor_on, and includes a standin_core,
* normally the one of settle_core.spice with its stage values. Behavioural
* sources are for tests only.

.options method=gear reltol=1e-4

.include ../../bench/settle_phases.spice

.param qsig   = 0
.param tsig   = 3u
.param rout   = 1k
.param cthr   = 4.7f

.model store_switch sw vt=0.6 vh=0.05 ron=100 roff=1e15

* ------------------------------------------------------------------------------
* Stand-in stage output
* ------------------------------------------------------------------------------
* The target is level + gain * (v(inp) - v(inn)), held between the rails, and
* eq_on = 1 pulls it to ground while eq is high.

.subckt standin_output out inp inn eq vss level=0.6 gain=0 tau=10n eq_on=1
Btarget target vss V = (1 - {eq_on} * v(eq) / {vdd})
+                      * max(0, min({vdd}, {level} + {gain} * (v(inp) - v(inn))))
rtarget target inner {rout}
cinner  inner  vss   {tau / rout}
ebuffer out    vss   inner vss 1
.ends standin_output

* ------------------------------------------------------------------------------
* Stand-in pixel
* ------------------------------------------------------------------------------
* Between resets the input is held through 1 Pohm only, a time constant of
* 100 s, so the hit charge stays on it.

.subckt standin_pixel in vreset vcm vcml rst eq oos1 oos2 thr hit vss
breset  in    vreset I = v(rst) / {vdd} * (v(in) - v(vreset)) * {cin / input_tau}
cin     in    vss    {cin}
rhold   in    vreset 1e15
ileak   vss   in     {drift * cin}
bhit    hit   vss    V = {vdd} * (0.5 + 0.5 * tanh((abs(v(in) - v(vreset)) - 50m) / 5m))
vvbp    vbp   vss    0.75
xcore   in vreset vcm vcml eq oos1 oos2 thr vss standin_core
.ends standin_pixel

* ------------------------------------------------------------------------------
* Supplies, references and sensor
* ------------------------------------------------------------------------------

vsupply  vdd      0 {vdd}
vreset_s vreset   0 0.45
vcm_s    vcm      0 0.45
vcml_s   vcml     0 0.6
vibias   ibias    0 0.4

isensor  0 in pulse(0 {sensor_on * qsig / 2u} {tsig} 10n 10n {2u - 10n} 1)

xdut     in vreset vcm vcml rst eq oos1 oos2 thr hit 0 standin_pixel
