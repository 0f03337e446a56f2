* ==============================================================================
* settle_tau_fixture.spice : behavioural pixel for the settle_tau tests
* ==============================================================================
* Every line that the bench fits is a first-order RC with a set time constant,
* so each figure has a closed form. The deck sets vdd, tau_stage1, tau_stage2,
* tau_ibias, tau_vbp and r_switch, and includes a standin_tau_core, normally
* the one of settle_tau_core.spice. Behavioural sources are for tests only.

.options method=gear reltol=1e-4

.param c_input = 60f
.param c_line  = 1p
.param c_kick  = 2f
.param c_stage = 200f

.model reset_switch sw vt=0.6 vh=0.05 ron=1k roff=1e15
.model store_switch sw vt=0.6 vh=0.05 ron={r_switch} roff=1e15

* ------------------------------------------------------------------------------
* Stand-in pixel
* ------------------------------------------------------------------------------
* The lines are kicked from a buffered copy of the input, so the input stays a
* plain capacitor and the buffer loads neither line. vbp is kicked the other
* way.

.subckt standin_tau_pixel in ibias vreset vcml rst oos2 vss
ebuffer  copy   vss    in     vss     1
einvert  mirror vss    in     vss     -1
vbp_s    bp_s   vss    0.75
rbp      bp_s   vbp    {tau_vbp / (c_line + c_kick)}
cbp      vbp    vss    {c_line}
ckbp     mirror vbp    {c_kick}
xcore    in vreset vcml oos2 vss standin_tau_core
.ends standin_tau_pixel

* ------------------------------------------------------------------------------
* Supplies, references and input
* ------------------------------------------------------------------------------

vreset_s vreset   0 0.45
vcml_s   vcml_s   0 0.6
rcml     vcml_s   vcml 1k
vibias_s ibias_s  0 0.4

cdet     in       0      {c_input}
sreset   in       vreset rst 0 reset_switch

ebias    bias_copy 0     in  0   1
ribias   ibias_s  ibias  {tau_ibias / (c_line + c_kick)}
cibias   ibias    0      {c_line}
ckibias  bias_copy ibias {c_kick}

xdut     in ibias vreset vcml rst oos2 0 standin_tau_pixel
