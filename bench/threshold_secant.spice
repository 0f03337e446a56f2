* ==============================================================================
* threshold_secant.spice : threshold charge from four single-strobe cycles
* ==============================================================================
* Each cycle is read by the latch's own regeneration. The imbalance
* v(dp) - v(dn) grows as exp(t / tau) once the loads regenerate, so the time it
* takes to reach 0.1 V, counted from the fall of the common mode to 55 % of
* vdd, gives the imbalance at that instant as 0.1 V * exp(-delay / tau), with
* the sign of the final decision. tau comes from the same edge, between 0.1 V
* and 0.4 V. This reading is linear in the input charge near the threshold and
* crosses zero exactly where the decision flips, later mismatch included. The
* first cycle sits at the prelude's latch-input crossing, the second 20 e above
* it, and the third at the secant's estimate. That is refined against the nearer
* of the first two, a fourth cycle runs there, and the result is the secant of
* the third and fourth. The deck names the charge parameter in the variable
* search_param (qsig or qtest) and reads the result from threshold_value. The
* latch-input difference 10 ns before the strobe of the last two cycles is kept
* in pre_three_value and pre_four_value.

.control

* A failed measure or let keeps what an earlier search left, so the names of
* this search are cleared first and a failure stays a failure.
setplot const
let m_one   = 0
let m_two   = 0
let q_three = 0
let m_three = 0
let q_four  = 0
let q_final = 0
unlet m_one m_two q_three m_three q_four q_final
unset imbalance_one_value imbalance_two_value threshold_value
unset q_three_value imbalance_three_value q_four_value pre_three_value pre_four_value

let qe    = 1.602177e-19
let q_one = $q_cross_value
let q_two = q_one + 20 * qe

* first cycle
alterparam $search_param = $&q_one
reset
tran 10n 9.9u
let common    = (v(xdut.xcore.dn) + v(xdut.xcore.dp)) / (2 * v(vdd))
let imbalance = v(xdut.xcore.dp) - v(xdut.xcore.dn)
let size      = abs(imbalance)
meas tran start_one when common=0.55 fall=1 from=9.79u
meas tran low_one   when size=0.1 rise=last from=9.79u
meas tran high_one  when size=0.4 rise=last from=9.79u
meas tran side_one  find imbalance at=9.89u
let imbalance_one = (side_one / abs(side_one)) * 0.1 * exp(-(low_one - start_one) * ln(4) / (high_one - low_one))
print imbalance_one
set imbalance_one_value = "$&imbalance_one"

* second cycle
setplot const
alterparam $search_param = $&q_two
reset
tran 10n 9.9u
let common    = (v(xdut.xcore.dn) + v(xdut.xcore.dp)) / (2 * v(vdd))
let imbalance = v(xdut.xcore.dp) - v(xdut.xcore.dn)
let size      = abs(imbalance)
meas tran start_two when common=0.55 fall=1 from=9.79u
meas tran low_two   when size=0.1 rise=last from=9.79u
meas tran high_two  when size=0.4 rise=last from=9.79u
meas tran side_two  find imbalance at=9.89u
let imbalance_two = (side_two / abs(side_two)) * 0.1 * exp(-(low_two - start_two) * ln(4) / (high_two - low_two))
print imbalance_two
set imbalance_two_value = "$&imbalance_two"

* secant and refinement
setplot const
let m_one   = $imbalance_one_value
let m_two   = $imbalance_two_value
let q_three = q_one - m_one * (q_two - q_one) / (m_two - m_one)
alterparam $search_param = $&q_three
reset
tran 10n 9.9u
let common    = (v(xdut.xcore.dn) + v(xdut.xcore.dp)) / (2 * v(vdd))
let imbalance = v(xdut.xcore.dp) - v(xdut.xcore.dn)
let size      = abs(imbalance)
meas tran start_three when common=0.55 fall=1 from=9.79u
meas tran low_three   when size=0.1 rise=last from=9.79u
meas tran high_three  when size=0.4 rise=last from=9.79u
meas tran side_three  find imbalance at=9.89u
let latch_in  = v(xdut.xcore.lp) - v(xdut.xcore.ln)
meas tran pre_three   find latch_in at=9.79u
let imbalance_three = (side_three / abs(side_three)) * 0.1 * exp(-(low_three - start_three) * ln(4) / (high_three - low_three))
print imbalance_three
let one_nearer = abs(m_one) lt abs(m_two)
let m_near     = one_nearer * m_one + (1 - one_nearer) * m_two
let q_near     = one_nearer * q_one + (1 - one_nearer) * q_two
let q_four     = q_three - imbalance_three * (q_three - q_near) / (imbalance_three - m_near)
let secant_e   = q_three / qe
print secant_e
set q_three_value = "$&q_three"
set imbalance_three_value = "$&imbalance_three"
set pre_three_value = "$&pre_three"
set q_four_value = "$&q_four"

* second refinement
* A threshold far from the latch-input crossing leaves the first two cycles on
* the curved part of the reading, so the last secant is taken between the two
* cycles nearest the threshold.
setplot const
let q_three = $q_three_value
let m_three = $imbalance_three_value
let q_four  = $q_four_value
alterparam $search_param = $&q_four
reset
tran 10n 9.9u
let common    = (v(xdut.xcore.dn) + v(xdut.xcore.dp)) / (2 * v(vdd))
let imbalance = v(xdut.xcore.dp) - v(xdut.xcore.dn)
let size      = abs(imbalance)
meas tran start_four when common=0.55 fall=1 from=9.79u
meas tran low_four   when size=0.1 rise=last from=9.79u
meas tran high_four  when size=0.4 rise=last from=9.79u
meas tran side_four  find imbalance at=9.89u
let latch_in  = v(xdut.xcore.lp) - v(xdut.xcore.ln)
meas tran pre_four   find latch_in at=9.79u
let imbalance_four = (side_four / abs(side_four)) * 0.1 * exp(-(low_four - start_four) * ln(4) / (high_four - low_four))
print imbalance_four
* Two cycles within 0.05 e read the same, so the fourth is the result there.
if abs(q_four - q_three) gt 0.05 * qe
  let q_final = q_four - imbalance_four * (q_four - q_three) / (imbalance_four - m_three)
else
  let q_final = q_four + 0 * imbalance_four
end
set threshold_value = "$&q_final"
set pre_four_value = "$&pre_four"
alterparam $search_param = 0
.endc
