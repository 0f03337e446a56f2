.. ==============================================================================
.. failures.rst : design failures met, with cause and fix
.. ==============================================================================

========================
garpix Design Failures
========================

Each entry below is a failure met while the pixel was built, with its cause
and the fix now in the design, or its status where it is still open.
The figures of sections 1.1 to 1.8 come from plain ngspice runs of each block
on its own, at the corner named, made on 2026-12-21 while the block was
designed. Their decks were scratch files and are not kept. Unless an entry
names its own run, the figures of section 2 come from the project's benches,
run on 2026-12-21 by `signoff run signoff/garpix.toml` at commit 2bc54f0, or
by `make spread-check` for section 2.6. Sections 1.9 to 1.19 and 2.22 to
2.23 name the run of each figure.

1 Circuits
==========

1.1 Input leakage of a transmission-gate reset
-----------------------------------------------

The input reset was first a transmission gate. Its PMOS half put 0.44 pA on the
input node at ff, 70 C (0.27 pA of gate-overlap tunnelling and 0.17 pA of
gate-edge junction leakage), over four times the 0.1 pA budget of the input.
The reset is now an NMOS alone (0.15/0.13 um). It always pulls the input down
to vreset, its source, so it keeps 0.63 V of gate drive at 1.08 V, and the
leakage it adds is 0.047 pA at 70 C. The rstb pin of garpix_input is unused.

1.2 Memory offset of the latch
------------------------------

The NAND SR latch was first driven straight from the StrongARM nodes dn and dp.
The NAND input capacitance depends on the held state, and the latch lost about
0.5 mV of input in either direction to the previous decision. Isolation
inverters of 0.3 um, whose load does not depend on the held state, now sit
between the StrongARM and the SR latch.

1.3 Test capacitor below the minimum MIM area
---------------------------------------------

A 1.14 x 1.14 um Ct has 1.2996 um2, under the 1.3 um2 minimum area of one
cap_cmim device. Ct is 1.15 x 1.15 um (2.17 fF typical).

1.4 Threshold selector resistance
---------------------------------

A 12 um NMOS in the vthr selector read 0.97 kohm at ss, which left nothing of
the 1 kohm allowed for the selector and the bench source together. The NMOS is
20 um and the selector reads 0.58 kohm at ss, 1.08 V, 0 C.

1.5 Bleeder current set by an unmatched mirror
----------------------------------------------

The NMOS mirror that feeds the PMOS bleeder diode first sat at 0.5 V of drain
voltage against 0.22 V on the reference diode. Its output conductance is high
even at L = 4 um, so the bleeders carried about 18 % too much, the diode loads
fell to 30 to 50 nA and the stage gain ran away. A stacked diode (Xstk) now
biases a cascode (Xcas) that holds the mirror drain at vbn.

1.6 Ringing of the stage-2 outputs at ss_cold
---------------------------------------------

In the reset configuration the 0.3 um oos1 transmission gates at 1.08 V, with
the Cgd of the stage-2 pair, made the stage-2 output inductive, with a 25 %
impedance peak near 1 MHz. The oos1 gates are 1 um wide.

1.7 Tail current against the reference
--------------------------------------

The tail's drain sits at vreset less the pair's VGS, while the reference diode
sat at vbn, and the two moved apart over the corners. The tail current was
10 % low at ss_cold and 10 % high at ff_hot, which moved the diode-load current
by about 40 %, and at 1.08 V and 70 C the load VSG rose to 0.78 V and left the
stage-1 pair 76 to 116 mV of VDS. garpix_bias now holds a replica tail unit
whose drain is set by one stage-1 pair finger gated at vreset, and the bleeder
reference diode carries that replica's current, so the bleeders carry 3/4 of
the real branch current at every corner. The bias has no loop and no second
stable state. The ibias line is the tail gate line itself.

1.8 Gate leakage of the input pair (open)
-----------------------------------------

The input pair (2.4/0.8 um, sized for a 4 mV offset) draws gate tunnelling
current from the input node: 0.21 pA at tt, 27 C, 0.26 pA at tt, 70 C and
0.63 pA at ff_hot, against the 0.1 pA budget of the input. At ff_hot the input
drifts by 10 uV/us, about 34 e over the 8.8 us from the oos2 release to the
strobe. It shifts every pixel's threshold by about the same amount, and it is
counted as settling by the settle bench at ff_hot (section 1.9). The leakage
scales with gate area, so it trades against the pair offset.

1.9 Settling after a full-scale hit
-----------------------------------

After a 100 ke hit the stage-1 outputs start the reset far from their balance
point, and in the first cut they took about 1.7 us to reach 0.1 % of their
value. The settle bench now compares every node at the sequencer's own ticks
with a cycle after an empty one and with a cycle whose reset phases last 3 us
(section 2.12). The attempts, each run with `signoff sim signoff/garpix.toml
settle --corner tt` on 2026-12-21, are listed below.

