* ==============================================================================
* settle_measure.spice : settling of every node after a full-scale hit
* ==============================================================================
* The deck holds the two-cycle phase sources of settle_phases.spice and the
* sensor charge qsig. Each node of the cycle after a 100 ke hit is compared on
* a 2 ns grid with the same cycle after an empty one, and with a cycle whose
* four reset phases last 3 us each. A node's time is the last grid point,
* counted from the cycle start, where it lies outside 0.1 % of either
* reference. The input, the bias lines and the stage outputs are compared up
* to the oos2 release, and the latch inputs from there up to the strobe,
* because a state that differs but holds still at oos2 is stored on Cc2 and
* cancelled, and whatever still moves after it reaches lp and ln.
* lp - ln just before the strobe of the second cycle is also given in
* electrons against each reference, through the probe slope that
* cin_prelude.spice leaves in probe_slope_value. The stage outputs and latch
* inputs of the hit and empty runs are written on the 2 ns grid to
* settle_hit.txt and settle_empty.txt in the run folder.
* The error that the oos2 release stores is read against the same cycle with
* oos2 held closed to 5 us and strobed 8.8 us after its own release, after
* the hit and after the empty cycle, as a share of the step that the reset
* removes at o2p - o2n.

.control

* ------------------------------------------------------------------------------
* Bench constants
* ------------------------------------------------------------------------------
* A failed let keeps its old value, so every name of this bench is cleared
* first and a missing node stays missing.

setplot const
foreach name settle_us settle_memory_e settle_residue_e strobe_hit_lp strobe_hit_ln strobe_empty_lp strobe_empty_ln strobe_long_lp strobe_long_ln settle_stored_pct settle_stored_us settle_stored_hit_pct settle_stored_empty_pct settle_stored_hit_us settle_stored_empty_us settle_step_hit_mv settle_step_empty_mv settle_stored_hit_e settle_stored_empty_e
  let {$name} = 0
end
unlet settle_us settle_memory_e settle_residue_e strobe_hit_lp strobe_hit_ln strobe_empty_lp strobe_empty_ln strobe_long_lp strobe_long_ln
unlet settle_stored_pct settle_stored_us settle_stored_hit_pct settle_stored_empty_pct settle_stored_hit_us settle_stored_empty_us
unlet settle_step_hit_mv settle_step_empty_mv settle_stored_hit_e settle_stored_empty_e
set settle_fault = 0

let grid       = 2e-9
let cycle      = 10e-6
let band       = 1e-3
let qful       = 1e5 * 1.602177e-19
let stretch    = 3e-6
let fit_from   = 2e-6
let fit_to     = 2.98e-6
compose real_start    values 0 $&release_eq $&release_rst $&release_oos1 $&release_oos2
compose stretch_start values 0 3e-6 6e-6 9e-6 12e-6
let read_early = 4e-9
let to_strobe  = 8.8e-6
let window     = to_strobe + real_start[4]
let real_stop  = cycle + window
let long_stop  = cycle + window + stretch_start[4] - real_start[4]
let points     = floor(window / grid + 0.5)
let first      = floor(cycle / grid + 0.5)
let shift      = floor((stretch_start[4] - real_start[4]) / grid + 0.5)
let read_point = floor((window - read_early) / grid + 0.5)

* held latch inputs
let hold        = 5e-6
let held_stop   = cycle + hold + to_strobe
let held_points = floor((hold + to_strobe) / grid + 0.5)
let held_read   = floor((hold + to_strobe - read_early) / grid + 0.5)
let held_fit    = floor((hold - 2e-6) / grid + 0.5)
let held_last   = floor((hold - 0.1e-6) / grid + 0.5)

set nodes  = ( in ibias xdut.vbp xdut.xcore.o1p xdut.xcore.o1n xdut.xcore.o2p xdut.xcore.o2n xdut.xcore.lp xdut.xcore.ln )
set labels = ( in ibias vbp o1p o1n o2p o2n lp ln )
save in ibias hit vdd xdut.vbp xdut.xcore.o1p xdut.xcore.o1n xdut.xcore.o2p xdut.xcore.o2n xdut.xcore.lp xdut.xcore.ln

* One strobe, in the first cycle only
alterparam strobe_period = 100e-6

* ------------------------------------------------------------------------------
* Cycle after a hit
* ------------------------------------------------------------------------------

