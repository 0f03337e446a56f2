* ==============================================================================
* phases.spice : bench phase sources for repeated 10 us cycles
* ==============================================================================
* Each phase comes through a 1 kohm driver with 2 ns edges. Set inj_on = 1 for
* test mode. The strobe timing can be changed for threshold scans.

.param inj_on        = 0
.param tstrobe       = 9.8u
.param strobe_width  = 200n
.param strobe_period = 10u

vrst_s    rst_s    0 pulse({vdd} 0 100n 2n 2n {10u - 100n - 4n} 10u)
veq_s     eq_s     0 pulse({vdd} 0 100n 2n 2n {10u - 100n - 4n} 10u)
voos1_s   oos1_s   0 pulse({vdd} 0 600n 2n 2n {10u - 600n - 4n} 10u)
voos2_s   oos2_s   0 pulse({vdd} 0 1u   2n 2n {9u - 4n} 10u)
vthr_s    thr_s    0 pulse(0 {vdd} 1.1u 2n 2n {8.9u - 4n} 10u)
vinj_s    inj_s    0 pulse(0 {inj_on*vdd} 2u 2n 2n {8u - 4n} 10u)
vstrobe_s strobe_s 0 pulse(0 {vdd} {tstrobe} 2n 2n {strobe_width - 4n} {strobe_period})

rrst      rst_s    rst    1k
req       eq_s     eq     1k
roos1     oos1_s   oos1   1k
roos2     oos2_s   oos2   1k
rthr      thr_s    thr    1k
rinj      inj_s    inj    1k
rstrobe   strobe_s strobe 1k