1. An eq tick that pulled every stage output to ground (commit a0dad72). The
   common mode then rose back with the diode loads' own time constant of about
   180 ns, so at the rst release the stage-1 outputs were still 0.2 V from
   balance. Through the pair's Cgd they moved the floating input by 2.9 mV,
   the tails fell to ground and kicked the vbp line by 20 mV. Replaced by the
   clamp and equalizer of section 1.11.
2. Output clamps with a differential eq switch, and tail units of 4/2 um
   (commit e5d2f33). The outputs no longer reach a rail, but the vbp line
   recovered from the kick of the hit with a time constant of about 160 ns,
   and the latch inputs kept 2.3 mV of the hit at the strobe. settle_us read
   9.8 us.
3. Bleeders and their reference at L = 4 um (commit a88c94a), tail units of
   4/4 um, loads of 0.7/14 um without CL1, and stage 2 at 2 uA (commit
   b66e252). The memory of the hit on the latch inputs falls to 0.25 mV and the
   stage outputs are inside their band at the oos2 release. settle_us reads
   0.998 us at ff_hot_low and ss_hot_low and 9.8 us at tt, ss_cold and ff_hot
   (`signoff run signoff/garpix.toml` at commit b66e252).

On the extracted core (`make signoff` at commit 21d92e4) settle_us is 0.998 us
at ff_hot_low and 9.8 us at tt, ss_cold, ff_hot and ss_hot_low, and every node
but lp and ln is inside its band by the oos2 release.

The first pass recorded that the latch inputs missed their band in common mode
only and that lp - ln agreed with the 3 us reference within 0.02 mV. That was
wrong. The settle bench of the same extracted core, rerun with the waveforms
of both cycles written out (`signoff sim signoff/garpix.toml settle --corner
ss_cold` at commit 5d8cb45), puts lp - ln at the strobe -2.40 mV (-14.9 e)
away from the cycle after an empty one, and a second rerun with the rst
release at 200 ns puts it -30.5 e away from the 3 us cycle at ss_cold and
-9.1 e at tt (commit e2f960d). The miss was differential: stage 2 was still
moving after oos2, and what it moved reached lp and ln. The bench now prints
both differences in electrons, settle_memory_e against the empty cycle and
settle_residue_e against the 3 us cycle (section 2.21).

The second pass redrew the core compactly and reset the settling budget
(section 1.16). Its attempts, each run with `signoff sim signoff/garpix.toml
settle --corner CORNER` at the corner named, are listed below.

4. Cc1 of 140 fF, Cc2 of 120 fF, no CL2, oos2 gates of 1 um, a bias reference
   of four tail units at 1 uA and rst released at tick 2 (commit dd61a55), on
   scratch copies of the schematic core with the compact wiring estimated as
   capacitors (15 fF on each stage output, 3 fF on each storage node). The row
   is met at all five corners (0.754 to 0.998 us), with settle_memory_e 0.50 e
   and settle_residue_e 0.68 e at ss_cold.
5. The first drawn compact core (commit f61e19e), extracted. settle_us reads
   9.8 us at ss_cold with settle_residue_e 4.29 e: at the oos1 release o1p -
   o1n is still 0.335 mV from the 3 us cycle, and o2 still has 0.67 mV to
   move at the oos2 release. Its p and n nets then differed by up to 0.84 fF,
   and the next layout rounds matched them within 0.1 fF.
6. The matched compact core (commit 99eafd9) kicked its bias lines at every
   oos1 release (section 1.17): settle_residue_e read -390 e at ss_cold and
   the spread row 80.5 to 139.9 e (CI run of commit d60402e). With the oos1
   phases kept off the bias lines (commit df2a047) the row is met at all five
   corners on the extracted core: settle_us 0.998 us, settle_memory_e 0.13 e
   (ff_hot_low) to 0.95 e (tt) and settle_residue_e 1.79 e (ff_hot_low) to
   3.40 e (ff_hot).
7. `make crossings` on that core (commit 38df67a) missed the row at ss, 1.32
   V, 0 C (bench/records.toml corner ss_high_cold): lp ended 0.65 mV from the
   3 us cycle against its 0.55 mV band, ln 0.38 mV, with settle_residue_e
   2.50 e. Stage 1, still settling from the rst kick after the oos1 release,
   moved i2p - i2n 0.26 mV more than in the 3 us cycle, so stage 2 stored
   o2p - o2n 2.6 mV away from that cycle's, and the threshold step from that
   operating point gave the latch inputs another common mode through the
   square-law loads. An oos1 release at tick 5 (the same bench on a copy with
   tick_oos1 at 500 ns, `signoff sim bench/records.toml settle --corner
   ss_high_cold`) took settle_residue_e to 0.12 e but left 6.6 mV of stage-2 imbalance stored and both latch inputs
   outside their band (0.79 and 0.90 mV). The rst release now comes at tick
   1 with eq's (commit 19e5590), which gives stage 1 500 ns before oos1: the
   row is met at ss_high_cold (settle_residue_e 2.99 e) and at the five
   corners, 0.998 us each, with settle_memory_e 0.25 e (ff_hot_low) to 0.97
   e (tt) and settle_residue_e 1.70 e (ff_hot_low) to 3.34 e (ff_hot).

