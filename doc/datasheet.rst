.. ==============================================================================
.. datasheet.rst : garpix pixel front end datasheet
.. ==============================================================================

=======================================
garpix Photon-Counting Pixel Front End
=======================================

1 Design
========

garpix is the analog front end of one photon-counting pixel for an
amorphous-selenium X-ray imager in IHP SG13G2, built from sg13_lv MOS devices
and cap_cmim capacitors on one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C). The
charge collected on the 50 fF pixel electrode raises the input node. Two
open-loop pre-amplifier stages and a StrongARM latch decide once in every
10 us cycle whether the charge exceeded a global threshold, and a
synthesisable SystemVerilog sequencer runs the cycle, counts the hits and
scans the threshold for an S-curve.

Each stage is an NMOS pair in weak inversion with diode-connected PMOS loads,
and PMOS bleeders carry three quarters of each branch current, so each stage
gives a gain near 9 with the load VSG near 0.7 V. The bleeders are biased from
a replica of one tail unit whose drain is held at the stage-1 tail level, so
they track the real tail current at every corner. Offsets are removed by
output-offset storage. During reset each stage's output offset is stored on
series capacitors (Cc1 of 140 fF, Cc2 of 120 fF), and the input reset opens
before the storage switches, so its kTC noise and charge injection are stored
and cancelled. Dummies beside the stage-1 storage switches take back their
channel charge, so the oos1 release leaves the floating input still. The threshold is then applied as a voltage step on the stage-1
reference input. Clamp diodes between the outputs of each stage keep a large
hit away from the rails, and an equalizer switch shorts the outputs for the
first tick of every cycle.

The blocks are listed in the table below, one SPICE subcircuit each in
circuit/.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Block
     - Contents
     - Current
   * - garpix_input
     - input reset NMOS (0.15/0.13 um), test capacitor Ct of 2.17 fF
     - 0
   * - preamp_stage
     - NMOS pair of L = 0.8 um (four 0.6 um fingers a side in stage 1,
       two 0.9 um fingers in stage 2), 0.7/14 um diode loads, bleeders at
       L = 4 um, tail of 4/4 um units
     - 2.0 uA
   * - latch
     - StrongARM with a 1/1 um input pair, precharge, NAND SR latch, buffer
     - dynamic
   * - garpix_core
     - both stages, Cc1, Cc2, storage and equalizer switches, charge
       dummies of the stage-1 switches, clamps, latch. The drawn cell.
     - 4.0 uA
   * - garpix_bias
     - NMOS diode of four tail units on ibias, replica tail and input
       finger, PMOS diode for the bleeder gates
     - 1.25 uA
   * - garpix_drivers
     - local inverters for the true and complement switch phases
     - dynamic
   * - garpix_steps
     - transmission-gate selectors for vthr (vref or vref_hi) and vtest
       (vtest_lo or vtest_hi), one for each array
     - dynamic
   * - ct_monitor
     - array of Ct unit cells with its own pad, measured at wafer test
     - 0

2 Pins
======

The pixel (circuit/garpix_pixel.spice) and its array selectors have the pins
below. The bias levels are references of the array, fed through source
impedances of 200 ohm to 1 kohm in every testbench.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 50

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.2 V, 0 V
     - supply, 1.08 to 1.32 V
   * - in
     - analog in
     - near vreset
     - electrode node
   * - ibias
     - analog in
     - 1 uA into the pixel
     - bias reference current into four tail units, also the tail gate
       line
   * - vreset, vcm
     - analog in
     - 0.45 V
     - input reset level, stage-2 input storage level
   * - vcml
     - analog in
     - 0.6 V
     - latch input storage level
   * - vref, vref_hi
     - analog in (selector)
     - vref = vreset, vref_hi = vref + vstep
     - threshold levels, vstep = Q / Cq
   * - vtest_lo, vtest_hi
     - analog in (selector)
     - 0.2 V, 0.2 V + dv
     - test levels, Q = dv x Ct, with Ct the unit value measured on
       ct_monitor at wafer test. The typical 2.17 fF reads up to 10 % off
       at the capacitor corners.
   * - rst, eq, oos1, oos2, strobe, thr, inj
     - digital in
     - 0 or vdd
     - phases from the sequencer, active high
   * - hit
     - digital out
     - 0 or vdd
     - decision, held until the next strobe

