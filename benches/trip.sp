comparator trip points
.param span=0.15 fine={min(0.03, span)} coarse_step=1m fine_step=0.1m
.param coarse={int((span - fine)/coarse_step + 0.5)} fines={int(2*fine/fine_step + 0.5)}
.param half={2*coarse + fines} upper={coarse + fines}

vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vvm vm 0 {vref}
xdut vp vm out ibias vdd 0 comparator

* one dc sweep of an index, up and then down, onto a grid that is fine near vref.
* the offset node sits near 0 v, so that newton's relative tolerance stays under the fine step at the bends of the grid.
* numparam pastes a brace on a b-source line in as text, without parentheses, so each brace holds one name.
vindex index 0 0
bdistance distance 0 v = abs(v(index) - {half})
boffset offset 0 v = {span} - {coarse_step}*min(v(distance), {coarse}) - {fine_step}*min(max(v(distance) - {coarse}, 0), {fines})
+ - {coarse_step}*max(v(distance) - {upper}, 0)
evp vp vm offset 0 1
.dc vindex 0 {2*half} 1

.control
run
let vp_mv = (v(vp) - v(vm))*1000
let vout = v(out)
let threshold = v(vdd)[0]/2
let high = vout gt threshold
let last = length(high) - 1
let turn = last/2

* jumps of out across vdd/2 on each half, with vp at each crossing
let jumps_up = 0
let jumps_down = 0
let trip_up = 0
let trip_down = 0
let k = 1
while k <= last
  if high[k] ne high[k - 1]
    let crossing = vp_mv[k - 1] + (vp_mv[k] - vp_mv[k - 1])*(threshold - vout[k - 1])/(vout[k] - vout[k - 1])
    if k <= turn
      let jumps_up = jumps_up + 1
      let trip_up = crossing
    else
      let jumps_down = jumps_down + 1
      let trip_down = crossing
    end
  end
  let k = k + 1
end

* figures only when each sweep starts in its own state and jumps exactly once
let start_up = high[0]
let start_down = high[turn]
if start_up eq 0 and start_down eq 1 and jumps_up eq 1 and jumps_down eq 1
  let trip_rise_mv = trip_up
  let trip_fall_mv = trip_down
  let hysteresis_mv = (trip_up - trip_down)/2
  let offset_mv = (trip_up + trip_down)/2
  print trip_rise_mv trip_fall_mv hysteresis_mv offset_mv
else
  echo no trip figures: out starts the sweeps at $&start_up and $&start_down and jumps $&jumps_up and $&jumps_down times
end
.endc
.end
