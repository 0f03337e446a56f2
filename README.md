# garpix

garpix is the analog front end of one photon-counting pixel for an
amorphous-selenium X-ray imager, built in IHP SG13G2 from sg13_lv MOS devices
and cap_cmim capacitors on a single 1.2 V supply (1.08 to 1.32 V, 0 to 70 C).
Holes collected on the pixel electrode raise the input node. Two open-loop
weak-inversion pre-amplifier stages and a StrongARM latch decide once per
10 us cycle whether the charge exceeded a global threshold, and a
SystemVerilog sequencer runs the cycle and counts the hits. Offsets are removed
by output-offset storage on series capacitors, so the threshold spread before
trim is set by the latch offset divided by the pre-amplifier gain A12.

Each stage is an NMOS pair with diode-connected PMOS loads, and PMOS bleeders
carry 3/4 of each branch current. The bleeders take their bias from a replica
of one tail unit whose drain is held at the stage-1 tail level, so they track
the real tail current at every corner. Clamp diodes between the outputs of
each stage keep a large hit from driving an output to the rail, and an eq
switch shorts the outputs for the first tick of every cycle. Dummies beside the
stage-1 storage switches take back their channel charge, so the oos1 release
leaves the floating input still. A Python model of
gain, threshold, noise and spread takes its parameters from block benches at
each corner and predicts the S-curve. The datasheet is doc/datasheet.rst.

## 1 Block diagram

```
   vtest_lo, vtest_hi --[ steps ]-- vtest        vref, vref_hi --[ steps ]-- vthr
                            |   inj                                 |   thr
                           =Ct                                      |
                            |          +----------------+     Cc1        +---------+      Cc2       +------------+
  electrode (50 fF) -- in --+--------->| stage 1, 2 uA  |o1p --||--+ i2p ->| stage 2 |o2p --||--+ lp ->| StrongARM  |
                            |          | clamps, eq     |o1n --||--+ i2n ->| 2 uA    |o2n --||--+ ln ->| + SR latch |--+--> hit
                          reset        +----------------+   140 fF       +---------+   120 fF       +-----+------+  |
                            |                          oos1 to vcm                 oos2 to vcml     strobe |         |
                          vreset                                                                          |         |
                                  +----------------------------------------------------------------------+---------+--+
                                  | garpix_seq: phases rst eq oos1 oos2 thr inj strobe, hit count, S-curve scan       |
                                  | step_index, level_request / level_ready to the threshold source, step_count      |
                                  +-----------------------------------------------------------------------------------+
```

The cycle has 100 ticks of 100 ns. The eq switches and the input reset open at
tick 1, the stage-2 input switches at tick 6 and the latch input switches at
tick 10, so the kTC noise and injection of each switch are stored by the stage
after it. The threshold line steps from vref to vref_hi at tick
11, the sensor charge integrates, and the latch is strobed at tick 98.

An S-curve scan runs in steps. For each step the sequencer presents a step
index and raises level_request, the threshold source (vref_hi in direct mode,
vtest_hi in test mode) sets its level and answers level_ready, and the step
counts the first step_cycles full cycles after ready. It then closes with
step_count and a one-clock step_valid, and the index advances. A source that
answers late costs cycles and never a count at the wrong level.

## 2 Results

The table below gives every row of the specification at the five corners, as
made by `.ci/run` on a clean clone of commit 0175da1 on 2026-12-23. The core
(both stages, Cc1, Cc2, their switches and the latch) is simulated from its
drawn and extracted layout (capacitance only), and the bias, drivers, input
and selectors from their schematics with junction areas and estimated wire
loads. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs),
ff_hot (ff, 1.32 V, 70 C, passives bcs), ff_hot_low (ff, 1.08 V, 70 C,
passives bcs) and ss_hot_low (ss, 1.08 V, 70 C, passives wcs). The gain row is
the worst of the four supply and temperature extremes of each corner's
process, and the noise row is at 70 C.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low | ss_hot_low | Status |
|---|---|---|---|---|---|---|---|
| Threshold spread at 500 e before trim, sigma of 30 mismatch samples | at most 80 e | 33.6 e | 33.8 e | 36.2 e | 49.8 e | 43.8 e | met |
| Input-referred noise at 70 C, estimate from .noise and kTC | at most 70 e | 58.0 e | 60.4 e | 55.7 e | 59.5 e | 60.4 e | met |
| Pre-amplifier gain A12 at the decision, worst of 4 points | at least 50 | 53.5 | 54.5 | 52.1 | 52.1 | 54.5 | met |
| Reset and offset sampling settled to 0.1 %, band of each node | at most 1 us | 0.998 us | 0.998 us | 0.998 us | 0.998 us | 0.746 us | met |
| Error stored at the oos2 release, share of the reset step (project row) | at most 0.1 % at ss_cold | 0.024 % | 0.012 % | 0.048 % | 0.018 % | 0.026 % | met |
| Time at which the stored state reaches 0.1 %, printed | | 0.80 us | 0.80 us | 0.90 us | 0.77 us | 0.84 us | |
| Whole pixel with the sequencer, wrong decisions of 3 cycles | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Test-mode threshold against direct injection | at most 10 % | 0.013 % | 0.011 % | 0.050 % | 0.070 % | 0.024 % | met |
| Pixel power | at most 10 uW | 6.23 uW | | | | | met |
| Model 50 % point against the transistors' threshold | at most 15 e | 1.20 e | 1.33 e | 1.79 e | 1.22 e | 1.05 e | met |
| Secant threshold against an 8-step bisection, 5 samples (project row) | at most 2 e | | | | 0.31 e | | met |
| Stage-1 time constant in the reset configuration (project row) | at most 85 ns | | 86.6 ns | | | 89.1 ns | missed, pending |
| Stage-2 time constant in the reset configuration (project row) | at most 57 ns | | 93.2 ns | | | 93.3 ns | missed, pending |
| Recovery of the ibias line after a 100 ke hit (project row) | at most 140 ns | | 72.5 ns | | | 85.6 ns | met |
| Sequencer testbench, failed checks | 0 | 0 | | | | | met |
| Sequencer outputs unknown after reset | 0 | 0 | | | | | met |
| Sequencer in the stock flow, routing violations | 0 | 0 | | | | | met |
| Sequencer setup slack at 5 % derate, slow and fast | at least 0 ns | 76.48 ns, 78.53 ns | | | | | met |
| Sequencer hold slack at 5 % derate, slow and fast | at least 0 ns | 0.446 ns, 0.187 ns | | | | | met |

