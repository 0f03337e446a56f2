.. ==============================================================================
.. design_review.rst : findings of the plan review and their status
.. ==============================================================================

=====================================
garpix Design Review Findings
=====================================

1 Findings
==========

The plan was worked through by reading, against the requirements, in concrete
cases at the limits of headroom, range, stability, budgets and run time, with
hand calculation and no simulation. Twelve faults were found before design work
(R1 to R12), four more in the first cut (R13 to R16), five in a second reading
of the plan (R17 to R21), three in the amendments (R22 to R24) and twelve in
the reading of the first pass and the plan of the second (R25 to R36), each
with the case that fails. R37 came later, from the error that the oos2 release
stores and the settle bench did not measure. Of R25 to R36, those taken up in
this release (R25, R29, R31, R32 and R36) are closed or partly closed; R26 to
R28, R30 and R33 to R35 concern the model's independence, the drawn input, the
latch size, the power bench and the threshold trim, which this release does not
take up, and they stand open in the table with the keys of signoff/pending that
list them. The table below gives each finding, the fix taken into the design,
the bench or run that covers it and its status in this release. Unless a row
says otherwise, figures come from `make signoff` (both configurations in
signoff/), run by `.ci/run` on a clean clone on 2026-12-23 at commit 0175da1,
with the compact core extracted from its layout, and the layout figures from
`make layout-check` at the same commit. Rows that name commit 19e5590 give the
core before its guard lines and charge dummies.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 16 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Noise bandwidth budgeted in the reset configuration. In
       integration Cc floats into about 10 fF, the poles move to 13 and
       22 MHz and the estimate at 70 C is 72 to 94 e.
     - blocking
     - The stage-1 pole is set for the integration configuration, now by
       the gate capacitance of the 0.7/14 um diode loads and the drawn
       wiring rather than a separate CL1, and sits below the 4 to 5 MHz
       first planned.
     - noise bench (prints both poles and the noise bandwidth)
     - Closed. The stage-1 pole is set by the load gates and the drawn
       wiring: the poles are 3.8 to 4.2 MHz (stage 1) and 4.4 to 4.9 MHz
       (stage 2) on the compact extracted core, near the 4 to 5 MHz
       planned, and the noise estimate at 70 C is 55.7 to 60.4 e against
       70 e.
   * - R2
     - The bleeder leaves a 17 mV input range. A near-minimum pair puts
       11 to 16 % of pixels outside it during storage.
     - major
     - Both pairs sized for a sigma of 4 mV or so, Cin budgeted at 75
       fF.
     - `make storage-range` (300 samples at ss, 1.32 V, 0 C), cin_ff
       printed by every bench
     - Closed for the pair sizes, not rerun on the compact core. The
       stage-1 pair is 4 fingers of 0.6/0.8 um (1.92 um2) and the
       stage-2 pair 2 fingers of 0.9/0.8 um (1.44 um2). `make
       storage-range` on the first extracted core gave a largest
       imbalance of 0.36 of the linear range for stage 1 and 0.70 for
       stage 2 over 300 samples (commit 21d92e4). Cin (charge per volt
       of threshold) is 58.7 to 60.0 fF.
   * - R3
     - Miller capacitance at the stage-2 input cuts A12 below 50.
     - blocking
     - Cc1 large against the stage-2 input, a narrow stage-2 pair, A12
       counted as A1 a1 A2 a2.
     - gain bench (prints A1, a1, A2, a2), gain rows of both
       configurations
     - Closed on the extracted core. div1 is 0.83 to 0.87 with Cc1 of
       140 fF against the compact wiring and the charge dummies, and A12
       is 52.1 to 85.0 over the 20 gain points, 52.1 in `signoff run
       signoff/garpix_core.toml` too.
   * - R4
     - The latch offset grows when its inputs hang on Cc2 (charge
       sharing with the forming channel).
     - major
     - CL2 near 30 fF and a small latch pair, the latch offset measured
       in place through Cc2.
     - spread bench (reads the latch's own regeneration in place), and
       the model's latch-offset bench over 30 samples at every corner
     - Open again (R28). CL2 was removed on the compact core (R25),
       and the latch pair is 1/1 um.
       The latch offset in place, through Cc2 from a loaded stage 2, has
       a sigma of 5.46 to 6.32 mV against the 5 mV the latch is sized
       for (one failed reading aside at ff_hot, doc/failures.rst section
       2.24), and the model's spread from it is 33.5 to 49.3 e against
       the spread row's 33.6 to 49.8 e.
   * - R5
     - The latch load at the strobe lowers the Cc2 division.
     - major
     - A12 measured with the latch loaded as at the strobe.
     - gain bench (div2 with the latch on, div2_off beside it)
     - Closed. div2 is 0.86 to 0.89 with the latch on and 0.93 to 0.95
       off, with Cc2 of 120 fF and a 1/1 um latch pair.
   * - R6
     - No bench measured the charge per volt of threshold, so every row
       ran near 600 e.
     - major
     - Every bench measures it in its own run and sets vstep from it.
     - cin_prelude in every bench, charge_gain bench
     - Closed. Every bench prints cin_ff, 58.8 to 59.7 fF on the compact
       extracted core, and sets vstep from it. The prelude takes the
       input's own drift out of its probe and refuses a probe that moves
       the input by less than 1 uV (doc/failures.rst sections 2.17 and
       2.21). The model row reads 1.05 to 1.79 e, but it is not
       independent of the transistors' run yet (R26).
   * - R7
     - The sequencer had no path to vthr and vtest.
     - major
     - The sequencer drives thr and inj, and garpix_steps makes the
       steps.
     - function bench (sequencer in the loop through garpix_steps)
     - Closed. No wrong decision at any corner. The planted fault
       threshold_before_oos2 moves the threshold step to tick 9 and is
       caught by the sequencer bench.
   * - R8
     - Gain at the 1.08 V, 70 C crossing falls to about 46.
     - blocking at a crossing
     - Levels near 0.45 V, tails for 0.12 V, pair VDS of at least 6 UT.
     - gain row at 1.08 V and 70 C of every corner, `make crossings`
     - Closed for the gain. A12 is at least 52.1 at 1.08 V and 70 C at
       every corner, and `make crossings` at commit 0175da1 gave 55.0 to
       84.8 at the crossings.
   * - R9
     - Converting test charge with the design Ct reads up to 10 % off.
     - major
     - ct_monitor, converted with its value at the corner.
     - testmode bench (prints the error with the design Ct beside it)
     - Open in part (R27). The error with the monitor's Ct is 0.011 to
       0.070 %, but the monitor and the pixel hold the same schematic
       cap_cmim, so the row cannot fail until the input is drawn and
       sampled with mismatch.
   * - R10
     - The settle figure could not fail, and stage 2 was too slow.
     - major
     - The bench runs the sequencer's own ticks against two references
       (R20, R24).
     - settle bench
     - Closed. The figure can fail, and did on the first core after three
       recorded attempts. On the compact core it is 0.998 us at the five
       corners, a band that cannot see what the oos2 release stores, so
       the settle_stored row holds that (R25, R37, doc/failures.rst
       sections 1.9 and 1.19). No planted fault is
       aimed at it yet. The bench's stand-ins with a slow stage 2 and a
       slow stage 1 (tests/test_bench_timing.py) must fail the bench, and
       they do.
   * - R11
     - The spread search would take most of the CI time.
     - major
     - At most three full-cycle transients a sample.
     - spread bench, spread_check row, CI time in doc/runtimes.rst
     - Closed. The spread bench takes four full-cycle transients a
       sample (doc/failures.rst section 2.16), and the spread_check row
       agrees within 0.31 e. The CI time is in doc/runtimes.rst.
   * - R12
     - A DC current on the input integrates for 8.8 us.
     - major
     - The sensor has no resistive return. The pixel's own budget is 0.1
       pA at 70 C.
     - every bench (ideal current pulse), `make leakage` (0.1 pA and 1 pA
       on the input at ff_hot)
     - Open for the pixel's own budget, not rerun on the compact core.
       On the first core 0.1 pA and 1 pA of dark current at ff_hot moved
       the threshold by -5.5 e and -55.3 e, within 0.4 e of the charge
       they carry from the oos2 release to the strobe, and the function
       bench still counted correctly at 1 pA (`make leakage` at commit
       f181ab6). The input pair, unchanged since, has a gate current of
       0.59 pA at ff_hot and 0.88 pA at ff_hot_low against 0.1 pA
       (doc/failures.rst section 1.8), and it is listed.
   * - R13
     - At 1.08 V and 70 C the stage-1 pair kept 76 to 116 mV of VDS and
       A12 fell to 18, 28 and 50.
     - blocking
     - Bleeders that track the actual tail current, loads sized for 6 UT
       with the stored offset.
     - ff_hot_low and ss_hot_low corners, gain row at 20 points, pair
       VDS printed by the gain bench, `make headroom`
     - Closed for the gain, open for the headroom target. Pair VDS at
       storage is 0.223 to 0.257 V at 1.08 V and 70 C without mismatch,
       and mean less three sigma is 0.149 to 0.161 V in `make headroom`
       on the compact extracted core at commit 19e5590, against the 6 UT
       (0.177 V) aimed for, which is listed (doc/failures.rst section
       1.10).
   * - R14
     - A 100 ke hit left a stage-1 output at the rail, and settling took
       1.6 to 2.0 us.
     - major
     - An eq phase from tick 0 to tick 1.
     - settle bench
     - Closed for the recovery. A hit's memory on the latch inputs at
       the strobe is 0.28 to 1.01 e at the five corners on the compact
       extracted core.
   * - R15
     - The input leakage ramp read as settling at ff_hot.
     - major
     - The ramp is fitted and removed in the stretched reference.
     - settle bench and its drift test
     - Closed. A stand-in whose input drifts at 1 mV/us reads the same
       settle time as one that does not.
   * - R16
     - The tail did not track the bleeder reference, which moved A12
       from 18 to 133.
     - blocking
     - A replica tail in garpix_bias held at the stage tail level by a
       pair finger gated at vreset.
     - gain row at its 20 points
     - Closed. The bias has no loop, so it has no start-up or stability
       bench. A12 is 52.1 to 85.0 at the 20 points, against 18 to 133 in
       the first cut.
   * - R17
     - A secant on the latch-input differential cannot see the latch's
       own offset.
     - major
     - The spread bench reads the latch's own regeneration, and a row
       compares it with an 8-step search of counted decisions.
     - spread_check row (5 samples at ff_hot_low, at most 2 e)
     - Closed. The largest difference over five samples at ff_hot_low is
       0.31 e against 2 e.
   * - R18
     - The charge per volt of threshold leaves out the Miller charge, so
       the noise estimate read 12 to 15 % low.
     - major
     - The latch-input noise is referred through the latch-input change
       per electron with vthr fixed.
     - noise bench (prints cin_ff and csig_ff)
     - Closed. csig_ff is 67.2 to 67.4 fF and cin_ff 58.8 to 59.7 fF in
       the noise bench on the compact extracted core, and the estimate
       uses csig_ff.
   * - R19
     - A spread judged on the schematic misses the layout's loss of A12.
     - major
     - garpix.toml gives the core its layout, so every row simulates the
       extracted core.
     - every row of garpix.toml, whose note no longer names garpix_core
       among the schematic blocks
     - Closed. The note of `signoff run signoff/garpix.toml` names only
       garpix_steps, garpix_bias, garpix_drivers, garpix_input and
       ct_monitor as simulated from their netlists. The spread row on
       the extracted core is 33.6 to 49.8 e against 80 e.
   * - R20
     - A sum of phase times can pass while the sequencer gives oos2 only
       0.4 us.
     - major
     - The bench runs the sequencer's own ticks and watches the latch
       inputs to the strobe.
     - settle bench and its stage-2 stand-in (0.6 us in the 0.4 us phase
       must fail)
     - Closed. The row is met (R10, R25).
   * - R21
     - The S-curve scan has no way to change the threshold or know that
       it has changed.
     - major
     - A step index with a request and ready handshake, counting from
       the first full cycle after ready.
     - sequencer_bench (a source that answers at once, one that answers
       late and one that withdraws ready)
     - Closed. The scan counts from the first full cycle that starts
       after ready has passed two flops, and the bench finds no count at
       a stale level in 3,604 cycles (0 failures).
   * - R22
     - Shorting the two outputs alone leaves the common mode far from
       balance, and its fall moves the floating input.
     - major
     - Clamp diodes between each stage's outputs keep the common mode
       within about 50 mV of balance during a hit, and eq shorts the
       outputs for the first tick.
     - settle bench (watches the bias lines and the stage outputs)
     - Closed for the memory of the hit. In the hit cycle the clamps
       hold each stage's outputs within 0.26 to 0.39 V of each other, no
       output leaves 0.19 to 0.87 V, and the bias lines are inside their
       band by 0.16 to 0.63 us (ibias) and 0.17 to 0.24 us (vbp).
   * - R23
     - With a tracking tail, ss at 1.08 V and 70 C loses headroom, about
       3.6 UT and A12 near 40.
     - major
     - 6 UT with the stored offset at all three 1.08 V, 70 C points,
       levels moved or the pair lengthened if needed.
     - gain row at ss_hot_low, `make headroom`
     - Open for the headroom target. The gain row holds at ss_hot_low
       (54.5 at 1.08 V and 70 C). At the two low-supply hot corners mean
       less three sigma of the pair VDS is 0.149 to 0.150 V in stage 1
       and 0.152 to 0.161 V in stage 2 on the compact extracted core
       (`make headroom` at commit 19e5590) against 0.177 V.
   * - R24
     - A reference taken after an empty cycle with the same phases
       cancels the cycle's own settling.
     - major
     - Two references, the same ticks after an empty cycle and phases of
       3 us with the leakage ramp removed.
     - settle bench and its slow-CL1 stand-in (must fail)
     - Closed. The row is met (R10, R25).
   * - R25
     - At the strobe lp - ln was 15 to 39 e off the 3 us cycle on the
       first core, because stage 2 still moved after oos2; the first pass
       had recorded the miss as common mode only.
     - blocking
     - A compact core with its settling budget: Cc1 of 140 fF, Cc2 of
       120 fF, no CL2, oos2 gates of 1 um, a bias reference of four tail
       units at 1 uA, the input reset released at tick 1 with eq, and the
       oos1 phases kept off the bias lines in the layout.
     - settle row (prints settle_memory_e and settle_residue_e),
       settle_tau rows, `make crossings`
     - Closed for the settle row: 0.998 us at the five corners, lp - ln
       within 0.28 to 1.01 e of the cycle after an empty one and -0.85 to
       0.85 e of the 3 us cycle, the stored error 0.009 to 0.048 % of the
       reset step (R37), met at the five crossings (`make crossings` at
       commit 0175da1) and in the CI run of commit 0175da1. The
       time-constant aims of 57 and 85 ns are missed (93.3 and 89.1 ns at
       worst) and listed (doc/failures.rst sections 1.9 and 1.16).
   * - R26
     - The model's latch offset comes from the same secant run as the
       transistors' threshold, so a latch-input gain per electron 2.5
       times too high still agrees within 14.6 e.
     - major
     - Every model parameter from its own run, judged on mismatch
       samples at every corner.
     - model row (model_agreement); signoff/pending keys
       model_independence and model_fault
     - Open. The row reads 1.05 to 1.79 e and is not
       independent yet, and the storage_cap_half fault is shown on the
       gain row only.
   * - R27
     - The test-mode row compares one schematic cap_cmim in the pixel
       with the same device in the monitor, with no mismatch and no drawn
       route, so it cannot fail.
     - major
     - garpix_input drawn and extracted, a monitor of at least 256
       units, mismatch samples in the test-mode bench.
     - testmode row; signoff/garpix_input.toml and the pending rows
       garpix_input:spec:testmode and garpix_input
     - Open. The input block is not drawn, its row stands pending, and the
       pixel's row still reads 0.011 to 0.070 %.
   * - R28
     - The 1 um2 latch pair gives 5.5 mV alone and 5.9 to 6.1 mV in place,
       against a latch sized for 5 mV or less.
     - major
     - Resize the pair with the compact core's storage capacitance.
     - model bench (latch offset in place, 30 samples); signoff/pending
       key latch_offset
     - Open. 5.46 to 6.32 mV in place, one failed reading aside; the
       pair is not resized.
   * - R29
     - At ss_cold the 0.3 um oos2 gates sat in weak inversion near 221
       kohm, and their resistance followed each sample's VT.
     - major
     - oos2 gates of 1 um, NMOS and PMOS.
     - settle_tau bench (oos2_on_resistance, reported at ss_cold and
       ss_hot_low)
     - Closed. One switch is 46.0 kohm at ss_cold and 24.1 kohm at
       ss_hot_low, against 220.7 kohm before.
   * - R30
     - At ff_hot the operating point finds the SR latch at its metastable
       point, and the power bench averages from time zero.
     - minor
     - A defined start state for the SR latch, power averaged over a
       settled cycle.
     - power bench; signoff/pending key sr_latch_start
     - Open. The power row is held at tt (6.23 uW);
       neither fix is built.
   * - R31
     - Doubling stage 2's current through the same load leaves its pair
       0.01 to 0.02 V of VDS at ff_hot_low, and a wider load alone puts
       the pair in moderate inversion.
     - major
     - A current lever scales pair, tail, bleeders and load together.
     - gain row at its 20 points, with the pair VDS printed
     - Closed. The stage currents stay at 2 uA: the trial with all four
       scaled 1.25 times reached neither time-constant aim
       (doc/failures.rst section 1.16). At ff, 70 C, 1.08 V A12 is 52.09
       with pair VDS of 0.225 and 0.240 V in stage 1 and 0.254 and 0.255 V
       in stage 2.
   * - R32
     - The ibias line holds about 1.5 pF of tail gates and 0.25 uA sets
       its conductance, so it cannot recover from a hit faster than about
       180 ns.
     - major
     - A ratioed reference: the reference diode is four tail units at
       1 uA.
     - settle_tau bench (ibias_recovery_tau row at ss_cold and
       ss_hot_low)
     - Closed. 72.5 ns at ss_cold and 85.6 ns at ss_hot_low against
       140 ns; vbp, reported beside it, recovers in 113.5 and 128.8 ns.
   * - R33
     - NMOS trim switches on the StrongARM's integration nodes conduct
       only after the integration.
     - major
     - A trim by a charge step on lp and ln, with the array switches on
       driven far plates.
     - trim_search bench (not built); signoff/pending key trim_dac
     - Open. The trim is not built.
   * - R34
     - A trim by capacitance on the integration nodes moves its step in
       electrons by 2.6 over the corners.
     - major
     - A charge step on the latch inputs from a global line.
     - trim_search bench (not built); signoff/pending key trim_dac
     - Open. The trim is not built.
   * - R35
     - A trim register without reset starts each pixel at an unknown code.
     - major
     - An active-low reset that clears the chain and the code to plus 0.
     - reset test of garpix_trim (not built); signoff/pending key
       trim_dac
     - Open. The trim register is not built.
   * - R36
     - The strip floorplan of the first core put about 70 fF of wiring on
       each stage output and 11 to 18 fF on each storage node.
     - major
     - A compact core placed by hand with wiring budgets.
     - `make layout-check` (area and extracted wiring), gain and settle
       rows
     - Closed for the area and the stage outputs, open for the storage
       nodes. 56.60 by 82.59 um (4,675 um2, aspect 1.46), 12.9 to 13.3 fF
       on each stage output against 15 fF, every p and n net within 0.1
       fF of its partner, and 4.9 to 5.6 fF on each storage node against
       the 3 fF aimed for, which is listed.
   * - R37
     - The settle band was 0.1 % of each node's voltage, so 0.38 % of the
       reset step stored at oos2 read as settled.
     - blocking
     - Balanced oos1 coupling to the bias lines, charge dummies.
     - settle_stored row
     - Closed, 0.012 % at ss_cold (CI run of 0175da1).
   * - R38
     - The datasheet named no Ct for the test charge and no largest input
       charge.
     - minor
     - Ct from ct_monitor at wafer test; charges above 100 ke outside the
       characterised range.
     - datasheet sections 2 and 8
     - Closed.

2 Items checked and found sound
===============================

The first reading found these sound: power (4.8 uW static, under 0.05 uW
dynamic), the threshold sign, the release order and what each release stores,
Q = dv x Ct, hit sampling at tick 100 under the SR latch, leakage of floating
nodes at 70 C, recovery from 10 ke and 100 ke inputs (R14 later showed the
100 ke recovery too slow), transmission-gate resistance at 1.08 V, a StrongARM
decision in nanoseconds, mode changes and the 4 sin^2 weighting of the double
sampling. The reading of the amendments found the replica bias free of any
loop or second stable state, the rst kick and the eq injection stored to about
1 e, power near 4.8 uW (5.3 uW is measured with stage 2 at 2 uA) and the CI
time near 8 minutes on 8 cores (doc/runtimes.rst gives the measured time).