3 Cycle
=======

The sequencer runs at 10 MHz, so a cycle is 100 ticks of 100 ns. Each phase
changes on the clock edge that starts its tick, as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Tick
     - Event
   * - 0
     - rst, eq, oos1 and oos2 rise, strobe, thr and inj fall
   * - 1
     - eq falls, both stages leave their outputs restored near balance;
       rst falls, the input is released and its kTC and injection appear at
       the stage-1 output
   * - 6
     - oos1 falls, A1 times that error and the stage-1 offset are stored on
       Cc1
   * - 10
     - oos2 falls, the stage-2 offset, the oos1 injection and the rest of
       stage 1's settling are stored on Cc2
   * - 11
     - thr rises, vthr steps from vref to vref_hi
   * - 20
     - inj rises, vtest steps by dv (test mode only)
   * - 98
     - strobe rises and the latch decides
   * - 1 of the next cycle
     - hit has passed a two-flop synchroniser and is counted

Charge that arrives before the oos2 release is stored and cancelled, and
charge that arrives after the strobe is lost to the next reset. Section 8
gives the window in which a hit is counted at full weight.

4 Results
=========

The rows of the specification are held by `signoff run` at five corners, as
the table below names them. The gain row also runs at both supply extremes
(1.08 and 1.32 V) and both temperature extremes (0 and 70 C) of each corner's
process, and the noise row at 70 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 70 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ss_hot_low
     - ss
     - 1.08 V
     - 70 C
     - wcs

The table below gives each row at each corner, with the core extracted from
its layout and the bias, drivers, input and selectors from their schematics.
The figures come from `.ci/run` on a clean clone of commit 0175da1 on
2026-12-23, which is the sign-off run. The compact core was designed on its
schematic with the wiring estimated as capacitors, and only the extracted
figures are given here.

.. list-table::
   :header-rows: 1
   :widths: 24 12 13 13 13 13 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - ss_hot_low
   * - Threshold spread at 500 e, sigma of 30 samples (e)
     - at most 80
     - 33.6
     - 33.8
     - 36.2
     - 49.8
     - 43.8
   * - Input-referred noise at 70 C, estimate (e)
     - at most 70
     - 58.0
     - 60.4
     - 55.7
     - 59.5
     - 60.4
   * - Gain A12 at the decision, worst of 4 points
     - at least 50
     - 53.5
     - 54.5
     - 52.1
     - 52.1
     - 54.5
   * - Reset and offset sampling settled to 0.1 % (us), band of each node
     - at most 1
     - 0.998
     - 0.998
     - 0.998
     - 0.998
     - 0.746
   * - Error stored at the oos2 release, share of the reset step (%)
     - at most 0.1 at ss_cold
     - 0.024
     - 0.012
     - 0.048
     - 0.018
     - 0.026
   * - Time at which the stored state reaches 0.1 % (us), printed
     -
     - 0.80
     - 0.80
     - 0.90
     - 0.77
     - 0.84
   * - lp - ln at the strobe against the cycle after an empty one, and
       against the 3 us cycle (e), printed
     -
     - 1.01, 0.85
     - 0.88, 0.47
     - 0.70, 0.21
     - 0.28, -0.85
     - 0.64, 0.30
   * - Function, wrong decisions of 3 cycles
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Test-mode threshold against direct injection (%)
     - at most 10
     - 0.013
     - 0.011
     - 0.050
     - 0.070
     - 0.024
   * - Pixel power (uW)
     - at most 10 at tt
     - 6.23
     -
     -
     -
     -
   * - Model 50 % point against the transistors (e)
     - at most 15
     - 1.20
     - 1.33
     - 1.79
     - 1.22
     - 1.05

The settle row's bench compares every node with two references within 0.1 %
of the node's own voltage and reads the last grid point before the oos2
release at which a node lies outside, so it cannot show what that release
stores (doc/failures.rst section 2.22). The row settle_stored of
signoff/garpix.toml therefore holds the error itself. The settle bench runs
the same cycle with oos2 held closed to 5 us, fits the leakage ramp out of it,
and gives the error of o2p - o2n at the real release against that settled
state as a share of the step that the reset removes (78 to 104 mV after an
empty cycle and 290 to 430 mV after a 100 ke hit), the worse of the two cases
counting. The stored state reaches 0.1 % of its step by 0.90 us at every
corner.

