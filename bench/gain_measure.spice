* ==============================================================================
* gain_measure.spice : pre-amplifier gain A12 and its parts after storage
* ==============================================================================
* Two probe charges follow the storage phases, the first with the latch off and
* the second while the strobe holds the latch on after its decision, so the
* second sees the latch pair's full gate load on Cc2. The deck's probe source,
* sized by qprobe, puts +q into the input at 2 us and -2q at 4.5 us. The
* operating levels of each stage are read 5 ns before its own storage switch
* opens (oos1 at 0.6 us, oos2 at 1 us).

.control

* strobe held high from 3.5 us
alterparam vstep        = 0
alterparam qprobe       = 150
alterparam tstrobe      = 3.5u
alterparam strobe_width = 3u
reset
save in vthr xdut.xcore.o1p xdut.xcore.o1n xdut.xcore.i2p xdut.xcore.i2n xdut.xcore.o2p xdut.xcore.o2n xdut.xcore.lp xdut.xcore.ln
save xdut.xcore.tail1 xdut.xcore.tail2
tran 2n 6u

let vin  = v(in) - v(vthr)
let vo1  = v(xdut.xcore.o1p) - v(xdut.xcore.o1n)
let vi2  = v(xdut.xcore.i2p) - v(xdut.xcore.i2n)
let vo2  = v(xdut.xcore.o2p) - v(xdut.xcore.o2n)
let vlat = v(xdut.xcore.lp) - v(xdut.xcore.ln)

* latch off
meas tran in_0   find vin  at=1.9u
meas tran in_1   find vin  at=3.3u
meas tran o1_0   find vo1  at=1.9u
meas tran o1_1   find vo1  at=3.3u
meas tran i2_0   find vi2  at=1.9u
meas tran i2_1   find vi2  at=3.3u
meas tran o2_0   find vo2  at=1.9u
meas tran o2_1   find vo2  at=3.3u
meas tran lat_0  find vlat at=1.9u
meas tran lat_1  find vlat at=3.3u

* latch on
meas tran in_2   find vin  at=4.4u
meas tran in_3   find vin  at=5.8u
meas tran o1_2   find vo1  at=4.4u
meas tran o1_3   find vo1  at=5.8u
meas tran i2_2   find vi2  at=4.4u
meas tran i2_3   find vi2  at=5.8u
meas tran o2_2   find vo2  at=4.4u
meas tran o2_3   find vo2  at=5.8u
meas tran lat_2  find vlat at=4.4u
meas tran lat_3  find vlat at=5.8u

* levels at storage
meas tran o1p_st   find v(xdut.xcore.o1p)          at=595n
meas tran o1n_st   find v(xdut.xcore.o1n)          at=595n
meas tran tail1_st find v(xdut.xcore.tail1) at=595n
meas tran o2p_st   find v(xdut.xcore.o2p)          at=995n
meas tran o2n_st   find v(xdut.xcore.o2n)          at=995n
meas tran tail2_st find v(xdut.xcore.tail2) at=995n

let div2_off = (lat_1 - lat_0) / (o2_1 - o2_0)
let a1       = (o1_3 - o1_2) / (in_3 - in_2)
let div1     = (i2_3 - i2_2) / (o1_3 - o1_2)
let a2       = (o2_3 - o2_2) / (i2_3 - i2_2)
let div2     = (lat_3 - lat_2) / (o2_3 - o2_2)
let a12      = (lat_3 - lat_2) / (in_3 - in_2)
let a12_off  = (lat_1 - lat_0) / (in_1 - in_0)
let o1_cm     = (o1p_st + o1n_st) / 2
let o2_cm     = (o2p_st + o2n_st) / 2
let vds1p     = o1p_st - tail1_st
let vds1n     = o1n_st - tail1_st
let vds2p     = o2p_st - tail2_st
let vds2n     = o2n_st - tail2_st
let vds_tail1 = tail1_st
let vds_tail2 = tail2_st
print o1_cm vds1p vds1n vds_tail1
print o2_cm vds2p vds2n vds_tail2
print a1 div1 a2 div2 div2_off a12_off
print a12
.endc
