* ==============================================================================
* garpix_core.spice : two pre-amplifier stages, offset storage and latch
* ==============================================================================
* The cap_cmim top plate (PLUS) faces the floating storage nodes, so the bottom
* plate parasitic loads the driven stage outputs instead of the divisions.

.subckt garpix_core in vthr vcm vcml eqa oos1a oos1b oos2a oos2b clk hit vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------

Xstage1 in   vthr o1p  o1n  tail1 vbn vbp vdd vss preamp_stage ntail=8 nbleed=12 npair=4 wload=0.7u lload=14u  $ 2 uA, a 1.92 um2 pair for a stored offset inside the linear range

* The band limit of the integration configuration is the gate capacitance of
* the diode loads, about 50 fF on each output, with the drawn wiring, which puts
* the stage-1 pole near 4 MHz once Cc1 floats. A separate CL1 only slowed the
* reset settling.

* clamp and equalizer
* A hit drives one output to vdd, where only a quarter of the branch current
* pulls it back. The clamp diodes hold the two outputs within about 0.3 V of
* each other, and with the loads sharing the fixed remainder of the tail current
* the common mode then stays within about 50 mV of its balanced level. The eq
* switch removes the difference, so no output is pulled to a rail.
Xeq1    o1p  eqa  o1n  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 0.3 pF shorted in a few ns, the lower output is always its source
Xclp1   o1p  o1p  o1n  vss sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ carries the 0.75 uA of a saturated branch near 0.3 V and is off at balance
Xcln1   o1n  o1n  o1p  vss sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches Xclp1

* ------------------------------------------------------------------------------
* Stage-1 offset storage
* ------------------------------------------------------------------------------

Xcc1p   i2p  o1p  cap_cmim w=9.66u l=9.66u   $ 140 fF, division near 0.87 with the compact core's 3 fF of wiring, and with the loads it sets tau1 in the reset
Xcc1n   i2n  o1n  cap_cmim w=9.66u l=9.66u   $ matches Xcc1p

Xs1pn   i2p  oos1a vcm  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ low resistance at 1.08 V, or Cgd of stage 2 makes an inductive output
Xs1pp   i2p  oos1b vcm  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ equal to the NMOS, so their injection partly cancels
Xs1nn   i2n  oos1a vcm  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches Xs1pn
Xs1np   i2n  oos1b vcm  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches Xs1pp

* At vcm the NMOS channel holds most of the switch charge. Its share on the
* storage nodes moves them in common mode at the oos1 release, Cc1 passes
* that to the stage-1 outputs, and the input pair's Cgd carries it onto the
* floating input but not onto vthr. Dummies on the complementary phases take
* the charge back. They are 0.35 of the switch width, not half: half-width
* dummies overshot at every corner tried, so the storage nodes receive less
* than half of the channel charge at the release.

Xd1pn   i2p  oos1b i2p  vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u  $ takes back the share of the Xs1pn channel that reaches i2p
Xd1pp   i2p  oos1a i2p  vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u  $ equal to Xd1pn; its gate falls as that of Xd1pn rises, so their overlap feedthrough opposes
Xd1nn   i2n  oos1b i2n  vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u  $ matches Xd1pn
Xd1np   i2n  oos1a i2n  vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u  $ matches Xd1pp

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------

Xstage2 i2p  i2n  o2p  o2n  tail2 vbn vbp vdd vss preamp_stage ntail=8 nbleed=12 npair=2 wpair=0.9u wload=0.7u lload=14u  $ 2 uA for a fast reset, 1.44 um2 keeps the input small against Cc1, two fingers a side for one cross-quad

* clamp and equalizer
Xeq2    o2p  eqa  o2n  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as Xeq1
Xclp2   o2p  o2p  o2n  vss sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as Xclp1
Xcln2   o2n  o2n  o2p  vss sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches Xclp2

* ------------------------------------------------------------------------------
* Stage-2 offset storage
* ------------------------------------------------------------------------------

Xcc2p   lp   o2p  cap_cmim w=8.95u l=8.95u   $ 120 fF against the latch pair at the strobe, division near 0.87
Xcc2n   ln   o2n  cap_cmim w=8.95u l=8.95u   $ matches Xcc2p

* At 1.08 V both halves see only 0.48 to 0.6 V of gate drive at vcml, so a
* 0.3 um gate sat in weak inversion near 220 kohm at ss_cold and its resistance
* followed each sample's VT. The injection of the wider gates is common mode.

Xs2pn   lp   oos2a vcml vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ conducts at ss_cold, 0.1 fC of channel charge is about 1 mV on Cc2
Xs2pp   lp   oos2b vcml vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ equal to the NMOS, so their injection partly cancels
Xs2nn   ln   oos2a vcml vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches Xs2pn
Xs2np   ln   oos2b vcml vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches Xs2pp

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

Xlatch  lp   ln   clk  hit  dn   dp   vdd vss latch

.ends garpix_core