The power row is held at tt only, where the two cycles of the power bench draw
the same current. It was 5.32 uW on the first core (`make signoff` at commit
de4854a); the bias reference of four tail units now takes 1 uA in place of
0.25 uA, 0.9 uW more at 1.2 V. The project's own rows in
signoff/garpix.toml give the settling budget at ss_cold and ss_hot_low: the
stage-1 time constant 86.6 and 89.1 ns against 85 ns, the stage-2 time
constant 93.2 and 93.3 ns against 57 ns, both missed and listed in
signoff/pending (doc/failures.rst section 1.16), and the ibias line 72.5 and
85.6 ns against 140 ns, met; vbp recovers in 113.5 and 128.8 ns, and one oos2
switch is 46.0 and 24.1 kohm. The secant of the spread row agrees with an
8-step bisection within 0.31 e on five samples at ff_hot_low.

Of the stretch rows, the spread of 40 e is missed at ff_hot_low (49.8 e) and
ss_hot_low (43.8 e) and met at the other corners, and the noise of 50 e is
missed at every corner, under the 63 e aimed for. The spread rose by about
13 % at every corner against the run at commit 19e5590 (29.6 to 43.9 e). The
charge dummies added four devices to the extracted netlist, and the devices
after them then take other mismatch draws, so the same seeds give other
samples. The latch offset in place, whose devices did not change, rose with
them from 5.2 to 5.8 mV to 5.5 to 6.3 mV. With the four dummies appended at
the end of the core's netlist, so that every other device keeps its draws,
the 30 samples at tt give 29.6 e against 29.4 e without them (plain ngspice
runs of the spread bench's decks of commit 7c8689f, not kept). `make crossings` at commit 0175da1 ran the shortest
benches at five crossings of the ranges (doc/crossings.rst), with A12 of 55.0
to 84.8,
no wrong decision, a test-mode error of at most 0.072 % and the stored error
at most 0.020 % of the reset step.

Plots of the gain at the corners, the noise density and the settling after a
100 ke hit are below. They are drawn by scripts/plot_datasheet.py (`make
plots`), and each names its run in its footer. They were last drawn at commit
19e5590, before the guard lines and charge dummies of section 7, and were not
redrawn for this release.

.. figure:: plot_gain_corners.png

   A12 at the decision at the five corners and their supply and
   temperature extremes, extracted core.

.. figure:: plot_noise_density.png

   Output noise density at the latch inputs at tt and 70 C, extracted core.

.. figure:: plot_settle.png

   Stage outputs and latch inputs after a 100 ke hit at ss_cold, against the
   cycle after an empty one, extracted core.

5 Model
=======

The Python model (model/garpix_model.py) describes the pixel by the equations
of the budget and takes each parameter from block benches of the same run and
corner (model/model_bench.py, the command bench model). The gain to the latch
inputs at the decision is

   A12 = A1 a1 A2 a2

where A1 and A2 are the stage gains and a1 = Cc1 / (Cc1 + C2) and
a2 = Cc2 / (Cc2 + C3) are the divisions at the stage-2 and latch inputs, with
the latch loading Cc2 as at the strobe (gain bench). Before the strobe the
latch-input change per electron is g = A1 a1 A2 a2,off q / Csig, where a2,off
is the division with the latch in precharge and Csig is the signal
capacitance, the charge on the floating input per volt of pair differential
with vthr fixed, Miller charge included (noise bench). The threshold is

   Q50 = Cq Vstep + (Vos - Vres) / g

where Cq is the charge per volt of threshold (charge-gain bench), Vres is the
latch-input residue of an empty cycle with no threshold step, which holds the
residual injection and the input's leakage up to the strobe (residual bench),
and Vos is the latch's offset in place, the latch-input difference at which it
decides either way (latch-offset bench). The noise is

   sigma^2 = [ integral of S(f) 4 sin^2(pi f T) df + 2kT/C2 (A12 / (A1 a1))^2 + 2kT/C3 ] / g^2

with S the output density at the latch inputs with every switch open,
T = 8.8 us from the oos2 release to the strobe, and C2 and C3 the storage
nodes (noise bench). The weight is replaced by its mean of 2 above 1 MHz,
where the bench's sweep is too coarse for it. The threshold spread is the
standard deviation of (Vos - Vres) / g over 30 mismatch samples of the latch
offset in place, run at the nominal pixel's vstep because the threshold line is
global. The S-curve is

   P(Q) = Phi((Q - Q50) / sigma).

The latch offset in place is measured on the whole pixel, through Cc2 from a
loaded stage 2. The bench runs the spread row's four-cycle secant, reads the
latch-input difference 10 ns before each strobe, and takes its value at the
threshold charge. The model compares its Q50 with the transistors'
deterministic threshold at the same corner, from the same secant without
mismatch, and prints the distance as model.agreement_e. The parameters and
results of `.ci/run` on a clean clone of commit 0175da1, on the extracted
compact core, are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - ss_hot_low
   * - A12 at the corner's own supply and temperature
     - 69.3
     - 68.8
     - 65.9
     - 52.1
     - 54.5
   * - g (uV/e)
     - 175.7
     - 172.0
     - 170.0
     - 134.7
     - 137.7
   * - Vres, Vos (mV)
     - -2.83, -0.35
     - -1.39, -0.38
     - -5.86, -0.32
     - -6.74, -0.41
     - -1.15, -0.42
   * - Q50, model (e)
     - 514.1
     - 505.9
     - 532.6
     - 546.9
     - 505.3
   * - Threshold, transistors (e)
     - 512.9
     - 504.5
     - 530.8
     - 545.7
     - 504.2
   * - Agreement (e), limit 15
     - 1.20
     - 1.33
     - 1.79
     - 1.22
     - 1.05
   * - Noise sigma at the corner (e)
     - 51.9
     - 50.5
     - 55.7
     - 59.5
     - 60.4
   * - Latch offset in place, sigma (mV)
     - 5.62
     - 5.46
     - 11.46
     - 6.32
     - 5.74
   * - Spread, model (e)
     - 33.5
     - 33.9
     - 67.7
     - 49.3
     - 43.7
   * - Spread from Vos alone, from Vres alone (e)
     - 32.0, 3.8
     - 31.8, 4.2
     - 67.4, 6.5
     - 46.9, 6.2
     - 41.7, 4.2
   * - Spread, transistors (e)
     - 33.6
     - 34.0
     - 77.0
     - 49.9
     - 43.9

The model's noise at each corner is taken at that corner's own temperature, so
it is below the noise row (at 70 C) at tt and ss_cold. The latch offset in
place is 5.5 to 6.3 mV, and it sets the spread; the residue spreads by only 4
to 7 e. At ff_hot one of the 30 samples read a latch offset of -54.1 mV,
because the latch regenerated before the common-mode crossing from which the
secant times it (doc/failures.rst section 2.24), so the ff_hot column of the
latch sigma and the spreads holds that wrong reading; without it the
latch sigma there is 5.57 mV. The residue holds the residual injection and
the input's leakage up to the strobe, and it puts the threshold at the 500 e
setting 4 to 46 e above 500 e, most at the ff corners at 70 C, where the
leakage is largest (section 8). Note that Cq Vstep is 500 e by construction.
The figures of the records below come from the first drawn core, at the
commits they name, and were not rerun on the compact core.

The records too long for CI are make targets. ngspice's devices are silent in
transient, so the S-curve on the transistors (`make scurve`) adds a seeded
Gaussian charge with the model's sigma (43.5 e at tt) to the charge of every
cycle and runs 40 consecutive cycles of the whole pixel at each of nine
charges around the threshold. The width of that curve is therefore the
estimate's, and only its 50 % point and the decisions come from the
transistors. The run on 2026-12-22 at commit f181ab6 gives the table below,
beside the model's P(Q) for Q50 of 525.0 e.

.. list-table::
   :header-rows: 1

   * - Charge
     - Hits of 40
     - Fraction
     - Model
   * - 438.0 e
     - 0
     - 0.000
     - 0.023
   * - 459.8 e
     - 2
     - 0.050
     - 0.067
   * - 481.5 e
     - 8
     - 0.200
     - 0.159
   * - 503.3 e
     - 14
     - 0.350
     - 0.309
   * - 525.0 e
     - 26
     - 0.650
     - 0.500
   * - 546.8 e
     - 31
     - 0.775
     - 0.691
   * - 568.5 e
     - 35
     - 0.875
     - 0.841
   * - 590.3 e
     - 38
     - 0.950
     - 0.933
   * - 612.0 e
     - 38
     - 0.950
     - 0.977

Every step uses the same 40 seeded deviations, of which 27 are positive, and
that sampling accounts for most of the distance to the model's curve. An
ideal comparator at 525.0 e counts within two hits of the pixel at every step.
Read cycle by cycle, the pixel counted a cycle exactly when its charge was
above a level between 527.75 e and 529.25 e, so its 50 % point in a train of
cycles lies about 3.5 e above the single-cycle threshold of the secant.

.. figure:: plot_scurve.png

   S-curve at tt: the model and the hits of the transistor record.

`make model-spread` on 2026-12-22 at commit f181ab6 runs the latch offset in
place over 300 mismatch samples at ff_hot_low, the corner of the widest
spread, in 960 s on 8 threads. The latch offset has a sigma of 6.16 mV, and
the model's spread is 52.6 e (51.0 e from the latch offset alone and 4.9 e
from the residue alone), against 53.5 e for the secant thresholds of the same
300 samples and 52.4 e for the spread row's 30 samples. Over ten times the
row's samples, the spread stays a third below the 80 e of the specification.

