* function.sp : whole pixel run by the sequencer in d_cosim
* ==============================================================================

.param vdd = 1.2
.include pixel_fixture.spice

* probe charge in cycle 0
* vstep keeps the fixture's 1 mV until the stop.
.param qsig = {470*qe}

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* Node lists run from the most significant bit of each vector. rst, eq, oos1
* and oos2 arrive inverted, so the operating point sees them high. Only the low
* four bits of the hit count are read.

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/garpix_seq_cosim.vvp"]
aseq [hit_d test_d]
+    [~rst_d ~eq_d ~oos1_d ~oos2_d strobe_d thr_d inj_d count15 count14 count13 count12
+     count11 count10 count9 count8 count7 count6 count5 count4 count3_d count2_d
+     count1_d count0_d] sequencer

.model test_off d_pulldown
atest test_d test_off

* phase drivers
.model phase_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
aphase [rst_d eq_d oos1_d oos2_d strobe_d thr_d inj_d] [rst_s eq_s oos1_s oos2_s strobe_s thr_s inj_s] phase_driver

rrst     rst_s    rst    1k
req      eq_s     eq     1k
roos1    oos1_s   oos1   1k
roos2    oos2_s   oos2   1k
rstrobe  strobe_s strobe 1k
rthr     thr_s    thr    1k
rinj     inj_s    inj    1k

* hit receiver
.model hit_receiver adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
ahit [hit] [hit_d] hit_receiver

* count readout
.model count_reader dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
acount [count3_d count2_d count1_d count0_d] [count3 count2 count1 count0] count_reader

* ------------------------------------------------------------------------------
* Sensor charge
* ------------------------------------------------------------------------------
* 1000 e in cycle 2, 3 us after the cycle start.

.param qhit = 1000
isignal  0 in pulse(0 {qhit*qe/2u} 23u 10n 10n {2u - 10n} 1)

.include function_count.spice
.end
