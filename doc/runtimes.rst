.. ==============================================================================
.. runtimes.rst : CPU time of the benches and of a sign-off run
.. ==============================================================================

=====================
garpix Run Times
=====================

1 Full-cycle transient
======================

A full cycle of the pixel (reset, storage, a 2 us sensor pulse and one strobe,
9.9 us in all) takes 2.7 to 3.6 s of ngspice analysis time at ss_cold on one
thread of the 2.0 GHz Xeon of this machine. The figure was read with ngspice's
rusage from the three cycles of the spread bench, run by
`signoff sim signoff/garpix.toml spread --corner ss_cold --samples 0` on
2026-12-21 at commit 2bc54f0, while another sign-off run shared the machine.
The probe cycle of the charge-gain prelude (7 us) took 1.9 s. These figures
are of the first-cut schematic. On the extracted core a spread sample takes
24 s of wall time (section 2).

The spread bench takes five transients a sample: the probe cycle and four
full cycles, of which the first two set up the secant, the third refines it
and the fourth gives the last secant beside the third (doc/failures.rst,
section 2.16).

2 Benches
=========

The table gives the wall time of each ngspice run, one thread each, in
`make signoff` on 2026-12-21 at commit 21d92e4, with the core extracted from
its layout, taken from the times of each run's files. The function bench is
the longest run, because the sequencer in d_cosim sets a short time step
through the extracted core for 40 us.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Mean
     - Longest
     - Total
   * - spread (30 samples at each corner)
     - 150
     - 24.3 s
     - 29.8 s
     - 3646 s
   * - function
     - 5
     - 537 s
     - 549 s
     - 2687 s
   * - settle
     - 5
     - 88.7 s
     - 89.7 s
     - 444 s
   * - spread_check (5 samples at ff_hot_low)
     - 5
     - 58.7 s
     - 60.4 s
     - 293 s
   * - gain (4 points at each corner)
     - 20
     - 14.3 s
     - 15.5 s
     - 285 s
   * - testmode
     - 5
     - 36.0 s
     - 41.1 s
     - 180 s
   * - noise (at 70 C)
     - 5
     - 6.3 s
     - 6.8 s
     - 31 s
   * - power
     - 1
     - 11.3 s
     - 11.3 s
     - 11 s

The settle bench has since gained two transients of 23.8 us, the cycles with
oos2 held closed to 5 us. `signoff sim signoff/garpix.toml settle --corner
ss_cold` on the core of commit c32cc21 took 121 s of wall time with them and
77 s without them, on 2026-12-22, while other runs shared the machine.

The runs add up to about 7,600 s. The spec check of signoff/garpix.toml took
645 s of wall time on 8 cores, its planted fault 52 s, and the whole of
`make signoff` (both configurations with their DRC, LVS and faults) 12 min 35 s
of wall time and 92 min of user time.

3 Check of the threshold search
===============================

`make spread-check` runs the spread bench and an 8-step bisection of full
single-strobe cycles (spread_search, a 160 e window, 0.625 e resolution) on the
same five mismatch samples at tt, and compares them sample by sample. On
2026-12-21 at commit 2bc54f0 the largest difference was 0.60 e (sample 3),
within the 1 e limit of the check and within the bisection's own resolution.
The table gives each sample. The same comparison now runs in every sign-off as
the spread_check row of signoff/garpix.toml, on five samples at ff_hot_low with
a limit of 2 e, where the largest difference was 0.94 e at commit 21d92e4.

.. list-table::
   :header-rows: 1

   * - Sample
     - Secant
     - Bisection
     - Difference
   * - 1
     - 519.76 e
     - 519.71 e
     - 0.05 e
   * - 2
     - 459.91 e
     - 459.37 e
     - 0.54 e
   * - 3
     - 506.75 e
     - 507.36 e
     - -0.60 e
   * - 4
     - 500.24 e
     - 500.23 e
     - 0.02 e
   * - 5
     - 494.92 e
     - 495.19 e
     - -0.27 e

4 Continuous integration
========================

`.ci/run` on a clean clone of commit 0175da1, with an empty HOME, took 1219 s
(20.3 minutes) on this 8-core machine on 2026-12-23, with no other run on the
machine. The tests of the project's own code took 28 s, the spec check of
signoff/garpix.toml 965 s and its three planted faults 174 s, and
signoff/garpix_core.toml with its DRC, LVS, extracted gain row and fault about
55 s. The run before it, on a clean clone of commit 25f4aee, took 1201 s, and
one of commit 54708b3 took 1191 s. The run is within the 30 minutes aimed for
on this machine. The CI run of commit d60402e took 2823 s on its own machine
and failed; the settle_tau bench and the compact core are in both.

The previous record, `.ci/run` at commit 03f4592 with the first core, took
1731 s on this machine.

5 Sequencer benches and flow
============================

`signoff sim signoff/garpix.toml sequencer_bench sequencer_reset sequencer_flow
--corner tt` took 207 and 270 s of wall time in two runs on 2026-12-21 with
NUM_CORES=2, while other runs shared the machine. The self-checking bench runs
3,604 cycles in about 8 s of Icarus time, and the reset test under a second.
The stock flow took 205 and 267 s from synthesis to the final report, most of
it in detailed routing (166 s in the slower run), and the two timing sessions
a few seconds each. Both runs gave the same figures. The planted fault
threshold_before_oos2 took 251 s in `signoff run --only faults`, because its
clean baseline runs the spec rows, the flow among them.

6 Model bench
=============

The model bench takes about 12 minutes of one thread a corner on the
extracted core. Of that, its 30 mismatch samples of the latch offset in place
take about 20 s each (four full cycles), and the nominal charge-gain, gain,
noise, residual and latch-offset runs 8 to 27 s each (`signoff sim
signoff/garpix.toml model --corner tt` on 2026-12-21 with three samples, at
commit 34df0a1 with the model added, while other runs shared the machine).
Since the charge-gain prelude runs an empty cycle first, every bench that
includes it takes one more 7 us transient.

