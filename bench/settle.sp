* settle.sp : reset and offset storage time after a full-scale hit
* ==============================================================================

.param vdd = 1.2
.include pixel_fixture.spice

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* The first cycle keeps the standard ticks, so the charge-gain prelude runs on
* it. Phase times t1, t2 and t3 count from the cycle start at 10 us.

.param t1            = 3u
.param t2            = 3u
.param t3            = 3u
.param tc            = 10u
.param tstrobe       = 9.8u
.param strobe_width  = 200n
.param strobe_period = 10u

vrst_s    rst_s    0 pwl(0 {vdd} 300n {vdd} 302n 0 {tc} 0 {tc + 2n} {vdd}
+                        {tc + t1} {vdd} {tc + t1 + 2n} 0)
voos1_s   oos1_s   0 pwl(0 {vdd} 600n {vdd} 602n 0 {tc} 0 {tc + 2n} {vdd}
+                        {tc + t1 + t2} {vdd} {tc + t1 + t2 + 2n} 0)
voos2_s   oos2_s   0 pwl(0 {vdd} 1u {vdd} 1.002u 0 {tc} 0 {tc + 2n} {vdd}
+                        {tc + t1 + t2 + t3} {vdd} {tc + t1 + t2 + t3 + 2n} 0)
veq_s     eq_s     0 pwl(0 {vdd} 100n {vdd} 102n 0 {tc} 0 {tc + 2n} {vdd} {tc + 100n} {vdd} {tc + 102n} 0)
vthr_s    thr_s    0 pwl(0 0 1.1u 0 1.102u {vdd} {tc} {vdd} {tc + 2n} 0)
vinj_s    inj_s    0 0
vstrobe_s strobe_s 0 pulse(0 {vdd} {tstrobe} 2n 2n {strobe_width - 4n} {strobe_period})

rrst      rst_s    rst    1k
req       eq_s     eq     1k
roos1     oos1_s   oos1   1k
roos2     oos2_s   oos2   1k
rthr      thr_s    thr    1k
rinj      inj_s    inj    1k
rstrobe   strobe_s strobe 1k

* output impedance probes, driven only in the reset AC run
iprobe1p 0 xdut.xcore.o1p dc 0 ac 0
iprobe1n 0 xdut.xcore.o1n dc 0 ac 0
iprobe2p 0 xdut.xcore.o2p dc 0 ac 0
iprobe2n 0 xdut.xcore.o2n dc 0 ac 0

.include cin_prelude.spice
.include settle_measure.spice
.end
