* ==============================================================================
* settle_stored_core.spice : stand-in with a set stored stage-2 error
* ==============================================================================
* o2p - o2n is gain2 times the input against the threshold line, counted from
* the oos1 storage, so the hit, the threshold step of thr_v and the input drift
* reach it, and the next oos1 storage removes them. On top of it a disturbance
* is charged while oos1 is closed and decays from the release, dist_empty with
* tau_empty after an empty cycle and dist_hit with tau_hit once a hit has been
* seen. The latch inputs keep o2p and o2n through Cc2 from the oos2 release.
* Behavioural sources are for tests only.

.subckt standin_core in vreset vcm vcml eq oos1 oos2 thr vss
xo1p o1p in vreset eq vss standin_output level=0.60 gain=0 tau=10n eq_on=1
xo1n o1n in vreset eq vss standin_output level=0.55 gain=0 tau=10n eq_on=1

* input against the threshold, stored by oos1
bvthr   vthr   vss    V = v(vreset) + {thr_v} * v(thr) / {vdd}
esense  sense  vss    in     vthr   1
sstore  stored sense  oos1   vss    store_switch
cstore  stored vss    1p

* hit seen since time zero
bpeak   vss    mem    I = 1m * max(0, v(in) - v(vreset) - v(mem))
cmem    mem    vss    1p
rmem    mem    vss    1e15
bseen   seen   vss    V = 0.5 + 0.5 * tanh((v(mem) - 80m) / 5m)

* time since the oos1 release, 1 V/us
* The clearing stops once oos1 falls below 90 %, so the count runs from 1 ns
* into the 2 ns release edge.
bopen   vss    open   I = 1u * (1 - v(oos1) / {vdd}) - 1m * max(0, v(oos1) / {vdd} - 0.9) * v(open)
copen   open   vss    1p
ropen   open   vss    1e15

* stage 2
bdiff   diff   vss    V = {gain2} * (v(sense) - v(stored))
+                       + (1 - v(seen)) * {dist_empty} * exp(-1u * v(open) / {tau_empty})
+                       + v(seen) * {dist_hit} * exp(-1u * v(open) / {tau_hit})
bo2p    o2p    vss    V = 0.60 + 0.5 * v(diff)
bo2n    o2n    vss    V = 0.55 - 0.5 * v(diff)

* latch inputs
cc2p    o2p    lp     100f
cc2n    o2n    ln     100f
cs3p    lp     vss    10f
cs3n    ln     vss    10f
s2p     lp     vcml   oos2   vss    store_switch
s2n     ln     vcml   oos2   vss    store_switch
.ends standin_core
