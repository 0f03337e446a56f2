* ==============================================================================
* settle_tau_measure.spice : time constants of the reset configuration
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing and disturbances
* ------------------------------------------------------------------------------
* kick is 0 in the quiet run and 1 in the disturbed run. The difference of the
* two leaves out the kicks of the phase edges and the drift of the floating
* input. The releases are this bench's own and do not follow the sequencer's
* ticks: each stage is held in its reset configuration long enough for its kick
* to decay before the next release.

.param release_eq   = 100n
.param release_rst  = 200n
.param kick_input   = 400n
.param release_oos1 = 2u
.param kick_output  = 2.2u
.param test_off     = 4.2u
.param release_oos2 = 4.3u
.param hit_time     = 4.4u
.param stop_time    = 7u

.param kick         = 0
.param q_input      = {300 * 1.602177e-19}
.param q_output     = {3000 * 1.602177e-19}
.param i_test       = 10n
.param q_hit        = {1e5 * 1.602177e-19}

.csparam kick_input   = {kick_input}
.csparam release_oos1 = {release_oos1}
.csparam kick_output  = {kick_output}
.csparam test_off     = {test_off}
.csparam hit_time     = {hit_time}
.csparam stop_time    = {stop_time}
.csparam i_test       = {i_test}

* ------------------------------------------------------------------------------
* Phase sources
* ------------------------------------------------------------------------------
* thr, inj and strobe stay low, so the latch is held in reset.

vrst_s    rst_s    0 pwl(0 {vdd} {release_rst} {vdd} {release_rst + 2n} 0)
veq_s     eq_s     0 pwl(0 {vdd} {release_eq} {vdd} {release_eq + 2n} 0)
voos1_s   oos1_s   0 pwl(0 {vdd} {release_oos1} {vdd} {release_oos1 + 2n} 0)
voos2_s   oos2_s   0 pwl(0 {vdd} {release_oos2} {vdd} {release_oos2 + 2n} 0)
vthr_s    thr_s    0 0
vinj_s    inj_s    0 0
vstrobe_s strobe_s 0 0

rrst      rst_s    rst    1k
req       eq_s     eq     1k
roos1     oos1_s   oos1   1k
roos2     oos2_s   oos2   1k
rthr      thr_s    thr    1k
rinj      inj_s    inj    1k
rstrobe   strobe_s strobe 1k

* ------------------------------------------------------------------------------
* Disturbances
* ------------------------------------------------------------------------------

* stage 1, input floating and oos1 closed
iinput    0              in             pulse(0 {kick * q_input / 2n} {kick_input} 0.5n 0.5n 1.5n)

* stage 2, oos1 open and oos2 closed
* Stage 2 is kicked on its outputs. Through i2p it follows a step within about
* 20 ns, and only a few percent of its response carry the time constant of o2
* on Cc2, too little for the fit. The charge is spread over 40 ns, so that the
* fast recovery of lp through the oos2 switch (some 200 kohm at ss_cold) is
* mostly over when the decay falls to 30 %.
ioutp     0              xdut.xcore.o2p pulse(0 {kick * q_output / 40n} {kick_output} 0.5n 0.5n 39.5n)
ioutn     xdut.xcore.o2n 0              pulse(0 {kick * q_output / 40n} {kick_output} 0.5n 0.5n 39.5n)

* oos2 test current
* It flows from the operating point on, so lp and ln need no settling at the
* read, and stops before oos2 opens.
itestp    0              xdut.xcore.lp  pwl(0 {kick * i_test} {test_off} {kick * i_test} {test_off + 2n} 0)
itestn    xdut.xcore.ln  0              pwl(0 {kick * i_test} {test_off} {kick * i_test} {test_off + 2n} 0)

* bias lines, every switch open
* A 100 ke hit, delivered in 2 ns on the input, kicks ibias and vbp through the
* stages as a full-scale hit does.
ihit      0              in             pulse(0 {kick * q_hit / 2n} {hit_time} 0.5n 0.5n 1.5n)

.control

* ------------------------------------------------------------------------------
* Bench constants
* ------------------------------------------------------------------------------
* A failed let keeps its old value, so every figure is cleared first.

setplot const
foreach name tau1_ns tau2_ns ibias_tau_ns vbp_tau_ns oos2_kohm
  let {$name} = 0
end
unlet tau1_ns tau2_ns ibias_tau_ns vbp_tau_ns oos2_kohm
set tau_fault = 0

let grid        = 2e-9
let hold_margin = 4e-9
let final_span  = 20e-9
let upper       = 0.3
let lower       = 0.03
let least       = 20
let rise_limit  = 2e-3
let hold_taus   = 3
let stop        = stop_time
let total       = floor(stop / grid + 0.5)

set figures = ( tau1_ns tau2_ns ibias_tau_ns vbp_tau_ns )
set traces  = ( stage1 stage2 ibias_line vbp_line )
compose fit_from values $&kick_input $&kick_output $&hit_time $&hit_time
compose fit_to   values $&release_oos1 $&test_off $&stop_time $&stop_time

set nodes = ( ibias xdut.vbp xdut.xcore.o1p xdut.xcore.o1n xdut.xcore.o2p xdut.xcore.o2n xdut.xcore.lp xdut.xcore.ln )
save $nodes

* ------------------------------------------------------------------------------
* Quiet and disturbed runs
* ------------------------------------------------------------------------------

alterparam kick = 0
reset
tran 2n $&stop
linearize $nodes
set quiet_plot = $curplot

