* ==============================================================================
* noise_estimate.spice : input-referred noise from .noise and storage kTC
* ==============================================================================
* ngspice devices are silent in transient, so the noise of the clocked chain is
* an estimate from .noise in the integration configuration. The output density
* at the latch input is weighted by 4 sin^2(pi f T), with T = 8.8 us from the
* oos2 release to the strobe, and the kTC of the two storage nodes is added
* there on both sides. The sum is referred to electrons through the
* latch-input change per electron on the floating input with vthr fixed, which
* holds the Miller charge of the moving stage-1 outputs. The prelude's charge
* per volt of threshold sets vstep alone. The deck holds noiseless anchors on
* the input (ranc_in, valued by ranchor) and on the storage nodes, and the
* current probes iprobe1 on the input, iprobe2 on i2p and iprobe3 on lp.

.control

* The prelude's charge per volt is kept in a variable, because the next
* analysis leaves its plot behind.
set cin_ff = $&cin_ff

* ------------------------------------------------------------------------------
* Integration configuration
* ------------------------------------------------------------------------------
* Every phase line rests low, so all switches are open and the latch is in
* precharge.

alterparam ranchor = 1e9
reset
alter @vrst_s[pulse]    = [ 0 0 0 2n 2n 1u 10u ]
alter @veq_s[pulse]     = [ 0 0 0 2n 2n 1u 10u ]
alter @voos1_s[pulse]   = [ 0 0 0 2n 2n 1u 10u ]
alter @voos2_s[pulse]   = [ 0 0 0 2n 2n 1u 10u ]
alter @vstrobe_s[pulse] = [ 0 0 0 2n 2n 1u 10u ]
alter @vthr_s[pulse]    = [ 0 0 0 2n 2n 1u 10u ]
alter vref_s acmag = 1

* gains and poles
save in vthr xdut.xcore.o1p xdut.xcore.o1n xdut.xcore.i2p xdut.xcore.i2n xdut.xcore.o2p xdut.xcore.o2n xdut.xcore.lp xdut.xcore.ln
ac dec 50 100 1g
let tempc = @ranc_in[temp]
let vin   = v(in) - v(vthr)
let h1    = mag((v(xdut.xcore.o1p) - v(xdut.xcore.o1n)) / vin)
let hd1   = mag((v(xdut.xcore.i2p) - v(xdut.xcore.i2n)) / (v(xdut.xcore.o1p) - v(xdut.xcore.o1n)))
let h2    = mag((v(xdut.xcore.o2p) - v(xdut.xcore.o2n)) / (v(xdut.xcore.i2p) - v(xdut.xcore.i2n)))
let hd2   = mag((v(xdut.xcore.lp) - v(xdut.xcore.ln)) / (v(xdut.xcore.o2p) - v(xdut.xcore.o2n)))
let h12   = mag((v(xdut.xcore.lp) - v(xdut.xcore.ln)) / vin)
meas ac a1       find h1  at=20k
meas ac div1     find hd1 at=20k
meas ac a2       find h2  at=20k
meas ac div2_off find hd2 at=20k
meas ac a12_ac   find h12 at=20k
let h1_3db = a1 / sqrt(2)
let h2_3db = a2 / sqrt(2)
meas ac f1 when h1=h1_3db fall=last
meas ac f2 when h2=h2_3db fall=last
let pole1_mhz = f1 / 1e6
let pole2_mhz = f2 / 1e6
let hn      = (h12 / a12_ac)^2
let nbwint  = integ(hn)
let nbw_mhz = nbwint[length(nbwint) - 1] / 1e6
set tempc = $&tempc
set a1 = $&a1
set div1 = $&div1
set a12_ac = $&a12_ac
set pole1_mhz = $&pole1_mhz
set pole2_mhz = $&pole2_mhz
set nbw_mhz = $&nbw_mhz
set div2_off = $&div2_off

* storage node capacitances
alter vref_s acmag = 0
alter iprobe2 acmag = 1
ac lin 1 20k 20k
let c2 = 1 / (2 * pi * 20e3 * mag(v(xdut.xcore.i2p)))
set c2 = $&c2
alter iprobe2 acmag = 0
alter iprobe3 acmag = 1
ac lin 1 20k 20k
let c3 = 1 / (2 * pi * 20e3 * mag(v(xdut.xcore.lp)))
set c3 = $&c3
alter iprobe3 acmag = 0

* latch-input change per electron
* The anchor on the input only adds a real part to the input admittance, so
* the capacitance is read from its imaginary part.
alter iprobe1 acmag = 1
ac lin 1 20k 20k
let c_in = imag(1 / v(in)) / (2 * pi * 20e3)
let latch_per_v = mag((v(xdut.xcore.lp) - v(xdut.xcore.ln)) / v(in))
let latch_per_e = latch_per_v * 1.602177e-19 / c_in
set latch_per_e = $&latch_per_e
alter iprobe1 acmag = 0

* output noise at the latch input
* Above 1 MHz the sweep is too coarse for the weight, which is replaced there by
* its mean of 2.
alter vref_s acmag = 1
save all
noise v(xdut.xcore.lp, xdut.xcore.ln) vref_s dec 200 100 1g
setplot previous
wrdata noise_density.txt onoise_spectrum
let f   = frequency
let s   = onoise_spectrum^2
let w   = (f lt 1e6) * 4 * sin(pi * f * 8.8e-6)^2 + (f ge 1e6) * 2
let sw  = integ(s * w)
let vout2 = sw[length(sw) - 1]

* ------------------------------------------------------------------------------
* Input-referred estimate
* ------------------------------------------------------------------------------

let kt          = 1.380649e-23 * ($tempc + 273.15)
let a1          = $a1
let div1        = $div1
let a12         = $a12_ac
let c2          = $c2
let c3          = $c3
let latch_per_e = $latch_per_e
let v_chain     = vout2
let v_ktc2      = 2 * kt / c2 * (a12 / (a1 * div1))^2
let v_ktc3      = 2 * kt / c3
let noise_e     = sqrt(v_chain + v_ktc2 + v_ktc3) / latch_per_e
let chain_e     = sqrt(v_chain) / latch_per_e
let ktc_e       = sqrt(v_ktc2 + v_ktc3) / latch_per_e
let csig_ff     = a12 * 1.602177e-19 / latch_per_e * 1e15
let latch_uv_per_e = latch_per_e * 1e6
let pole1_mhz   = $pole1_mhz
let pole2_mhz   = $pole2_mhz
let nbw_mhz     = $nbw_mhz
let c2_ff       = c2 * 1e15
let c3_ff       = c3 * 1e15
let temp_c      = $tempc
print temp_c a1 div1 a12 c2_ff c3_ff
print csig_ff latch_uv_per_e
print pole1_mhz pole2_mhz nbw_mhz
set noise_fault = 0
if $?cin_ff
  let cin_ff = $cin_ff
  print cin_ff
else
  echo "Error: the prelude left no charge per volt of threshold"
  set noise_fault = 1
end
set charge_seen = 0
if $?latch_per_e
  if latch_per_e gt 0
    set charge_seen = 1
  end
end
if $charge_seen eq 0
  echo "Error: a charge on the input does not reach the latch inputs"
  set noise_fault = 1
end
if $noise_fault eq 0
  print chain_e ktc_e
  print noise_e
  echo "noise_e is an estimate from .noise in the integration configuration and the storage kTC"
end
.endc
