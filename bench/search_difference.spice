* ==============================================================================
* search_difference.spice : secant threshold against the bisection
* ==============================================================================
* Reads threshold_value from threshold_secant.spice and search_value from
* threshold_search.spice, run in that order on the same sample. Both variables
* keep six digits, which is 0.003 e at 1000 e.

.control
setplot const
let threshold_e  = 0
let bisection_e  = 0
let difference_e = 0
unlet threshold_e bisection_e difference_e
set difference_ready = 0
if $?threshold_value
  if $?search_value
    set difference_ready = 1
  end
end
if $difference_ready eq 1
  let threshold_e  = $threshold_value / 1.602177e-19
  let bisection_e  = $search_value / 1.602177e-19
  let difference_e = abs(threshold_e - bisection_e)
  print threshold_e
  print difference_e
else
  echo "Error: the secant or the bisection found no threshold"
end
.endc
