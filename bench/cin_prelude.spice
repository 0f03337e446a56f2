* ==============================================================================
* cin_prelude.spice : charge per volt of threshold, then vstep
* ==============================================================================
* Included by every bench ahead of its own control block, because benches share
* no results. A 1 mV threshold step at tick 11 and a 470 e probe charge at 3 us
* are compared on the differential at the input pair's gates (in - vthr), which
* keeps the pair's coupling of the vthr step onto the input. The input leaks
* by a few electrons a microsecond at 70 C, so an empty cycle is run first and
* its drift is taken from every reading of the probe cycle. vstep is left at
* the setting for a 500 e threshold, or for setting_e electrons where the deck
* sets that variable first. The charge at which the latch inputs would cross at
* that setting is kept in the variable q_cross_value, and the latch-input
* change per coulomb of the probe in probe_slope_value.

.control

* empty cycle
alterparam tstrobe       = 9.8e-6
alterparam strobe_width  = 200e-9
alterparam strobe_period = 10e-6
alterparam vstep = 0
alterparam qsig  = 0
alterparam tsig  = 3e-6
reset
tran 10n 7u
let input    = v(in) - v(vthr)
let latch_in = v(xdut.xcore.lp) - v(xdut.xcore.ln)
meas tran input_before_empty find input    at=1.05u
meas tran input_step_empty   find input    at=2.9u
meas tran input_charge_empty find input    at=6.9u
meas tran latch_before_empty find latch_in at=1.05u
meas tran latch_step_empty   find latch_in at=2.9u
meas tran latch_charge_empty find latch_in at=6.9u
set drift_step_value   = "$&input_step_empty"
set drift_charge_value = "$&input_charge_empty"
set drift_before_value = "$&input_before_empty"
set latch_step_empty_value   = "$&latch_step_empty"
set latch_charge_empty_value = "$&latch_charge_empty"
set latch_before_empty_value = "$&latch_before_empty"

* probe cycle
alterparam vstep = 1e-3
alterparam qsig  = 7.530232e-17
reset
tran 10n 7u
let input    = v(in) - v(vthr)
let latch_in = v(xdut.xcore.lp) - v(xdut.xcore.ln)
meas tran input_before find input    at=1.05u
meas tran input_step   find input    at=2.9u
meas tran input_charge find input    at=6.9u
meas tran latch_before find latch_in at=1.05u
meas tran latch_step   find latch_in at=2.9u
meas tran latch_charge find latch_in at=6.9u

* drift of the empty cycle taken out
let diff_step    = (input_step - input_before) - ($drift_step_value - $drift_before_value)
let diff_charge  = (input_charge - input_step) - ($drift_charge_value - $drift_step_value)
let latch_by_step   = (latch_step - latch_before) - ($latch_step_empty_value - $latch_before_empty_value)
let latch_by_charge = (latch_charge - latch_step) - ($latch_charge_empty_value - $latch_step_empty_value)

* The 470 e probe moves the input by about 1.2 mV. A few uV of numerical noise
* would otherwise pass for a response, so a smaller change is no reading, and
* the charge per volt is left infinite for every figure after it.
if abs(diff_charge) lt 1e-6
  echo "Error: the probe charge moved the input by less than 1 uV"
  let diff_charge = 0
end

* charge per volt
let cpv         = 7.530232e-17 * abs(diff_step) / (1e-3 * abs(diff_charge))
let cin_ff      = cpv / 1e-15
let drift_e     = ($drift_charge_value - $drift_before_value) * cpv / 1.602177e-19
if $?setting_e
  let setting_e = $setting_e
else
  let setting_e = 500
end
let vstep_setting = setting_e * 1.602177e-19 / cpv
let vstep_mv      = vstep_setting * 1e3
print cin_ff
print vstep_mv
print drift_e

* latch-input crossing at the setting
* The crossing is read at 6.9 us of the empty cycle, with the step scaled to the
* setting.
let latch_slope    = latch_by_charge / 7.530232e-17
let latch_zero     = $latch_charge_empty_value + latch_by_step * vstep_setting / 1e-3
let q_cross        = -latch_zero / latch_slope
let cross_e        = q_cross / 1.602177e-19
let probe_uv_per_e = latch_slope * 1.602177e-19 * 1e6
let q_setting      = setting_e * 1.602177e-19
print cross_e probe_uv_per_e
set q_cross_value = "$&q_cross"
set probe_slope_value = "$&latch_slope"
set q_setting_value = "$&q_setting"

* threshold setting
alterparam vstep = $&vstep_setting
alterparam qsig  = 0
.endc