6 Sequencer
===========

garpix_seq (rtl/garpix_seq.sv) runs the cycle of section 3 from a 10 MHz
clock, counts the hits and scans the threshold. It is synthesisable and takes
the kit's stock OpenROAD flow. Its ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 58

   * - Port
     - Direction
     - Width
     - Function
   * - clock, reset_n
     - in
     - 1
     - 10 MHz clock, asynchronous reset (active low)
   * - test_mode
     - in
     - 1
     - injection in every cycle, taken at tick 0
   * - hit
     - in
     - 1
     - latch decision, asynchronous, through a two-flop synchroniser
   * - rst, eq, oos1, oos2, strobe, thr, inj
     - out
     - 1
     - pixel phases, each a register decoded from the next tick
   * - hit_count, cycle_count
     - out
     - 16
     - free-running hit and cycle counts
   * - scan_start
     - in
     - 1
     - a rising edge starts a scan, in the mode then set
   * - scan_steps, step_cycles
     - in
     - 8, 16
     - steps of the scan and cycles (injections in test mode) a step
   * - step_index
     - out
     - 8
     - index of the step whose level is asked for
   * - level_request, level_ready
     - out, in
     - 1
     - four-phase handshake with the threshold source
   * - step_count, step_valid
     - out
     - 16, 1
     - hits of the step just closed, valid for one clock
   * - scan_busy
     - out
     - 1
     - a scan is running

