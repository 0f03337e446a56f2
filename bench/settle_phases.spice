* ==============================================================================
* settle_phases.spice : two-cycle phase sources of the settle bench
* ==============================================================================
* The first cycle runs at the sequencer ticks. The releases of the second
* cycle, which starts at tc, are set by release_eq, release_rst, release_oos1
* and release_oos2, counted from tc, and default to the same ticks. The
* threshold line steps one tick after the oos2 release in both cycles. The
* releases are copied into the const plot, where the measure reads them
* before it alters any of them.

.param tc            = 10u
.param tick          = 100n
.param tick_eq       = 100n
.param tick_rst      = 100n
.param tick_oos1     = 600n
.param tick_oos2     = 1u
.param release_eq    = {tick_eq}
.param release_rst   = {tick_rst}
.param release_oos1  = {tick_oos1}
.param release_oos2  = {tick_oos2}
.param tstrobe       = 9.8u
.param strobe_width  = 200n
.param strobe_period = 10u

.csparam release_eq   = {release_eq}
.csparam release_rst  = {release_rst}
.csparam release_oos1 = {release_oos1}
.csparam release_oos2 = {release_oos2}

vrst_s    rst_s    0 pwl(0 {vdd} {tick_rst} {vdd} {tick_rst + 2n} 0 {tc} 0 {tc + 2n} {vdd}
+                        {tc + release_rst} {vdd} {tc + release_rst + 2n} 0)
veq_s     eq_s     0 pwl(0 {vdd} {tick_eq} {vdd} {tick_eq + 2n} 0 {tc} 0 {tc + 2n} {vdd}
+                        {tc + release_eq} {vdd} {tc + release_eq + 2n} 0)
voos1_s   oos1_s   0 pwl(0 {vdd} {tick_oos1} {vdd} {tick_oos1 + 2n} 0 {tc} 0 {tc + 2n} {vdd}
+                        {tc + release_oos1} {vdd} {tc + release_oos1 + 2n} 0)
voos2_s   oos2_s   0 pwl(0 {vdd} {tick_oos2} {vdd} {tick_oos2 + 2n} 0 {tc} 0 {tc + 2n} {vdd}
+                        {tc + release_oos2} {vdd} {tc + release_oos2 + 2n} 0)
vthr_s    thr_s    0 pwl(0 0 {tick_oos2 + tick} 0 {tick_oos2 + tick + 2n} {vdd} {tc} {vdd} {tc + 2n} 0
+                        {tc + release_oos2 + tick} 0 {tc + release_oos2 + tick + 2n} {vdd})
vinj_s    inj_s    0 0
vstrobe_s strobe_s 0 pulse(0 {vdd} {tstrobe} 2n 2n {strobe_width - 4n} {strobe_period})

rrst      rst_s    rst    1k
req       eq_s     eq     1k
roos1     oos1_s   oos1   1k
roos2     oos2_s   oos2   1k
rthr      thr_s    thr    1k
rinj      inj_s    inj    1k
rstrobe   strobe_s strobe 1k