alterparam qsig = $&qful
alterparam tsig = 3e-6
reset
tran 2n $&real_stop
let run_end = time[length(time) - 1]
set hit_end = "$&run_end"
meas tran hit_full find v(hit) at=9.99u
if hit_full lt 0.5 * v(vdd)[0]
  echo "Error: the first cycle of the settle bench ended without a hit"
  set settle_fault = 1
end
linearize $nodes
set hit_plot = $curplot
wrdata settle_hit.txt xdut.xcore.o1p xdut.xcore.o1n xdut.xcore.o2p xdut.xcore.o2n xdut.xcore.lp xdut.xcore.ln

* ------------------------------------------------------------------------------
* Cycle after an empty cycle, same ticks
* ------------------------------------------------------------------------------

setplot const
alterparam qsig = 0
reset
tran 2n $&real_stop
let run_end = time[length(time) - 1]
set empty_end = "$&run_end"
meas tran hit_empty find v(hit) at=9.99u
if hit_empty gt 0.5 * v(vdd)[0]
  echo "Error: the empty first cycle of the settle bench ended in a hit"
  set settle_fault = 1
end
linearize $nodes
set empty_plot = $curplot
wrdata settle_empty.txt xdut.xcore.o1p xdut.xcore.o1n xdut.xcore.o2p xdut.xcore.o2n xdut.xcore.lp xdut.xcore.ln

* ------------------------------------------------------------------------------
* Cycle after an empty cycle, reset phases of 3 us
* ------------------------------------------------------------------------------

setplot const
let long_eq   = stretch_start[1]
let long_rst  = stretch_start[2]
let long_oos1 = stretch_start[3]
let long_oos2 = stretch_start[4]
alterparam release_eq   = $&long_eq
alterparam release_rst  = $&long_rst
alterparam release_oos1 = $&long_oos1
alterparam release_oos2 = $&long_oos2
reset
tran 2n $&long_stop
let run_end = time[length(time) - 1]
set long_end = "$&run_end"
linearize $nodes
set long_plot = $curplot
let real_eq   = real_start[1]
let real_rst  = real_start[2]
let real_oos1 = real_start[3]
let real_oos2 = real_start[4]
alterparam release_eq   = $&real_eq
alterparam release_rst  = $&real_rst
alterparam release_oos1 = $&real_oos1
alterparam release_oos2 = $&real_oos2

* ------------------------------------------------------------------------------
* Cycles with oos2 held closed to 5 us, after an empty cycle and after a hit
* ------------------------------------------------------------------------------

setplot const
set o2_nodes = ( xdut.xcore.o2p xdut.xcore.o2n xdut.xcore.lp xdut.xcore.ln )
alterparam release_oos2 = $&hold
reset
tran 2n $&held_stop
let run_end = time[length(time) - 1]
set held_empty_end = "$&run_end"
linearize $o2_nodes
set held_empty_plot = $curplot

setplot const
alterparam qsig = $&qful
reset
tran 2n $&held_stop
let run_end = time[length(time) - 1]
set held_hit_end = "$&run_end"
meas tran hit_held find v(hit) at=9.99u
if hit_held lt 0.5 * v(vdd)[0]
  echo "Error: the first cycle of the held settle run ended without a hit"
  set settle_fault = 1
end
linearize $o2_nodes
set held_hit_plot = $curplot
setplot const
let real_oos2 = real_start[4]
alterparam release_oos2 = $&real_oos2
alterparam qsig = 0

* linearize fills a transient that stopped early with zeros up to the asked
* end, so the last time of each raw run is checked.
setplot const
let late_end = real_stop - grid / 2
if ($hit_end lt late_end) or ($empty_end lt late_end)
  echo "Error: a transient of the settle bench stopped before the strobe"
  set settle_fault = 1
end
if $long_end lt long_stop - grid / 2
  echo "Error: the long-phase transient of the settle bench stopped before the strobe"
  set settle_fault = 1
end
if ($held_empty_end lt held_stop - grid / 2) or ($held_hit_end lt held_stop - grid / 2)
  echo "Error: a held transient of the settle bench stopped before the strobe"
  set settle_fault = 1
end

* ------------------------------------------------------------------------------
* Node times
* ------------------------------------------------------------------------------
* In each 3 us phase the last microsecond is fitted with a line, and the
* reference is that line at the real offset into the phase. The input-pair gate
* leakage ramps the floating input and every node behind it, and the ramp
* over the extra phase length is taken out of every later phase, because a
* ramp is not settling. After the oos2 release the long cycle is read at the
* same time after its own release.

