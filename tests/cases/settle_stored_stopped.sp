* settle_stored_stopped.sp : stand-in whose held cycles stop before their strobe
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

* A runaway that starts once oos2 has stayed closed 3.2 us past the oos1
* release, which only the held cycles reach, stops their transients at 13.8 us.
* oos1 must be open too, as open still holds the first cycle when oos2 closes.
brunaway runaway 0 I = v(runaway) - 1m * (v(oos2) > 0.6) * (v(oos1) < 0.6)
+                      * (v(xdut.xcore.open) > 3.2) * exp(1e4 * v(runaway))
rrunaway runaway 0 1k

* probe slope that cin_prelude.spice leaves in the real bench
.control
set probe_slope_value = 1e15
.endc

.include ../../bench/settle_measure.spice
.end
