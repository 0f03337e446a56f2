* ==============================================================================
* latch_offset_measure.spice : latch-input difference at the decision point
* ==============================================================================
* The secant leaves the threshold charge and the latch-input difference 10 ns
* before the strobe of its last two cycles. That difference is linear in the
* charge, so its value at the threshold charge is the difference at which the
* latch decides either way, its offset in place. It is given in the signal's
* direction, the sign of the prelude's probe slope, so that a positive offset
* raises the threshold. The residue that the storage phases left on the latch
* inputs is the third cycle's difference less the probe slope times its charge
* above the setting's own.

.control
setplot const
let qe = 1.602177e-19
set offset_fault = 0
if $?threshold_value
  let q_three   = $q_three_value
  let q_four    = $q_four_value
  let pre_three = $pre_three_value
  let pre_four  = $pre_four_value
  let q_final   = $threshold_value
  let slope     = $probe_slope_value
  let q_setting = $q_setting_value
else
  echo "Error: the secant left no threshold"
  set offset_fault = 1
end
if $offset_fault eq 0
  if abs(q_four - q_three) gt 0.05 * qe
    let pre_final = pre_three + (q_final - q_three) * (pre_four - pre_three) / (q_four - q_three)
  else
    let pre_final = pre_four
  end
  let sense           = slope / abs(slope)
  let threshold_e     = q_final / qe
  let latch_offset_uv = sense * pre_final * 1e6
  let residual_uv     = (sense * pre_three - abs(slope) * (q_three - q_setting)) * 1e6
  print threshold_e
  print latch_offset_uv residual_uv
end
.endc