setplot const
alterparam kick = 1
reset
tran 2n $&stop
linearize $nodes
set kicked_plot = $curplot

setplot const
let quiet_points  = length({$quiet_plot}.time)
let kicked_points = length({$kicked_plot}.time)
if (quiet_points lt total + 1) or (kicked_points lt total + 1)
  echo "Error: a transient of the settle_tau bench stopped early"
  set tau_fault = 1
end

* ------------------------------------------------------------------------------
* Differences
* ------------------------------------------------------------------------------

foreach name stage1 stage2 ibias_line vbp_line latch
  let {$name} = 0
end
unlet stage1 stage2 ibias_line vbp_line latch
let stage1     = ({$kicked_plot}.xdut.xcore.o1p - {$kicked_plot}.xdut.xcore.o1n) - ({$quiet_plot}.xdut.xcore.o1p - {$quiet_plot}.xdut.xcore.o1n)
let stage2     = ({$kicked_plot}.xdut.xcore.o2p - {$kicked_plot}.xdut.xcore.o2n) - ({$quiet_plot}.xdut.xcore.o2p - {$quiet_plot}.xdut.xcore.o2n)
let ibias_line = {$kicked_plot}.ibias - {$quiet_plot}.ibias
let vbp_line   = {$kicked_plot}.xdut.vbp - {$quiet_plot}.xdut.vbp
let latch      = ({$kicked_plot}.xdut.xcore.lp - {$kicked_plot}.xdut.xcore.ln) - ({$quiet_plot}.xdut.xcore.lp - {$quiet_plot}.xdut.xcore.ln)

* ------------------------------------------------------------------------------
* Exponential fits
* ------------------------------------------------------------------------------
* The deviation is taken from the mean of the last 20 ns of the hold. A line
* is fitted to its log from the first point below 30 % of its peak to the first
* below 3 %. In that window the deviation must not rise by more than 0.2 % of
* the peak from one point to the next, after it the deviation must stay inside
* 3 %, and the hold must run on for three fitted time constants. The check
* starts at the window, because for some tens of ns after a hit the stages
* still slew into saturation and kick the lines again.

let n = 1
while n le 4
  set figure = $figures[$&n]
  set trace  = $traces[$&n]
  foreach name segment level deviation peak peak_index sense size start finish rises late window window_time logs slope tau
    let {$name} = 0
  end
  unlet segment level deviation peak peak_index sense size start finish rises late window window_time logs slope tau
  let fit_points = 0
  set fit_fault = 0

  let first      = floor(fit_from[n - 1] / grid + 0.5)
  let last       = floor((fit_to[n - 1] - hold_margin) / grid + 0.5)
  let settled    = floor(final_span / grid + 0.5)
  let count      = last - first + 1
  let index      = vector(count)
  let segment    = {$trace}[first, last]
  let level      = mean(segment[count - settled, count - 1])
  let deviation  = segment - level
  let peak       = vecmax(abs(deviation))
  let peak_index = vecmin(index + (abs(deviation) lt peak) * 1e9)
  let sense      = deviation[peak_index] / abs(deviation[peak_index])
  let size       = sense * deviation
  let start      = vecmin(index + (((size gt upper * peak) + (index lt peak_index)) gt 0) * 1e9)
  let finish     = vecmin(index + (((size gt lower * peak) + (index lt start)) gt 0) * 1e9)
  if finish lt count
    let fit_points = finish - start + 1
  end

  if fit_points lt least
    echo "Error: the $figure fit has fewer than 20 points between 30 % and 3 % of its peak"
    set fit_fault = 1
  else
    let rises = size[start + 1, finish] - size[start, finish - 1]
    let late  = abs(deviation[finish, count - 1])
    if vecmax(rises) gt rise_limit * peak
      echo "Error: the $figure decay is not monotonic"
      set fit_fault = 1
    end
    if vecmax(late) gt lower * peak
      echo "Error: the $figure decay leaves its 3 % band after the fit window"
      set fit_fault = 1
    end
    let window      = size[start, finish]
    let window_time = vector(fit_points) * grid
    let logs        = ln(window)
    let slope       = (mean(logs * window_time) - mean(logs) * mean(window_time)) / (mean(window_time * window_time) - mean(window_time)^2)
    let tau         = -1 / slope
    if not ((tau gt 0) and (tau lt 1))
      echo "Error: the $figure fit does not decay"
      set fit_fault = 1
    else
      if (count - 1 - finish) * grid lt hold_taus * tau
        echo "Error: the hold after the $figure window is shorter than three time constants"
        set fit_fault = 1
      end
    end
  end

  if ($fit_fault eq 0) and ($tau_fault eq 0)
    let {$figure} = tau * 1e9
    print {$figure}
  end
  let n = n + 1
end

* ------------------------------------------------------------------------------
* oos2 on-resistance
* ------------------------------------------------------------------------------
* The test current enters lp and leaves ln, so none of it crosses the 1 kohm
* of the vcml reference, and lp - ln moves by both switches in series. The
* figure is their mean.

let read_last  = floor((test_off - hold_margin) / grid + 0.5)
let read_first = read_last - floor(final_span / grid + 0.5)
let offset     = 0
let offset     = mean(latch[read_first, read_last])
let resistance = offset / (2 * i_test)
if not ((resistance gt 0) and (resistance lt 1e9))
  echo "Error: the test current gives no oos2 on-resistance"
  set tau_fault = 1
end
if $tau_fault eq 0
  let oos2_kohm = resistance / 1e3
  print oos2_kohm
end
.endc
