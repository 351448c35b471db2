* Albiq behavioural PLL, settling from a 100 ps late feedback edge
* ----------------------------------------------------------------------------
* loop.sp : behavioural loop settling and lock figures
* ----------------------------------------------------------------------------
.include pll.spice
.option num_threads=1

.control
set num_threads=1
run

* ---------------------------------------------------------------- phase errors
* Each feedback edge is paired with the reference edge of the same count,
* which holds while the error stays under half a reference period. A failed
* meas keeps the old value, so every result is preset to a value it can
* never take and checked.
let count     = 200
let tolerance = 10e-12
let k         = 1
let lowest    = 0
let highest   = -1
let outside   = 0
let tail_low  = 1
let tail_high = -1
while k <= count
  let edge_error = 1
  meas tran edge_error trig v(ref) val=0.9 rise=$&k targ v(fb) val=0.9 rise=$&k
  if abs(edge_error) > 5e-9
    echo "edge $&k of the feedback is missing or a cycle has slipped"
    quit 1
  end
  if abs(edge_error) > tolerance
    let outside = k
  end
  if edge_error < lowest
    let lowest = edge_error
  end
  if edge_error > highest
    let highest = edge_error
  end
  if k > count - 10
    if edge_error < tail_low
      let tail_low = edge_error
    end
    if edge_error > tail_high
      let tail_high = edge_error
    end
  end
  let k = k + 1
end

* ---------------------------------------------------------------- figures
* A loop still outside the band in its last ten cycles has not settled, so
* the run stops with an error instead of printing figures.
if outside > count - 10
  echo "loop did not settle: edge $&outside is more than 10 ps off"
  quit 1
end
let settled     = outside + 1
let last        = count
let first       = count - 10
let start_edge  = -1
let settle_edge = -1
let tail_start  = -1
let tail_stop   = -1
meas tran start_edge  when v(fb)=0.9 rise=1
meas tran settle_edge when v(fb)=0.9 rise=$&settled
meas tran tail_start  when v(fb)=0.9 rise=$&first
meas tran tail_stop   when v(fb)=0.9 rise=$&last
if start_edge < 0 | settle_edge < 0 | tail_start < 0 | tail_stop < 0
  echo "feedback edge measurement failed"
  quit 1
end
let wander_ps      = (tail_high - tail_low)*1e12
let freq_error_ppm = (10/(tail_stop - tail_start)/100e6 - 1)*1e6
let settle_ns      = (settle_edge - start_edge)*1e9
let overshoot_ps   = -lowest*1e12
let initial_ps     = highest*1e12
let overshoot_pct  = 100*overshoot_ps/initial_ps
echo
echo "wander_ps = $&wander_ps"
echo "freq_error_ppm = $&freq_error_ppm"
echo "settle_ns = $&settle_ns"
echo "overshoot_ps = $&overshoot_ps"
echo "overshoot_pct = $&overshoot_pct"
echo "initial_error_ps = $&initial_ps"
.endc
.end
