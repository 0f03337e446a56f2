* ==============================================================================
* standin_chain.spice : behavioural pre-amplifier chain for noise and gain tests
* ==============================================================================
* Takes the place of pixel_fixture.spice and the deck's own elements for
* noise_estimate.spice and gain_measure.spice. Each stage is an ideal
* differential gain with one pole, split unequally between its p and n outputs
* and coupled to the next through a capacitive divider, so every figure has a
* closed form. The only noise source is rnoise in the threshold line. The deck
* sets vdd, ranchor, drift, rnoise, the stage values gain, split, offset and
* pole, the input Miller load cmiller, the tail levels tail1 and tail2, the
* divider capacitances cc1, cp2, cc2 and cp3, and the latch load clatch and
* latch_miller. Behavioural sources are for tests only.

.options method=gear reltol=1e-4

.include ../../bench/phases.spice

.param qe     = 1.602177e-19
.param two_pi = 6.283185307179586
.param vstep  = 0
.param qprobe = 0
.param tprobe = 100n
.param rpole  = 10

* ------------------------------------------------------------------------------
* Stand-in core
* ------------------------------------------------------------------------------
* The strobe switches clatch onto lp and ln. Its far plate follows latch_miller
* times the stage-2 output, so the latch-on division can be set below or above
* the latch-off one.

.model latch_switch sw vt=0.5 vh=0.05 ron=1 roff=1e15

* The tail nodes sit at the deck's tail1 and tail2.
.subckt standin_core in vthr strobe vcm vcml vss
vtail1 tail1 vss {tail1}
vtail2 tail2 vss {tail2}

* stage 1
Bd1p   d1p   vss V = 0.6 + {offset1 / 2} + {split1 * gain1} * (v(in) - v(vthr))
Bd1n   d1n   vss V = 0.6 - {offset1 / 2} - {(1 - split1) * gain1} * (v(in) - v(vthr))
Rp1p   d1p   o1p {rpole} noisy=0
Rp1n   d1n   o1n {rpole} noisy=0
Cp1p   o1p   vss {1 / (two_pi * rpole * pole1)}
Cp1n   o1n   vss {1 / (two_pi * rpole * pole1)}

* input Miller load
* cmiller joins the input to a node at -9 times the input, so a charge on the
* input sees cdet + 10 cmiller while the threshold line sees cdet alone.
Emill  miller vss in vss -9
Cmill  in    miller {cmiller}

* stage-2 input divider
Cc1p   o1p   i2p  {cc1}
Cc1n   o1n   i2n  {cc1}
Cs2p   i2p   vss  {cp2}
Cs2n   i2n   vss  {cp2}
Ra2p   i2p   vcm  1e13 noisy=0
Ra2n   i2n   vcm  1e13 noisy=0

* stage 2
Bd2p   d2p   vss V = 0.6 + {offset2 / 2} + {split2 * gain2} * (v(i2p) - v(i2n))
Bd2n   d2n   vss V = 0.6 - {offset2 / 2} - {(1 - split2) * gain2} * (v(i2p) - v(i2n))
Rp2p   d2p   o2p {rpole} noisy=0
Rp2n   d2n   o2n {rpole} noisy=0
Cp2p   o2p   vss {1 / (two_pi * rpole * pole2)}
Cp2n   o2n   vss {1 / (two_pi * rpole * pole2)}

* latch input divider
Cc2p   o2p   lp   {cc2}
Cc2n   o2n   ln   {cc2}
Cs3p   lp    vss  {cp3}
Cs3n   ln    vss  {cp3}
Ra3p   lp    vcml 1e13 noisy=0
Ra3n   ln    vcml 1e13 noisy=0

* latch load
Elp    farp  vss  o2p vss {latch_miller}
Eln    farn  vss  o2n vss {latch_miller}
Slp    lp    loadp strobe vss latch_switch
Sln    ln    loadn strobe vss latch_switch
Clp    loadp farp {clatch}
Cln    loadn farn {clatch}
.ends standin_core

.subckt standin_pixel in vthr strobe vcm vcml vss
xcore  in vthr strobe vcm vcml vss standin_core
.ends standin_pixel

* ------------------------------------------------------------------------------
* Supplies, references and input
* ------------------------------------------------------------------------------
* drift moves the input and vthr together, so only a measure that takes their
* difference stays clear of it. vref sits 1 mV below vreset to give the chain a
* standing input.

vsupply  vdd    0 {vdd}
vreset_s vreset 0 0.45
vcm_s    vcm    0 0.45
vcml_s   vcml   0 0.6
vref_s   vref   0 dc 0.449 ac 0
vdrift   drift  0 pwl(0 0 6u {drift})

ethr     vthr_d vref drift 0 1
rnoise   vthr_d vthr {rnoise}

cdet     in     drift 60f
ranc_in  in     vreset {ranchor} noisy=0

* probe source of gain.sp
iprobe   0 in pwl(0 0 2u 0 {2u + 2n} {qprobe*qe/tprobe} {2u + tprobe} {qprobe*qe/tprobe} {2u + tprobe + 2n} 0
+                 4.5u 0 {4.5u + 2n} {-2*qprobe*qe/tprobe} {4.5u + tprobe} {-2*qprobe*qe/tprobe} {4.5u + tprobe + 2n} 0)

xdut     in vthr strobe vcm vcml 0 standin_pixel

* input and storage node probes of noise.sp
iprobe1  0 in             dc 0 ac 0
iprobe2  0 xdut.xcore.i2p dc 0 ac 0
iprobe3  0 xdut.xcore.lp  dc 0 ac 0
