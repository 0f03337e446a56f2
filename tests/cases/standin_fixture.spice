* ==============================================================================
* standin_fixture.spice : behavioural pixel for the bench measure tests
* ==============================================================================
* Takes the place of pixel_fixture.spice with ideal parts, so the threshold
* charge has a closed form:
*   500 e + (input_offset + latch_trip / pre_gain) * cin_total / qe
* A test-mode search reads it in qtest divided by 1.1 (see ct_actual).
* The deck sets vdd, cin_total, cin_vthr, pre_gain, input_offset, latch_trip,
* latch_cubic, sensor_on and strobe_on. Of cin_total, cin_vthr couples the input
* to vthr, which the prelude must take out of its charge per volt.
* Behavioural sources are for tests only.

.options method=gear reltol=1e-4

.include ../../bench/phases.spice

.param qe        = 1.602177e-19
.param vstep     = 1m
.param qsig      = 0
.param tsig      = 3u
.param qtest     = 0
.param ct_design = 2.168f
.param dv        = {qtest / ct_design}

* The stand-in's Ct is 10 % above the design value, as at a cap corner, to tell
* a test-mode search from one that still steps qsig.
.param ct_actual = {1.1 * ct_design}

* ------------------------------------------------------------------------------
* Stand-in latch
* ------------------------------------------------------------------------------
* Both nodes fall together with the clock, and their difference then grows as
* weight * exp((t - tstrobe) / 1 ns), as a regenerating latch's does. It
* saturates near 10 V, far above the 0.1 V and 0.4 V levels that the readout
* times, so the readout sees a clean exponential and is exactly linear in the
* weight. The growth starts as the clock passes half of vdd, at the same
* instant as the common mode passes 55 %. A 10 fs RC of 10 pF on the split node makes
* ngspice take time steps fine enough to follow it.

.subckt standin_latch inp inn clk dn dp vdd vss
Bdrop   drop   vss V = 0.9 * {strobe_on} * max(0, min(v(vdd), v(clk)))
Bover   over   vss V = v(inp) - v(inn) - {latch_trip}
Bweight weight vss V = v(over) + {latch_cubic} * v(over) * v(over) * v(over)
Bgrow   grow   vss V = {strobe_on} * (v(clk) > 0.5 * v(vdd)) * exp(min(40, max(0, time - {tstrobe} - 1n) / 1n))
Bsplit  drive  vss V = 10 * tanh(v(weight) * v(grow))
Rsplit  drive  split 1m
Csplit  split  vss   10p
Bdn     dn     vss V = v(vdd) - v(drop) - 0.5 * v(split)
Bdp     dp     vss V = v(vdd) - v(drop) + 0.5 * v(split)
.ends standin_latch

* ------------------------------------------------------------------------------
* Stand-in core and pixel
* ------------------------------------------------------------------------------

.subckt standin_core in vthr clk vdd vss
Blp     lp    vss V = 0.6 + 0.5 * {pre_gain} * (v(in) - v(vthr) - {input_offset})
Bln     ln    vss V = 0.6 - 0.5 * {pre_gain} * (v(in) - v(vthr) - {input_offset})
xlatch  lp ln clk dn dp vdd vss standin_latch
.ends standin_core

* The input is held at vreset through 1 Pohm, a time constant of a minute.
.subckt standin_pixel in vreset vthr vtest strobe vdd vss
cpix    in      vss     {cin_total - 50f - ct_actual - cin_vthr}
ctest   vtest   in      {ct_actual}
cthr    vthr    in      {cin_vthr}
rhold   in      vreset  1e15
xcore   in vthr strobe vdd vss standin_core
.ends standin_pixel

* ------------------------------------------------------------------------------
* Supplies, references and sensor
* ------------------------------------------------------------------------------

vsupply  vdd      0 {vdd}
vreset_s vreset   0 0.45
vref_s   vref     0 0.45
vtlo_s   vtest_lo 0 0.2

ethr     vthr  vref     thr 0 {vstep / vdd}
etest    vtest vtest_lo inj 0 {dv / vdd}

cdet     in 0 50f
isensor  0 in pulse(0 {sensor_on * qsig / 2u} {tsig} 10n 10n {2u - 10n} 1)

xdut     in vreset vthr vtest strobe vdd 0 standin_pixel

* hit output for the bisection, high when dp ends above dn
bhit     hit 0 V = {vdd} * (0.5 + 0.5 * tanh((v(xdut.xcore.dp) - v(xdut.xcore.dn)) / 10m))