The band that gave those 0.998 us could not see what the oos2 release
stored (section 2.22). On the same core the release stored 0.38 % of the
reset step at ss_cold, which sections 1.19 and 2.22 record and mend.

1.10 Pair headroom at 1.08 V and 70 C
-------------------------------------

With the replica bias and loads of 0.7/14 um (their VSG is lower than the
first cut's 0.3/12 um, whose narrow width raised it by about 0.1 V), the pair
VDS at storage is 0.22 to 0.26 V at the 1.08 V, 70 C gain points without
mismatch. `make headroom` (30 mismatch samples at ff_hot_low and ss_hot_low,
run on 2026-12-21 at commit 73195e1 with bench/headroom.sp) gave the figures
below for the lower side of each pair, with mean and standard deviation taken
from the 30 run logs of each corner.

.. list-table::
   :header-rows: 1

   * - Pair
     - Corner
     - Mean
     - Sigma
     - Least sample
     - Mean less 3 sigma
   * - stage 1
     - ff_hot_low
     - 0.212 V
     - 16 mV
     - 0.170 V
     - 0.165 V
   * - stage 1
     - ss_hot_low
     - 0.214 V
     - 16 mV
     - 0.173 V
     - 0.165 V
   * - stage 2
     - ff_hot_low
     - 0.228 V
     - 20 mV
     - 0.192 V
     - 0.168 V
   * - stage 2
     - ss_hot_low
     - 0.228 V
     - 21 mV
     - 0.192 V
     - 0.165 V

On the extracted core (`make headroom` at commit 21d92e4) the means are 0.214
to 0.215 V (stage 1) and 0.201 to 0.224 V (stage 2), with sigmas of 24 to
28 mV, so mean less three sigma is 0.141 to 0.142 V and 0.128 to 0.139 V, and
the least samples are 0.161 V and 0.143 V. The drawn wiring adds about 20 fF to
each stage-1 output, so stage 1 moves further between ticks 6 and 10 and
stage 2 stores a larger imbalance. The 6 UT aimed for (0.177 V at 70 C) with a
three-sigma offset is missed by about 10 mV on the schematic and 35 to 50 mV on
the extracted core. The budget is set
by the input levels, which are fixed references: the pair VGS moves by 130 mV
from ss at 0 C to ff at 70 C, and the tail already sits at its 0.10 V
saturation voltage at ss_cold, so vreset and vcm cannot move down. Lower-VSG
loads cost gain (in a plain ngspice run of stage 1 alone at ss, 1.08 V, 70 C,
not kept, a 1/24 um load gave 33 mV less VDS than 1/20 um for 2 % more gain).
Gain is held instead (A12 of at least 58.5 at the 20 gain points), and the
spread row, whose samples carry these offsets, is met.

On the compact core (`make headroom` on 2026-12-22 at commit 19e5590) the
means are 0.212 to 0.213 V (stage 1) and 0.225 to 0.233 V (stage 2), with
sigmas of 21 to 25 mV, so mean less three sigma is 0.149 to 0.150 V and 0.152
to 0.161 V, the least samples are 0.171 V and 0.163 V, and 4 of 120 samples
lie below 0.177 V. The target stays listed in signoff/pending.

1.11 Clamp and equalizer
------------------------

A hit drives one output of each stage to vdd, where only a quarter of the
branch current pulls it back. Two anti-parallel NMOS diodes (1/0.5 um) between
the outputs of each stage now hold them within about 0.3 V of each other, and
the eq switch shorts them for the first tick. With the loads sharing the fixed
remainder of the tail current, the common mode after a hit stays within about
50 mV of balance, and no node is pulled to a rail.

1.12 Gain at 1.08 V and 70 C
----------------------------

With the replica bias and the 2 um2 latch pair, A12 was 52.9 at tt, 70 C,
1.08 V, because the latch pair at the strobe divided Cc2 down to 0.80. The latch
pair is 1/1 um (div2 0.87 to 0.90), the stage-2 pair has three 0.6 um fingers
(div1 0.91 to 0.93) and its load runs at the stage-1 current density, which
gives A12 of 58.5 at ff, 70 C, 1.08 V, against the 50 of the gain row and the
60 aimed for. The smaller latch pair raises the spread to 33 to 45 e.

1.13 Common mode of the reset step at the stage-2 outputs
---------------------------------------------------------

With tail units of 4/2 um the stage-2 outputs kept 0.8 mV of the hit at the
strobe, because a common-mode step at the stage inputs passed to the outputs
through the tails' output conductance. Tail units of 4/4 um brought this down
to 0.1 mV. Their PSP saturation voltage is 0.104 V at ss and 0 C, against the
0.1 V aimed for; it hardly moves with W/L at this current.

1.14 Storage-node wiring of the first drawn core
------------------------------------------------

The first drawn core gave an extracted A12 of 50.6 at ff, 70 C, 1.08 V, against
58.9 on the schematic, because the routes of the storage nodes carried
14.6 to 17.4 fF (i2p, i2n) and 11.3 to 14.4 fF (lp, ln) against the 0.5 fF
estimated, and the capacitive divisions fell to 0.86 and 0.80. Placing the
storage switches beside their pairs cut only 1 to 1.5 fF, because a row
floorplan with long spines cannot bring about 90 um of storage route down to
the 35 um that 5 fF allows. Cc1 is now 250 fF and Cc2 150 fF, which gave 56.0
on the same layout (`signoff sim signoff/garpix.toml gain --corner ff_hot` on
2026-12-21 at commit 36fce57).

1.15 Asymmetric latch layout
----------------------------

On the first drawn core the latch nodes were routed on tracks with different
neighbours, so clk coupled 1.83 fF into dn and 0.46 fF into dp, and dn, dp,
xn and xp differed by 1.6 to 2.8 fF. The pixel threshold moved from 500 e to
830 to 990 e, the spread row read 50 to 103 e, the function row missed one
decision at ff_hot_low and the testmode row read 11.7 % at ff_hot
(`make signoff` on 2026-12-21 at commit 36fce57). The layout script now draws
the left half of the core and mirrors it about a vertical axis, with every p
and n net on mirrored devices and tracks, clk and the eq switches on the axis,
and the input pairs as cross-quads. Every listed pair now matches within 0.1 fF
and so does its coupling to clk. Without mismatch the extracted threshold is
514 e against a latch-input crossing of 515 e (`signoff sim` of the spread
bench at tt with no samples, run on the new layout before commit cbad194). The
mirrored floorplan adds about 20 fF of wiring on each stage-1 output and 2 to
4 fF on lp and ln, and the extracted A12 at ff, 70 C, 1.08 V is 54.2. Only the
SR latch's qt and qc still differ (2.8 fF), because the output buffer hangs
on qc alone.


1.16 Stage time constants of the compact core (open)
----------------------------------------------------

The second pass set a settling budget: stage 2 in the reset configuration (o2
on Cc2 to vcml) at 57 ns or less, stage 1 after oos1 at 85 ns or less, and
the ibias and vbp lines back from a 100 ke hit within 140 ns, at ss_cold and
ss_hot_low. bench/settle_tau.sp measures them. On the extracted compact core
(`make signoff` at commit 19e5590) tau1 is 86.5 ns at ss_cold and 89.0 ns at
ss_hot_low, tau2 89.3 and 89.7 ns, the ibias line 71.8 and 84.8 ns, vbp 112.9
and 128.1 ns, and one oos2 switch 46.0 and 24.1 kohm (220.7 kohm at ss_cold
with the 0.3 um gates of the first pass). The ibias row is met by the bias reference of four tail
units at 1 uA. Three levers were tried on scratch copies of the schematic core
with the compact wiring estimated (commit dd61a55, `signoff sim` of
settle_tau, noise and gain at ss_cold and ff_hot_low):

1. Stage-2 loads of 0.5/10 um: tau2 86 ns, but the load gate that sets the
   noise pole shrinks and the noise estimate rises by 4.7 e to 62.3 e.
2. Cc1 of 120 fF: tau1 80.7 ns, but A12 at ff, 70 C, 1.08 V falls from 55.5
   to 53.9.
3. Every stage current 1.25 times, with pair, tail, bleeders and load scaled
   together: tau1 76 ns and tau2 83 ns for 1.2 uW more, with
   settle_residue_e 1.03 e.

None reaches 57 ns for stage 2 without giving up noise or gain. The settle
row's band was met at all five corners without them (section 1.9), but the
error that the oos2 release stored was not, because the oos1 release kicked
the bias lines and the floating input (section 1.19). Once that release is
quiet, 400 ns between the oos1 and oos2 releases is 4.5 of these time
constants and enough, and both time-constant rows stay pending.

1.17 Switch phases coupled to the bias lines of the compact core
----------------------------------------------------------------

The first matched compact core ran the oos1a bus under the core on Metal4,
1.65 um from the vbp bus on the same metal, and its oos1 gate feeds on Metal2
0.66 um below the gate line of the stage-2 tail. The extraction gave oos1a
9.9 fF to vbp and 4.2 fF to vbn before the first repair, and 2.02 fF and
0.90 fF after it, against 0.28 and 0.30 fF for its complement oos1b, so at
every oos1 release the falling oos1a pulled the bias lines down far more than
the rising oos1b pulled them up. In the settle bench at ss_cold (`signoff sim
signoff/garpix.toml settle --corner ss_cold` on the layout of commit d60402e
after the first repair) vbp fell 7.6 mV and ibias 0.68 mV at
the release, the stage-1 outputs rose about 20 mV in common mode, and because
the rst kick leaves stage 1 15.5 mV off balance its two sides answered
differently: stage 2 still moved 13 mV differentially at the oos2 release,
settle_residue_e read -45.6 e and settle_us 9.8 us. A grounded Metal4 line
now parts the vbp and oos1a buses, and the stage-2 tail takes its gate from
the top and sits 0.6 um higher, which leaves oos1a 0.20 fF to vbp and 0.35 fF
to vbn, against 0.26 and 0.18 fF for oos1b (commit df2a047, where
settle_residue_e at ss_cold is 2.27 e). An intermediate layout with 0.55 fF
more from oos1a to vbn than from oos1b missed the band of lp at tt by 0.06 mV
(settle_residue_e 3.77 e, `signoff sim signoff/garpix.toml settle --corner
tt`); its run deck rerun in ngspice with that one extracted capacitor set
equal to oos1b's put lp inside its band with settle_residue_e 2.70 e, and
the tail was moved.


1.18 Storage-node wiring of the compact core (open)
---------------------------------------------------

The compact core aims at 3 fF of wiring or less on each storage node (i2p,
i2n, lp, ln). Each layout round was rebuilt and extracted on 2026-12-22 at the
commit named, with `signoff extract` and layout/core_wiring.py as `make
layout-check` runs them (its DRC was not rerun for the older rounds):

1. The first hand-placed core (commit 035e443), 72.00 by 55.55 um: 8.6 to 8.9
   fF on i2p and i2n and 7.0 to 7.1 fF on lp and ln, with the p and n nets up
   to 0.84 fF apart on the stage outputs.
2. Pair columns at the mirror axis and the capacitors beside them (commit
   eb4735d): 5.4 fF and 5.5 fF, every pair within 0.04 fF.
3. Switch sources taken out on the far side of the storage line, and each
   lower pair gate set level with its top-plate exit (commit e02ba04): 5.0 fF
   and 5.1 fF.
4. Top-plate exits raised and their Metal5 islands shrunk (commit 3fa2517):
   4.7 fF and 4.9 fF, which the later rounds kept (4.73 and 4.74 fF, 4.90 and
   4.91 fF at commit df2a047).

Of the 4.7 fF on i2p, 2.65 fF is to ground, 0.82 fF to o1p, which is the
capacitor's own bottom plate and lies in parallel with Cc1, 0.35 fF to i2n and
0.28 fF to vcm; lp has 2.67 fF to ground and 0.96 fF to o2p. The extracted
divisions stay at 0.86 (a1 0.859 and a2 0.860 at ff, 70 C, 1.08 V), and the
gain row is met, so the miss is listed in signoff/pending and not mended. The
charge dummies of section 1.19 take 0.87 fF more (5.60 and 5.61 fF on i2n and
i2p, `make layout-check` at commit bf8966b).

1.19 Error stored at the oos2 release
-------------------------------------

The settle row's band (section 2.22) read 0.998 us at every corner while the
oos2 release still stored an error that had not settled. The settle bench now
also runs the cycle with oos2 held closed to 5 us and gives the error that
the real release stores at o2p - o2n as a share of the reset step, and the
time at which the stored state reaches 0.1 % (`signoff sim
signoff/garpix.toml settle --corner CORNER` at the commit named).

On the compact core of commit 42c6496 the release stored 0.38 % of the
100 mV step after an empty cycle and 0.10 % of the 425 mV step after a 100 ke
hit at ss_cold, and the stored state reached 0.1 % at 1.25 us. lp - ln at the
strobe lay 2.1 e (after the empty cycle) and 2.4 e (after the hit) from the
held cycle. The oos1 release kicked vbp up by 0.25 mV and ibias down by
0.11 mV, because the extraction coupled oos1a 0.20 fF to vbp and 0.35 fF to
vbn against 0.26 and 0.18 fF for oos1b. While vbp recovered (113.5 ns in the
settle_tau bench) the bleeder current moved the stage-1 output common mode,
and the input pair's Cgd carried it onto the floating input but not onto
vthr, whose line holds it. in - vthr moved by up to 16 uV, and o2p - o2n was
still 0.38 mV from its settled state at the release. In plain ngspice runs of
the bench's own deck at ss_cold (not kept), a 1 uF capacitor on both vbp and
ibias, or the four couplings set to their means, took the share to 0.033 % at
most, which placed the cause on the bias lines. Two changes mend it.

1. Grounded Metal3 lines on both sides of the oos1 trunks, the outer one
   going on between the vbn and vbp buses, and a grounded Metal2 line over
   the oos1a feed where it passes the stage-2 tail (commit 7c8689f). oos1a
   and oos1b now couple 0.113 fF each to vbp and 0.134 and 0.133 fF to vbn.
   The share fell to 0.073 % at ss_cold and 0.084 % at tt, and to 0.125 % at
   ff_hot, where the stored state reached 0.1 % only at 1.03 us. What moved
   the input now was the switches' own charge. At vcm the NMOS channel holds
   most of it, its share on the storage nodes moved them in common mode, Cc1
   passed that to the stage-1 outputs (1.8 mV of common mode at tt), and
   in - vthr dipped by 40 uV at the release.
2. Charge dummies on every stage-2 input, an NMOS on oos1b and a PMOS on
   oos1a of 0.35/0.13 um each, beside the well tap of the switches (commit
   bf8966b). In plain ngspice runs of the deck with the dummies added to the
   extracted netlist of commit 7c8689f (not kept), half-width dummies
   overshot to -0.034 % at tt and -0.036 % at ss_cold, so the storage
   nodes receive less than half of the channel charge. The drawn 0.35 um
   dummies gave -0.001 to -0.048 % at the five corners and at ss, 1.32 V,
   0 C, with the stored state at 0.1 % by 0.90 us at the latest, and 0.006 to
   0.050 % on three mismatch samples at ss_cold.

On the core with both changes (`.ci/run` on a clean clone of commit 0175da1)
the release stores 0.012 % of the step at ss_cold and 0.018 to 0.048 % at the
other four corners, and the stored state reaches 0.1 % by 0.80 us at ss_cold
and by 0.90 us at worst. lp - ln at the strobe lies 0.31 e (after the hit) and
-0.06 e (after the empty cycle) from the held cycle at ss_cold. At ff_hot and
ff_hot_low the same reading is -0.3 to -1.8 e while o2p - o2n at the release
lies within 0.05 % of its settled state, because the held cycle takes its
threshold step from an operating point 4 us further along the leakage ramp.
settle_residue_e, lp - ln at the strobe against the 3 us cycle, fell from
1.70 to 3.34 e to -0.85 to 0.85 e.

The dummies add 0.87 fF of wiring to each stage-2 input (section 1.18) and
gate and junction capacitance beside it, which lowers A12 at ff, 70 C,
1.08 V from 53.39 to 52.09 in the same run. The spread row rose from 29.6 to
43.9 e to 33.6 to 49.8 e, because the four devices shift the mismatch draws
of the devices after them in the extracted netlist. Appended at the end of
the netlist of commit 7c8689f instead, they move the spread of the same 30
samples at tt from 29.4 to 29.6 e (plain ngspice runs of the spread bench's
decks, not kept).

2 Benches
=========

2.1 Threshold scan with repeated strobes
-----------------------------------------

The first spread bench scanned the charge upward within one cycle and strobed
the latch every 100 ns. The first strobe pulls the floating latch inputs down
by about 100 mV while the channels form, stage 2 recharges Cc2 through its
non-stiff output during the pulse, and the charge stays on the latch inputs.
After the first decision the latch inputs sat 14 mV apart from where they were
(about 70 e at the input), so every later decision of the scan was biased. The
bench now uses full cycles with a single strobe each, and finds the threshold
by a secant on the latch's own imbalance (bench/threshold_secant.spice).

2.2 Operating point with the sequencer in d_cosim
--------------------------------------------------

d_cosim holds every output at 0 for the operating point, so every switch of the
pixel was open and every node came out as nan. The wrapper now sends rst, oos1
and oos2 inverted and the deck inverts them back, so the operating point is the
reset state.

2.3 Sequencer stuck at x in Icarus
----------------------------------

A reset asserted at time 0 made no event that the flops saw. The wrapper's
power-on reset now falls at 1 ns and rises at 10 ns.

2.4 Second transient with d_cosim
---------------------------------

Icarus cannot be started a second time in one ngspice run, so a reset and a
second transient hung. The function bench holds a single transient, and sets
the 500 e threshold at a stop during the reset of its second cycle.

2.5 Ct monitor read 5 % low
---------------------------

The charge drawn by ct_monitor was first integrated over a 2 ns step, which the
10 ns output grid of the transient under-read by 5 %. The step now has 100 ns
edges, and the monitor reads 2.168 fF a unit at tt, equal to the model's area
and edge terms.

2.6 Latch imbalance read before the loads regenerate
-----------------------------------------------------

The spread bench first read the latch imbalance v(dp) - v(dn) when its common
mode fell to 55 % of vdd. On five mismatch samples at tt this differed from an
8-step bisection by up to 6.5 e, always high. Near the threshold the
cross-coupled loads regenerate after that point and can reverse an imbalance
of a few millivolts, so their mismatch was not seen. The bench now times the
regeneration itself (bench/threshold_secant.spice), and the same five samples
agree with the bisection within 0.60 e.

2.7 Time reversal in the Icarus shim
------------------------------------

With a 1 ns Verilog time unit, ngspice retried a rejected step from 1.1 ns
before an edge that Icarus had already passed, and the shim reported a time
reversal, which voids the run. The decisions were right. The wrapper now runs
with a 10 ns time unit, within which the shim accepts such a retry, and every
sequencer edge lies on a 50 ns grid.

2.8 Floating storage nodes in the noise bench
---------------------------------------------

With every switch open, leakage set the DC level of the storage nodes, which
floated to about 0.72 V, so the operating point of .noise was wrong. They are
tied to their storage levels through 1 Gohm anchors. The first anchors were
noisy resistors, whose current noise equals a 60 pA leak and gave a false
72 e, so the anchors are noiseless (noisy=0).

2.9 Power averaged over a stopped transient
-------------------------------------------

An average measure in ngspice accepts a transient that stopped early and
averages the part that ran, so a failed run printed a power figure. The power
bench now prints an error and no figure unless the transient reached 20 us.

2.10 Settle figure without a hit
--------------------------------

When the first cycle ended without a hit, the input never left its settling
band, the reset phase time came out as minus 10 us and the settle figure as
negative, which would meet the limit. A missing stage-2 output node was taken
as settled in the same way. The bench now checks that the first cycle ended in
a hit, that the input left its band and that each stage output sits above
0.1 V, and otherwise prints an error and no figure.

2.11 Unknown count bit
----------------------

A count bit stuck at the bridge's unknown level of 0.5 V adds the same amount
to every count and cancels in the per-cycle decisions, so the function bench
printed no error. Each bit is now checked at every read time, and a bit
between 0.1 and 0.9 gives an error and no figure.

2.12 Settle figure that could pass with a stored error
-------------------------------------------------------

The first-cut settle bench delayed each release until its node had settled and
summed the phase times, so it could pass with phases that the sequencer does
not give. It also read reset time constants from an AC run whose operating
point had the eq switches closed. The bench now runs the sequencer's own ticks
and compares each node with two references, the input, the bias lines and the
stage outputs up to the oos2 release and the latch inputs from there to the
strobe, and the AC figures are gone.

2.13 Bisection without a strobe
-------------------------------

A bisection whose cycles never strobed the latch read no hit in every step and
returned the edge of its window as a threshold. The shared search include now
prints an error when the decisions never change within the window.

2.14 Warnings of a missing vector
---------------------------------

ngspice warns that a vector "is not available or has zero length" and goes on,
while signoff voids such a run. The measure tests now count that warning as an
error.

2.15 Inner nets renamed by extraction
-------------------------------------

The extracted netlist is flat, so a subcircuit's inner net such as
xstage1.tail becomes xstage1_tail, and the gain and spread benches lost their
probes of the tails and of the latch nodes dn and dp. The tails and dn and dp
are now ports of their subcircuits and nets of the core, so they keep one name
in the schematic and in the extracted netlist.

2.16 Threshold far from the latch-input crossing
------------------------------------------------

With the 1 um2 latch pair the latch's offset in place reaches about 100 e, so
at ff_hot_low the threshold of some samples lay more than 80 e from the
prelude's latch-input crossing. The 8-step bisection of the spread check, whose
window was centred on that crossing, then never turned in 2 of 5 samples, and
once the window was centred on the secant's result the secant differed from
the bisection by up to 3.4 e, because its first two cycles sat on the curved
part of the regeneration reading (`signoff sim signoff/garpix.toml spread_check
--corner ff_hot_low --samples 5` on 2026-12-21 at commits cbad194 and 5e43c8c).
The secant now runs a fourth cycle and takes its result between the two cycles
nearest the threshold, and the same five samples agree with the bisection
within 0.94 e (commit 21d92e4). The spread bench takes four full-cycle
transients a sample in place of three.

2.17 Charge per volt read through the input's own drift
-------------------------------------------------------

The first run of the model at tt put its 50 % point 13 e above the
transistors' threshold. The model's residue of an empty cycle at zero
threshold step (-4.77 mV at the latch inputs) did not match the residue that
the threshold cycles implied (-2.75 mV). The cause was in the charge-gain
prelude. The input pair's gate leakage (section 1.8) moves the input by about
-9 e between the two readings of the 470 e probe at tt and by about -27 e at
ff_hot, so the probe read 2.6 % low at tt and the charge per volt 2.6 % high,
and every bench set vstep for about 487 e where it asked for 500 e
(`signoff sim signoff/garpix.toml model --corner tt` on 2026-12-21 at commit
34df0a1 with the model added). The prelude now runs an empty cycle first and
takes its drift from every reading of the probe cycle. It prints the drift as
drift_e, and a stand-in with 0.5 pA leaking off the input keeps its charge per
volt within 1 % (tests/test_bench_measures.py). The model then agrees with the
transistors within 0.9 to 1.4 e at the five corners. The threshold at the
500 e setting reads 522 to 552 e, because the leakage from the oos2 release to
the strobe now counts against the threshold and no longer against the setting.

2.18 Time step at the strobe edge
---------------------------------

The schematic run of the model bench stopped in 2 of 155 runs
(`signoff sim signoff/garpix.toml ... model --schematic` on 2026-12-22 at
commit 8895068). ngspice gave up with a time step too small, naming the node
vreset, 0.6 to 3.5 ns after a strobe: in the fourth cycle of the nominal
secant at ss_cold, whose charge lay within a fraction of an electron of the
threshold, and in the third cycle of mismatch sample 8 at ff_hot, whose
latch-input imbalance was 9 mV. The runs fail, as they must, and the model
prints no agreement at those two corners of the schematic. Every run on the
extracted core completed at every corner, and the sign-off rows run on it.
The cause was not found, and it is not mended.

2.19 Start-up in the power average at ff_hot
--------------------------------------------

The schematic run of the power bench at every corner read 11.81 uW at ff_hot
against 5.29 uW at tt (`signoff sim ... power --schematic` on 2026-12-22 at
commit 8895068). The operating point fails at ff_hot, so the first cycle
starts from ngspice's transient operating point and draws 78 uA for its first
0.5 us and 34 uA up to 2 us, while the second cycle draws 4.88 uA. The bench
averages both cycles from time zero. At tt the two cycles agree within 0.03 %,
so the power row, which the specification holds at tt, is not affected. Not
mended in the bench. The datasheet gives the second cycle alone at ff_hot.

2.20 Layout builds of two faults at once
----------------------------------------

With two planted faults that rebuild the core (stage1_bleeder_count and
storage_cap_half), `make signoff` on 2026-12-22 at commit de4854a failed one
fault's build with "the kit has no PCell nmos", so that fault counted as not
caught. The kit's PCell library writes each preprocessed module to the
temporary folder under a fixed name and deletes it after loading, and the two
builds ran at the same time in their own copies of the project. The layout
rule of the Makefile now gives each build a temporary folder of its own under
build/layout, and every fault builds and is caught (commit f181ab6).

2.21 Charge probe read from numerical noise
-------------------------------------------

With the rst release moved to tick 2, the stand-in of
tests/cases/fail_no_input.sp, whose input ignores the sensor charge, printed a
finite charge per volt, because a few uV of numerical residue on its input
passed for the response to the 470 e probe. The probe normally moves the input
by about 1.2 mV. cin_prelude.spice now takes a change of less than 1 uV as no
reading, prints an error and leaves every figure after it unprinted (commit
15b21d5). The settle bench also printed no differential figure at the strobe,
so its miss could be read as common mode only (section 1.9); it now prints
settle_memory_e and settle_residue_e, lp - ln at the strobe against each
reference in electrons, through the probe's latch-input change per electron.

2.22 Settle band against the node voltage
-----------------------------------------

The settle row's bench judges each node against a band of 0.1 % of its own
voltage to ground, 0.45 to 0.6 mV on the stage outputs, not of the step that
the node settles, and its figure is the last grid point before the oos2
release at which a node lies outside that band. A stage output that is still
moving at the release therefore reads 0.998 us whatever is left of its step,
and 0.38 mV stored at o2p - o2n, 0.38 % of the reset step, read as met at
every corner (`make signoff` at commit 19e5590). The locked row keeps its
criterion. The stored error is printed beside it and held by the row
settle_stored (section 1.19).

2.23 Stopped transients hidden by linearize
-------------------------------------------

The settle bench checked for a transient that stopped early by counting the
points of its linearized plot. linearize fills the grid up to the asked end
with zeros, so the check could never fire, and a stand-in whose held cycles
stop at 13.8 us (tests/cases/settle_stored_stopped.sp) printed a stored share
of 45.5 % from the zeros. The bench now reads the last time of each raw run
(commit 42c6496).

2.24 Latch imbalance read before the common mode falls (open)
--------------------------------------------------------------

In the CI run of commit 0175da1, mismatch sample 26 of the model bench at
ff_hot read a latch offset in place of -54.1 mV, which put the model's latch
sigma there at 11.46 mV (5.57 mV without that sample) and its spread at
67.7 e, against 36.2 e for the spread row. In all four cycles of that
sample's secant the latch imbalance reached 0.1 V before the common mode of dn
and dp fell to 55 % of vdd. The regeneration delay that
bench/threshold_secant.spice reads from those two crossings was then
negative, every cycle read an imbalance near 10 V of the same sign, and the
secant returned 158 e without an error. The same sample in the spread bench
read one such cycle (9.9 V) among four and gave 462 e. The four charge
dummies of section 1.19 added four devices to the netlist, so the same seeds
now draw other mismatch samples, and no sample of the earlier runs had shown
this. A negative delay is not guarded against. Not mended here, and listed in
signoff/pending (secant_delay). The model row is judged on the nominal pixel
(1.79 e at ff_hot) and does not see it.
