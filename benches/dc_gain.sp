comparator dc gain with r = 1
.param center=0 span=2m step=10u

vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vvm vm 0 {vref}
vvp vp vm dc 0 ac 1
cload out 0 {cload}
xdut vp vm out ibias vdd 0 comparator_r1
.dc vvp {center - span} {center + span} {step}

.control
run
let offset = v(vp) - v(vm)
let vout = v(out)
let points = length(vout)
let last = points - 1
let threshold = v(vdd)[0]/2
if points lt 3
  echo Error: the sweep has $&points points and needs at least 3 for a slope
  quit
end
if vecmax(vout) le threshold or vecmin(vout) ge threshold
  echo Error: out does not cross vdd/2 over the sweep and has no gain to report
  quit
end

* slopes between neighbouring points, and the cap that the step puts on them
let step_mv = (offset[1] - offset[0])*1000
let slope = abs((vout[1,last] - vout[0,last - 1])/(offset[1,last] - offset[0,last - 1]))
let largest = vecmax(slope)
let swing = vecmax(vout) - vecmin(vout)
let cap = swing/(offset[1] - offset[0])
if largest ge cap/2
  echo Error: a step of $&step_mv mV gives a largest slope of $&largest V/V at or above half its cap of $&cap V/V
  quit
end

* first interval with the largest slope, taken at its midpoint
let index = vector(length(slope))
let where = vecmin(index + length(slope)*(slope lt largest))
let gain_vp = (offset[where] + offset[where + 1])/2
let gain = largest
let gain_vp_mv = gain_vp*1000
print gain gain_vp_mv

* small-signal gain at the same bias
alter vvp dc = gain_vp
ac lin 1 1 1
let ac_gain = abs(v(out)/v(vp))
print ac_gain
.endc
.end