A scan runs as follows. The sequencer raises level_request for step_index once
level_ready is low, and the threshold source (vref_hi in direct mode, vtest_hi
in test mode) sets its level and raises level_ready. Ready passes two flops,
and the step counts the first step_cycles full cycles that start after it is
seen. The step then closes with its hit count and step_valid, request falls
and the index advances, and the next request rises once the source has
lowered ready. A source that
answers late costs time, never a count at the wrong level, and a ready that
falls during a step drops that step's count and restarts it.

The testbench tb/garpix_seq_tb.sv checks the sequencer against a behavioural
pixel whose hit probability follows the model's S-curve from a seeded
generator. It checks every phase tick against its own copy of the table, that
every hit is counted once and in its cycle, each step's count against a
binomial range of 4 sigma, and the handshake with a source that answers at
once, one that answers several cycles late and one that withdraws ready in a
step. tb/garpix_seq_reset_tb.sv holds reset with every input driven and
counts the outputs that are unknown. The flow script flow/run_flow.sh takes
the sequencer through the stock flow (platform ihp-sg13g2, 100 ns clock,
slow and fast corners) and times the routed design with OpenSTA at each corner
alone with a 5 % derate. The results are in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Testbench failures (3,604 cycles, four scans)
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Routing violations
     - 0
     - 0
   * - Setup slack, slow corner (1.08 V, 125 C library)
     - 77.03 ns
     - at least 0
   * - Hold slack, slow corner
     - 0.447 ns
     - at least 0
   * - Setup slack, fast corner (1.32 V, -40 C library)
     - 78.77 ns
     - at least 0
   * - Hold slack, fast corner
     - 0.188 ns
     - at least 0

