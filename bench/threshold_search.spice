* ==============================================================================
* threshold_search.spice : threshold charge by an 8-step bisection of decisions
* ==============================================================================
* Each step is a full cycle with a single strobe, and the hit decision halves a
* 160 e window, to 0.625 e. The window is centred on search_centre_value where
* the deck sets it, and otherwise on the prelude's latch-input crossing. The
* deck names the charge parameter in the variable search_param and reads the
* result from search_value.

.control

* A failed measure keeps the value of an earlier step, so every decision is
* cleared first and a step without one ends the search.
setplot const
unset search_value counted_value
set search_fault = 0
let qe   = 1.602177e-19
let centre = $q_cross_value
if $?search_centre_value
  let centre = $search_centre_value
end
let low  = centre - 80 * qe
let high = centre + 80 * qe
let window_low  = low
let window_high = high
let step = 0

while step lt 8
  setplot const
  let middle = (low + high) / 2
  alterparam $search_param = $&middle
  reset
  tran 10n 9.9u
  meas tran decision find v(hit) at=9.89u
  let counted = decision gt 0.5 * v(vdd)[0]
  set counted_value = "$&counted"
  setplot const
  if $?counted_value
    if $counted_value
      let high = middle
    else
      let low = middle
    end
  else
    echo "Error: step $&step of the threshold search has no decision"
    set search_fault = 1
    let step = 8
  end
  unset counted_value
  let step = step + 1
end

* A search that never turned ends at the window edge, which says only that the
* threshold lies beyond it.
if (low eq window_low) or (high eq window_high)
  echo "Error: the threshold search never turned within its 160 e window"
  set search_fault = 1
end

if $search_fault eq 0
  let search_q = (low + high) / 2
  let search_e = search_q / qe
  print search_e
  set search_value = "$&search_q"
end
alterparam $search_param = 0
.endc
