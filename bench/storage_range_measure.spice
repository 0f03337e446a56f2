* ==============================================================================
* storage_range_measure.spice : stage output imbalance at storage and its range
* ==============================================================================
* The differential output of each stage is read 5 ns before its own storage
* switch opens (oos1 at 0.6 us, oos2 at 1 us) and placed in the stage's linear
* range, the span of differential output over which the incremental gain stays
* above half of its peak. The range is swept on the same sample with eq low:
* stage 1 by the threshold source with the input held in reset, stage 2 by the
* deck's drive vdiff on i2p and i2n with oos1 open. range_fraction is -1 and 1
* at the ends of the range. The deck holds vdiff and its resistors, valued by
* rdrive.

.control

* ------------------------------------------------------------------------------
* Imbalance at storage
* ------------------------------------------------------------------------------

save in vthr xdut.xcore.o1p xdut.xcore.o1n xdut.xcore.o2p xdut.xcore.o2n
tran 2n 1.05u
let out1 = v(xdut.xcore.o1p) - v(xdut.xcore.o1n)
let out2 = v(xdut.xcore.o2p) - v(xdut.xcore.o2n)
meas tran stored1 find out1 at=595n
meas tran stored2 find out2 at=995n
set stored1 = $&stored1
set stored2 = $&stored2

* ------------------------------------------------------------------------------
* Stage-1 range
* ------------------------------------------------------------------------------

alter @veq_s[pulse] = [ 0 0 0 2n 2n 1u 10u ]
dc vref_s 0.35 0.55 0.5m
let out1 = v(xdut.xcore.o1p) - v(xdut.xcore.o1n)
let gain1 = abs(deriv(out1))
let half1 = vecmax(gain1) / 2
meas dc sweep1_low  when gain1=half1 rise=1
meas dc sweep1_high when gain1=half1 fall=last
meas dc edge1_low  find out1 at=sweep1_low
meas dc edge1_high find out1 at=sweep1_high
let middle1 = (edge1_low + edge1_high) / 2
let width1  = abs(edge1_high - edge1_low) / 2
set middle1 = $&middle1
set width1  = $&width1

* ------------------------------------------------------------------------------
* Stage-2 range
* ------------------------------------------------------------------------------

alterparam rdrive = 1k
reset
alter @veq_s[pulse]   = [ 0 0 0 2n 2n 1u 10u ]
alter @voos1_s[pulse] = [ 0 0 0 2n 2n 1u 10u ]
dc vdiff -0.1 0.1 0.25m
let out2 = v(xdut.xcore.o2p) - v(xdut.xcore.o2n)
let gain2 = abs(deriv(out2))
let half2 = vecmax(gain2) / 2
meas dc sweep2_low  when gain2=half2 rise=1
meas dc sweep2_high when gain2=half2 fall=last
meas dc edge2_low  find out2 at=sweep2_low
meas dc edge2_high find out2 at=sweep2_high
let middle2 = (edge2_low + edge2_high) / 2
let width2  = abs(edge2_high - edge2_low) / 2
alterparam rdrive = 1e18

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let imbalance1_mv  = $stored1 * 1e3
let imbalance2_mv  = $stored2 * 1e3
let range1_mv      = $width1 * 1e3
let range2_mv      = width2 * 1e3
let range_fraction1 = ($stored1 - $middle1) / $width1
let range_fraction2 = ($stored2 - middle2) / width2
let range_use1      = abs(range_fraction1)
let range_use2      = abs(range_fraction2)
print imbalance1_mv range1_mv range_fraction1 range_use1
print imbalance2_mv range2_mv range_fraction2 range_use2
.endc