let offset = vector(points + 1) * grid
let count  = 0
let n = 1
while n le 9
  set node  = $nodes[$&n]
  set label = $labels[$&n]
  foreach name trace early long piece slope level fixed after reference_long miss_early miss_long outside late
    let {$name} = 0
  end
  unlet trace early long piece slope level fixed after reference_long miss_early miss_long outside late
  let trace = {$hit_plot}.{$node}[first, first + points]
  let early = {$empty_plot}.{$node}[first, first + points]
  let long  = {$long_plot}.{$node}

  let reference_long = 0 * offset
  let fixed = 0
  let phase = 0
  while phase lt 4
    let fit_first  = floor((cycle + stretch_start[phase] + fit_from) / grid + 0.5)
    let fit_last   = floor((cycle + stretch_start[phase] + fit_to) / grid + 0.5)
    let piece      = long[fit_first, fit_last]
    let piece_time = (vector(fit_last - fit_first + 1) + fit_first) * grid - cycle - stretch_start[phase]
    let slope      = (mean(piece * piece_time) - mean(piece) * mean(piece_time)) / (mean(piece_time * piece_time) - mean(piece_time)^2)
    let level      = mean(piece) - slope * mean(piece_time)
    let inside     = (offset ge real_start[phase]) * (offset lt real_start[phase + 1])
    let reference_long = reference_long + inside * (level + slope * (offset - real_start[phase]) - fixed)
    let fixed      = fixed + slope * (stretch - (real_start[phase + 1] - real_start[phase]))
    let phase      = phase + 1
  end
  let after = long[first + shift, first + shift + points]
  let reference_long = reference_long + (offset ge real_start[4]) * (after - fixed)

  let miss_early = abs(trace - early) - band * abs(early)
  let miss_long  = abs(trace - reference_long) - band * abs(reference_long)
  let compared   = (offset le real_start[4])
  if n gt 7
    let compared = (offset ge real_start[4])
    let strobe_hit_{$label}   = trace[read_point]
    let strobe_empty_{$label} = early[read_point]
    let strobe_long_{$label}  = reference_long[read_point]
  end
  let outside    = (((miss_early gt 0) + (miss_long gt 0)) gt 0) * compared
  let late       = vecmax(outside * offset)
  let settle_{$label}_us = late * 1e6
  let count      = count + (late ge 0)

  * A node that rests near ground has no 0.1 % band, which a missing node would meet.
  if early[points] lt 0.1
    echo "Error: $label sits below 0.1 V at the strobe of the empty cycle, so it is not the node"
    set settle_fault = 1
  end
  let n = n + 1
end

* The hit must still be on the input at the cycle start.
let input_hit   = {$hit_plot}.in[first]
let input_empty = {$empty_plot}.in[first]
if abs(input_hit - input_empty) lt 20 * band * abs(input_empty)
  echo "Error: the input shows no hit at the start of the settle cycle"
  set settle_fault = 1
end

* ------------------------------------------------------------------------------
* Latch-input error in electrons
* ------------------------------------------------------------------------------
* The second cycle has no strobe, so lp - ln is read at the strobe time less
* 4 ns. Dividing by the signed probe slope keeps the sign of the signal.

set charge_fault = 0
let slope = 0
if $?probe_slope_value
  let slope = $probe_slope_value
end
if not ((abs(slope) gt 0) and (abs(slope) lt 1e30))
  echo "Error: the settle bench has no finite latch-input change per electron"
  set charge_fault = 1
end
let per_electron = slope * 1.602177e-19

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if count lt 9
  echo "Error: the settle bench measured only part of its nodes"
  set settle_fault = 1
end
if $settle_fault eq 0
  print settle_in_us settle_ibias_us settle_vbp_us
  print settle_o1p_us settle_o1n_us settle_o2p_us settle_o2n_us
  print settle_lp_us settle_ln_us
  let settle_us = settle_in_us
  foreach label ibias vbp o1p o1n o2p o2n lp ln
    let settle_us = settle_us + (settle_{$label}_us - settle_us) * (settle_{$label}_us gt settle_us)
  end
  print settle_us
end
if ($settle_fault eq 0) and ($charge_fault eq 0)
  let settle_memory_e  = ((strobe_hit_lp - strobe_hit_ln) - (strobe_empty_lp - strobe_empty_ln)) / per_electron
  let settle_residue_e = ((strobe_hit_lp - strobe_hit_ln) - (strobe_long_lp - strobe_long_ln)) / per_electron
  print settle_memory_e settle_residue_e
end

