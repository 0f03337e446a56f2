* settle_memory.sp : stand-in whose o1p keeps the hit longer than it settles
* ==============================================================================

* o1p is pushed up by the hit against its rise from the eq tick, so the
* empty cycle sees it longer than the long phases do. o1n is pushed down,
* and the long phases see it longer.

.param vdd       = 1.2
.param cin       = 100f
.param input_tau = 25n
.param drift     = 0
.param sensor_on = 1

.param level1p   = 0.50
.param gain1p    = 4
.param tau1p     = 12n
.param level1n   = 0.55
.param gain1n    = -0.5
.param tau1n     = 30n
.param eq1_on    = 1

.param level2p   = 0.50
.param gain2p    = 2
.param level2n   = 0.55
.param gain2n    = -2
.param tau2      = 20n
.param eq2_on    = 1
.param cinj      = 1e-21

.include settle_fixture.spice

* The hit can outlast the recovery from the eq tick only while the reset still
* pulls the input, so this case opens the reset one tick after eq, as the
* sequencer once did, and the bench reads the releases from the deck.
.param tick_rst = 200n
.include settle_core.spice

* probe slope that cin_prelude.spice leaves in the real bench
.control
set probe_slope_value = 1e15
.endc

.include ../../bench/settle_measure.spice
.end