The figures come from `signoff sim signoff/garpix.toml sequencer_bench
sequencer_reset sequencer_flow --corner tt` on 2026-12-22 at commit 8895068,
which took 331 s, most of it in the flow. Routed alone, the sequencer holds
1,143 cells (159 flip-flops) with 18,594 um2 of cell area on a die of
62,078 um2. The planted fault
threshold_before_oos2 moves the threshold step to tick 9, before the oos2
release, and the testbench reports 7,234 failures on it in the fault run of
`.ci/run` at commit 03f4592.

7 Layout
========

The core (both stages, Cc1, Cc2, their switches, the clamps and the latch) is
drawn by layout/garpix_core.py with klayout.db and the kit's PCells, from a
placement table and the explicit wires of each net; only the device sizes are
read from circuit/ when the script runs. The left half is drawn and mirrored
about the vertical axis, so each differential net sees the same wiring and the
same neighbours. Both amplifier pairs and the latch pair are cross-quads with
dummies at the axis, each capacitor pair sits side by side between the stages
it joins, clk and the eq switches lie on the axis, and the bias and phase
lines come in along the outer edges. The switch phases keep a free track from
the bias lines. Grounded lines run between the bias buses and the oos1 buses
under the core, on both sides of the oos1 trunks and over the oos1a feed, so
that oos1a and oos1b couple alike into the bias lines (0.113 fF each into vbp,
0.134 and 0.133 fF into vbn), because an unequal coupling of a phase and its
complement kicks both stages at every release (doc/failures.rst sections 1.17
and 1.19). The core measures 56.60 um by 82.59 um (4,675 um2, aspect 1.46).
`make layout-check` at commit 0175da1 reports no DRC error, an LVS match, and
the extracted wiring below; the extraction holds capacitance only.

.. list-table::
   :header-rows: 1

   * - Nets
     - Wiring (fF)
     - Aim (fF)
   * - in, vthr
     - 1.72, 1.71
     - matched within 0.1
   * - o1p, o1n
     - 12.95, 12.97
     - at most 15
   * - o2p, o2n
     - 13.28, 13.32
     - at most 15
   * - i2p, i2n
     - 5.61, 5.60
     - at most 3
   * - lp, ln
     - 4.90, 4.91
     - at most 3
   * - xn, xp (latch)
     - 10.39, 10.36
     - matched within 0.1
   * - dn, dp (latch)
     - 12.35, 12.26
     - matched within 0.1

The storage nodes carry 4.9 to 5.6 fF against the 3 fF aimed for, of which
about 2.7 fF is to ground, 0.8 to 1.0 fF to the capacitor's own bottom plate
and, on i2p and i2n, 0.87 fF to the charge dummies and their route. This miss
is listed in signoff/pending (doc/failures.rst section 1.18). Every p and n net matches its partner within 0.1 fF. Density
fill and antenna rules were not checked.

.. figure:: garpix_core_layout.png
   :width: 50 %

   The drawn core (`make layout-plot`, from build/layout/garpix_core.gds).

8 Limits of Use
===============

The input has no clamp. Charges above the 100 ke full-scale hit of section 8.4
are outside the characterised range.

8.1 Input leakage
-----------------

The input node has no resistive return, so any DC current on it integrates
from the oos2 release to the strobe (8.8 us, 55 e for each pA). `make leakage`
on 2026-12-22 at commit f181ab6 gives the threshold at ff_hot under sensor dark
current in the table below, from the spread row's secant without mismatch,
against the charge that the current carries in those 8.8 us.

