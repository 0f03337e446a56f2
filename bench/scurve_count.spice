* ==============================================================================
* scurve_count.spice : hits counted at the strobes of a pulse train
* ==============================================================================
* Run after the train's transient. The deck holds the nodes hit, vdd and
* step_level and sets the variable pulse_cycles.

.control

* decisions
* The hit is held from the strobe at 9.8 us to the next one, and is read at
* 9.95 us of each cycle. A level between 30 % and 70 % of vdd is no decision.
* A failed measure keeps the level of the cycle before, so the level is cleared
* first and a failure stays a failure.
meas tran supply   find v(vdd)        at=1u
meas tran charge_e find v(step_level) at=1u
let cycles  = $pulse_cycles
let stopped = time[length(time) - 1] lt cycles * 10u - 0.05u
let cycle   = 0
let hits    = 0
let unknown = 0
while cycle lt cycles
  let read_time = cycle * 10u + 9.95u
  let hit_level = 0
  unlet hit_level
  meas tran hit_level find v(hit) at=$&read_time
  let hits    = hits + (hit_level gt 0.7 * supply)
  let unknown = unknown + (hit_level gt 0.3 * supply) * (hit_level lt 0.7 * supply)
  let cycle   = cycle + 1
end

let fraction = hits / cycles
if stopped
  echo "Error: the transient ended before the last read"
else
  if unknown gt 0
    echo "Error: a hit level read neither low nor high"
  else
    print charge_e
    print cycles
    print hits
    print fraction
  end
end
.endc
