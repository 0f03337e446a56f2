* ==============================================================================
* pixel_fixture.spice : pixel with its sensor and bench references
* ==============================================================================
* Shared by the benches. The deck drives the phase nodes rst, eq, oos1, oos2,
* strobe, thr and inj. vstep, qsig, tsig and qtest are set by alterparam
* from its control block. qtest is the test charge asked of the vtest step,
* converted with the design Ct.

.include ../circuit/garpix_pixel.spice
.include ../circuit/garpix_steps.spice

.param qe    = 1.602177e-19
.param vstep = 1m
.param qsig  = 0
.param tsig  = 3u
.param qtest = 0
.param ct_design = 2.168f
.param dv    = {qtest / ct_design}

* supplies
* The array selectors get their own supply, so that the pixel current stands alone.
vsupply  vdd   0 {vdd}
varray   vdda  0 {vdd}

* reference levels
vreset_s vreset_s 0 0.45
rreset   vreset_s vreset 1k
vcm_s    vcm_s    0 0.45
rcm      vcm_s    vcm    1k
vcml_s   vcml_s   0 0.6
rcml     vcml_s   vcml   1k
vref_s   vref_s   0 0.45
rref     vref_s   vref   200
vrefhi_s vrefhi_s 0 {0.45 + vstep}
rrefhi   vrefhi_s vref_hi 200
vtlo_s   vtlo_s   0 0.2
rtlo     vtlo_s   vtest_lo 200
vthi_s   vthi_s   0 {0.2 + dv}
rthi     vthi_s   vtest_hi 200

* bias reference current
ibias_s  vdd ibias 1u

* array line selectors
xsteps   vref vref_hi thr vthr vtest_lo vtest_hi inj vtest vdda 0 garpix_steps

* electrode and sensor
* The sensor is an ideal current pulse with no resistive return. ileak is a
* sensor dark current, zero except in the leakage records.
.param ileak = 0
cdet     in 0 50f
isensor  0 in pulse(0 {qsig/2u} {tsig} 10n 10n {2u - 10n} 1)
idark    0 in dc {ileak}

* pixel
xdut     in ibias vreset vcm vcml vthr vtest rst eq oos1 oos2 strobe hit vdd 0 garpix_pixel
