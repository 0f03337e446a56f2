* settle_stored_early.sp : stand-in whose held cycle leaves the real one early
* ==============================================================================

.param vdd        = 1.2
.param cin        = 100f
.param input_tau  = 25n
.param drift      = 0
.param sensor_on  = 1

.param gain2      = 2.5
.param thr_v      = 40m
.param dist_hit   = -150m
.param tau_hit    = 100n
.param dist_empty = 4m
.param tau_empty  = 200n

.include settle_fixture.spice
.include settle_stored_core.spice

* A line timed 300 ns before the oos2 release of the second cycle puts 2 mV
* on the stored input, so the cycle held to 5 us takes it at 4.7 us instead of
* 0.7 us and differs from the real one by 5 mV at the real release.
.param q_early = 2f
iearly 0 xdut.xcore.stored pulse(0 {q_early / 2n} {tc + release_oos2 - 300n} 0.5n 0.5n 1.5n)

* probe slope that cin_prelude.spice leaves in the real bench
.control
set probe_slope_value = 1e15
.endc

.include ../../bench/settle_measure.spice
.end
