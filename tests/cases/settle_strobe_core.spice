* ==============================================================================
* settle_strobe_core.spice : stand-in with a set latch-input error
* ==============================================================================
* The deck sets memory_gain (V/V) and residue_v (V). From the oos2 release,
* lp - ln grows by (memory_gain * mem + residue_v * exp(-closed / 4)) each
* microsecond. mem holds the peak of the input above vreset since time zero,
* and closed is the time in microseconds that oos1 has been closed since time
* zero, so the hit, the empty and the long-phase cycles each give a closed
* form. Stage 2 sees only the threshold line, which couples into its stored
* input as in settle_core.spice and leaves the reset a step to remove.
* Behavioural sources are for tests only.

.subckt standin_core in vreset vcm vcml eq oos1 oos2 thr vss
xo1p o1p in  vreset eq vss standin_output level=0.60 gain=0  tau=10n eq_on=1
xo1n o1n in  vreset eq vss standin_output level=0.55 gain=0  tau=10n eq_on=1
cc1p o1p i2p 200f
cc1n o1n i2n 200f
cs2p i2p vss 20f
cs2n i2n vss 20f
s1p  i2p vcm oos1 vss store_switch
s1n  i2n vcm oos1 vss store_switch
cthr thr i2p {cthr}
xo2p o2p i2p i2n   eq vss standin_output level=0.50 gain=2  tau=10n eq_on=1
xo2n o2n i2p i2n   eq vss standin_output level=0.55 gain=-2 tau=10n eq_on=1

* peak of the input
bpeak   vss    mem    I = 1m * max(0, v(in) - v(vreset) - v(mem))
cmem    mem    vss    1p
rmem    mem    vss    1e15

* oos1 closed time, 1 V/us
bclosed vss    closed I = 1u * (time > 0) * v(oos1) / {vdd}
cclosed closed vss    1p
rclosed closed vss    1e15

* time since the oos2 release, 1 V/us, cleared within a few ns by oos2
bopen   vss    open   I = 1u * (time > 0) * (1 - v(oos2) / {vdd}) - 1m * v(oos2) / {vdd} * v(open)
copen   open   vss    1p
ropen   open   vss    1e15

* latch inputs
bdiff   diff   vss    V = v(open) * ({memory_gain} * v(mem) + {residue_v} * exp(-v(closed) / 4))
blp     lp     vss    V = v(vcml) + 0.5 * v(diff)
bln     ln     vss    V = v(vcml) - 0.5 * v(diff)
.ends standin_core