* ------------------------------------------------------------------------------
* Error stored at the oos2 release
* ------------------------------------------------------------------------------
* The held cycle runs as the real one up to the real release, and o2p - o2n
* must agree there. Its last 1.9 us before its own release are fitted with a
* line, so the leakage ramp is left out, and the line at the real release is
* the settled state. The stored error is o2p - o2n of the real cycle at its
* release against that state, as a share of the step, which is o2p - o2n at
* the cycle start against the same state. The time is the last grid point
* before the held release at which o2p - o2n lies off the line by more than
* 0.1 % of the step. lp - ln at the strobe read against the held cycle at its
* own read is given in electrons beside it. At 70 C that reading also holds
* the threshold step's response from an operating point 4 us further along
* the leakage ramp.

set stored_fault = 0
set cases       = ( hit empty )
set real_plots  = ( $hit_plot $empty_plot )
set held_plots  = ( $held_hit_plot $held_empty_plot )
let release     = floor(real_start[4] / grid + 0.5)
let n = 1
while n le 2
  set case      = $cases[$&n]
  set real_plot = $real_plots[$&n]
  set held_plot = $held_plots[$&n]
  foreach name o2 latch held_o2 held_latch piece piece_time held_offset outside
    let {$name} = 0
  end
  unlet o2 latch held_o2 held_latch piece piece_time held_offset outside
  let o2         = {$real_plot}.xdut.xcore.o2p[first, first + points] - {$real_plot}.xdut.xcore.o2n[first, first + points]
  let latch      = {$real_plot}.xdut.xcore.lp[first, first + points] - {$real_plot}.xdut.xcore.ln[first, first + points]
  let held_o2    = {$held_plot}.xdut.xcore.o2p[first, first + held_points] - {$held_plot}.xdut.xcore.o2n[first, first + held_points]
  let held_latch = {$held_plot}.xdut.xcore.lp[first, first + held_points] - {$held_plot}.xdut.xcore.ln[first, first + held_points]

  let piece      = held_o2[held_fit, held_last]
  let piece_time = (vector(held_last - held_fit + 1) + held_fit) * grid
  let ramp       = (mean(piece * piece_time) - mean(piece) * mean(piece_time)) / (mean(piece_time * piece_time) - mean(piece_time)^2)
  let settled    = mean(piece) - ramp * mean(piece_time)
  let state      = settled + ramp * real_start[4]
  let step       = o2[0] - state
  if not (abs(o2[release] - held_o2[release]) lt 1e-5)
    echo "Error: the held $case cycle leaves the real one before the real oos2 release"
    set stored_fault = 1
  end
  if not (abs(step) gt 1e-3)
    echo "Error: the $case cycle starts within 1 mV of its settled o2p - o2n, so it has no reset step"
    set stored_fault = 1
  end
  if $stored_fault eq 0
    let stored_{$case}_pct = 100 * (o2[release] - state) / step
    let held_offset        = vector(held_last + 1) * grid
    let outside            = (abs(held_o2[0, held_last] - (settled + ramp * held_offset))) gt (1e-3 * abs(step))
    let stored_{$case}_us  = vecmax(outside * held_offset) * 1e6
    let step_{$case}_mv    = step * 1e3
    let strobe_{$case}_v   = latch[read_point] - held_latch[held_read]
  end
  let n = n + 1
end

if ($settle_fault eq 0) and ($stored_fault eq 0)
  let settle_stored_hit_pct   = stored_hit_pct
  let settle_stored_empty_pct = stored_empty_pct
  let settle_stored_hit_us    = stored_hit_us
  let settle_stored_empty_us  = stored_empty_us
  let settle_step_hit_mv      = step_hit_mv
  let settle_step_empty_mv    = step_empty_mv
  print settle_stored_hit_pct settle_stored_empty_pct settle_stored_hit_us settle_stored_empty_us
  print settle_step_hit_mv settle_step_empty_mv
  let settle_stored_pct = abs(stored_hit_pct)
  if abs(stored_empty_pct) gt settle_stored_pct
    let settle_stored_pct = abs(stored_empty_pct)
  end
  let settle_stored_us = stored_hit_us
  if stored_empty_us gt settle_stored_us
    let settle_stored_us = stored_empty_us
  end
  print settle_stored_pct settle_stored_us
end
if ($settle_fault eq 0) and ($stored_fault eq 0) and ($charge_fault eq 0)
  let settle_stored_hit_e   = strobe_hit_v / per_electron
  let settle_stored_empty_e = strobe_empty_v / per_electron
  print settle_stored_hit_e settle_stored_empty_e
end
.endc
