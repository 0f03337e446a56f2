* headroom.sp : pair and tail VDS at storage
* ==============================================================================

.param vdd = 1.2
.include pixel_fixture.spice
.include phases.spice

.control
save xdut.xcore.o1p xdut.xcore.o1n xdut.xcore.o2p xdut.xcore.o2n xdut.xcore.tail1 xdut.xcore.tail2
tran 10n 1.9u

* levels after both storage phases
meas tran o1p   find v(xdut.xcore.o1p) at=1.85u
meas tran o1n   find v(xdut.xcore.o1n) at=1.85u
meas tran o2p   find v(xdut.xcore.o2p) at=1.85u
meas tran o2n   find v(xdut.xcore.o2n) at=1.85u
meas tran tail1 find v(xdut.xcore.tail1) at=1.85u
meas tran tail2 find v(xdut.xcore.tail2) at=1.85u

* lower side of each pair
let pair_vds1 = min(o1p, o1n) - tail1
let pair_vds2 = min(o2p, o2n) - tail2
print tail1 tail2
print pair_vds1 pair_vds2
.endc
.end