The settle row's bench judges each node against 0.1 % of its own voltage and
cannot see what the oos2 release stores, so the project row beside it holds
the stored error itself, against the step that the reset removes at o2p -
o2n, after an empty cycle and after a 100 ke hit. Of the stretch rows, the
spread of 40 e is missed at ff_hot_low (49.8 e) and ss_hot_low (43.8 e) and
met at the other corners, and the noise of 50 e is missed at every corner. The
drawn core is 56.60 um by 82.59 um (4,675 um2), DRC clean and LVS matched in
`signoff run signoff/garpix_core.toml`, whose extracted gain row gives 52.1
at worst. The input block garpix_input has a configuration of its own,
signoff/garpix_input.toml, whose test-mode row waits for the block's layout.

Rows that are not met, and parts that are not built, are listed with their
reasons in signoff/pending, which CI prints. The two time-constant rows are
missed after three recorded attempts (doc/failures.rst, section 1.16), and the
stored-error row they were set for is met without them.

## 3 Sign-off

The project needs the machine's `signoff` command, which runs every bench at
every corner, holds each figure to its limit and compares the locked limits.
Only its last line `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has passed everything that is not on the pending list.

## 4 Use

`make` draws the core, builds the sequencer for ngspice's d_cosim and runs the
whole pixel with the sequencer at the typical corner, printing whether the
1000 e cycle was counted and the empty cycles were not.

`make test` runs the project's own tests (the bench measure code on
behavioural stand-ins) and then `signoff run` on every configuration in
signoff/.

The longer records are make targets, and their results are given in the
datasheet (doc/datasheet.rst) with the run that made each.

| Target | Record |
|---|---|
| `make layout`, `make layout-check`, `make layout-plot` | the core's GDS in build/, its DRC and LVS, and doc/garpix_core_layout.png |
| `make crossings` | the shortest benches at the crossings of the ranges (doc/crossings.rst) |
| `make storage-range` | stage imbalance at storage against the linear range, 300 samples |
| `make headroom` | lower-side pair VDS at storage, 30 samples at the low-supply hot corners |
| `make spread-check` | the spread bench against an 8-step bisection on five samples |
| `make leakage` | threshold shift at ff_hot under 0.1 pA and 1 pA of sensor dark current, and the function bench at 1 pA |
| `make scurve` | hit fraction at nine charge steps across the typical threshold, 40 cycles a step, beside the model's curve (build/records/scurve_tt.csv and scurve_tt_phi.csv) |
| `make model-range` | the model's threshold against the transistors' from 200 e to 3000 e at tt |
| `make model-spread` | the model's spread over 300 samples of the latch offset in place at ff_hot_low |
| `make model-curve` | the model's S-curve at the five corners (build/records/scurve_model_CORNER.csv) |
| `make late-hit` | the threshold charge with the sensor pulse arriving later in the cycle, at tt and ss_cold |
| `make plots` | the datasheet's plots in doc/, drawn by scripts/plot_datasheet.py from fresh bench runs (needs matplotlib) |
| `make sequencer` | the sequencer's self-checking bench and its reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow in build/flow, timed at the slow and fast corners |

The tools used are ngspice 45 with d_cosim, Icarus Verilog 13, KLayout 0.30
with the kit's PCells, Yosys 0.69 with read_slang, OpenROAD with the stock
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and `signoff`, with the IHP
SG13G2 kit under `$PDK_ROOT`.

## 5 Contents

The source folders are listed in the table below.

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, garpix_pixel.spice on top |
| layout/ | the klayout.db script that draws garpix_core, and its plot |
| rtl/ | sequencer and its d_cosim wrapper |
| model/ | the Python model of gain, threshold, noise and spread, and the command bench that fits it at a corner |
| tb/ | the sequencer's self-checking bench with a behavioural pixel, and its reset test |
| flow/ | the sequencer's stock-flow configuration, constraints and timing script |
| bench/ | ngspice testbenches, their shared measure includes, and records.toml for the long records |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | tests of the measure code and the figure reader with stand-in decks, logs and benches in tests/cases, and the planted faults in tests/faults |
| scripts/ | comparison of the threshold search against a bisection, the sequencer bench wrapper, the figure reader, the leakage table, the S-curve pulses and table, and the datasheet plots |
| doc/ | the datasheet with its plots, design review findings, design failures, crossings, run times |