.. list-table::
   :header-rows: 1

   * - Dark current
     - Threshold
     - Shift
     - Charge from oos2 release to strobe
   * - 0
     - 544.0 e
     - 0
     - 0
   * - 0.1 pA
     - 538.5 e
     - -5.5 e
     - 5.5 e
   * - 1 pA
     - 488.7 e
     - -55.3 e
     - 54.9 e

The function bench at ff_hot with 1 pA counts the 1000 e cycle and neither
empty cycle.

The pixel's own input leakage is the gate current of the stage-1 input pair,
which carries 90 to 100 % of it, with at most 0.05 pA from the reset NMOS. It
was located by a scratch run of the charge-gain decks with a 0 V probe in
series with each device on the input and the input held at its released
level, made outside the project's targets on 2026-12-22 on the circuits of
this release. The table below gives it at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - ss_hot_low
   * - Input leakage (pA)
     - 0.25
     - 0.10
     - 0.59
     - 0.88
     - 0.11

The leakage moves every pixel's threshold by about the same amount, and it is
part of the threshold of section 5. It is 6 to 9 times the 0.1 pA aimed for at
70 C, which is listed in signoff/pending. A sensor dark current adds to it,
and a dark current of about 10 pA would bring the 500 e setting at ff_hot
down to no threshold at all.

8.2 Late hits
-------------

Charge that reaches the input before the oos2 release (tick 10, 1.0 us) is
stored and cancelled, and charge after the strobe (9.8 us) is cleared by the
next reset. In between, a hit is counted at full weight only if the chain has
carried it to the latch inputs by the strobe. `make late-hit` on 2026-12-22 at
commit f181ab6 finds the threshold charge with the 2 us sensor pulse started
later in the cycle, as the table below gives.

.. list-table::
   :header-rows: 1

   * - Pulse
     - tt
     - ss_cold
   * - 3.0 to 5.0 us
     - 525.0 e
     - 521.7 e
   * - 6.0 to 8.0 us
     - 524.9 e
     - 521.6 e
   * - 7.3 to 9.3 us
     - 524.8 e
     - 521.5 e
   * - 7.6 to 9.6 us
     - 530.2 e
     - 527.2 e
   * - 7.7 to 9.7 us
     - 541.0 e
     - 537.8 e

Charge that has arrived 0.5 us before the strobe is counted within 0.3 e.
Charge still arriving 0.2 us before the strobe costs about 1 % of threshold,
and 0.1 us before it about 3 %.

8.3 Threshold range
-------------------

The threshold is set by vstep = Q / Cq for settings of 200 e to 3000 e.
`make model-range` on 2026-12-22 at commit f181ab6 compares the model, which
keeps the residue and latch offset of the 500 e setting, with the transistors'
secant at each setting at tt, as the table below gives.

.. list-table::
   :header-rows: 1

   * - Setting
     - Model
     - Transistors
     - Difference
   * - 200 e
     - 226.1 e
     - 225.7 e
     - 0.4 e
   * - 500 e
     - 526.1 e
     - 525.0 e
     - 1.1 e
   * - 1000 e
     - 1026.1 e
     - 1023.9 e
     - 2.2 e
   * - 2000 e
     - 2026.1 e
     - 2021.5 e
     - 4.6 e
   * - 3000 e
     - 3026.1 e
     - 3019.1 e
     - 7.0 e

The threshold is a straight line in the setting within 0.23 % up to 3000 e,
with an offset of 26 e at tt from the residue and the input leakage. At the
decision the charge and the step balance at the input pair, so the chain
decides near balance at every setting, even where the step alone drives the
stages far out of their linear range.

8.4 Recovery from a large hit
-----------------------------

After a 100 ke hit the oos2 release of the next cycle stores 0.009 to 0.048 %
of the 290 to 430 mV step that the reset removes at o2p - o2n, and the stored
state reaches 0.1 % of it by 0.23 to 0.90 us (`.ci/run` at commit 0175da1,
section 4). lp - ln at the strobe differs from the cycle after an empty one by
0.28 to 1.01 e, so the threshold of the cycle after a full-scale hit moves by
about 1 e, and from a cycle whose reset phases last 3 us by -0.85 to 0.85 e.
These are small against the 56 to 60 e of noise.
