* ==============================================================================
* garpix_pixel.spice : one photon-counting pixel front end
* ==============================================================================

.include garpix_bias.spice
.include garpix_drivers.spice
.include garpix_input.spice
.include preamp_stage.spice
.include latch.spice
.include garpix_core.spice

.subckt garpix_pixel in ibias vreset vcm vcml vthr vtest rst eq oos1 oos2 strobe hit vdd vss

* bias
xbias   ibias vreset vbp vdd vss garpix_bias

* phase drivers
xdrive  rst eq oos1 oos2 strobe rsta rstb eqa oos1a oos1b oos2a oos2b clk vdd vss garpix_drivers

* input reset and test capacitor
xinput  in vreset vtest rsta rstb vdd vss garpix_input

* pre-amplifiers, offset storage and latch
xcore   in vthr vcm vcml eqa oos1a oos1b oos2a oos2b clk hit ibias vbp vdd vss garpix_core

* estimated wire loads
* The input route is kept short and shielded, so it carries ground capacitance only.
xw_in    in     vss cparasitic c=1.0f
xw_vthr  vthr   vss cparasitic c=0.5f
xw_vtest vtest  vss cparasitic c=0.3f
xw_hit   hit    vss cparasitic c=0.5f
xw_ibias ibias  vss cparasitic c=0.5f
xw_vbp   vbp    vss cparasitic c=0.5f

.ends garpix_pixel
