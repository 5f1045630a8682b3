comparator kickback
.param phase=20n edge=100p
.param t_rise={phase} t_high={2*phase} t_fall={3*phase} t_end={4*phase}
.param lead=1.5n lag=3n fit=0.5n quiet=0.01
.csparam t_rise={t_rise}
.csparam t_high={t_high}
.csparam t_fall={t_fall}
.csparam t_end={t_end}
.csparam lead={lead}
.csparam lag={lag}
.csparam fit={fit}
.csparam quiet={quiet}

vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}

* both inputs through rsource
vvm vm_source 0 {vref}
rvm vm_source vm {rsource}
vvp vp_source 0 pwl(0 0 {t_rise} 0 {t_rise + edge} {vref + od} {t_high} {vref + od} {t_high + edge} {vdd}
+ {t_fall} {vdd} {t_fall + edge} {vref - od})
rvp vp_source vp {rsource}
xdut vp vm out ibias vdd 0 comparator
cload out 0 {cload}

.tran 10p {t_end}

.control
run

* departure of each pin from its own source, in mV
let dvp = (v(vp) - v(vp_source))*1000
let dvm = (v(vm) - v(vm_source))*1000

* the step's coupling onto vm over the whole run, which the 0.5 V common-mode step of vp at t_high dominates
let coupling = abs(dvm)*(time ge t_rise)
let coupling_mv = vecmax(coupling)

* first edge of out in each phase that switches it, rising after t_rise and falling after t_fall
let threshold = v(vdd)[0]/2
let high = v(out) gt threshold
let last = length(high) - 1
let after = time[1,last]
let up = (high[1,last] gt high[0,last - 1]) and (after gt t_rise) and (after le t_high)
let down = (high[1,last] lt high[0,last - 1]) and (after gt t_fall) and (after le t_end)
let edges_up = floor(mean(up)*length(up) + 0.5)
let edges_down = floor(mean(down)*length(down) + 0.5)
if edges_up eq 0 or edges_down eq 0
  echo Error: out must rise after the rising step and fall after the falling step but it has $&edges_up and $&edges_down such edges
  quit
end
let t_up = vecmin(after*up + t_end*(1 - up))
let t_down = vecmin(after*down + t_end*(1 - down))

* The pins settle through rsource into about 115 fF each, a time constant of about 1.15 ns. In this bench on the
* extracted netlist at the six corners, out crosses vdd/2 6.4 to 8.7 ns after each step (5.6 to 7.6 time constants),
* and when the window opens the step still leaves up to 2.4 mV on a pin. The window therefore runs from lead before
* that edge to lag after it, and each pin's settling is taken out by continuing the decay that the pin shows over the
* fit time before the window. At tt_0c the pins leave that decay 0.4 to 0.7 ns before out crosses, so a lead of
* 1.5 ns holds all of the kick. A pin that moves less than quiet mV over the fit, or does not decay there, keeps all
* its excursion.
compose starts values $&t_rise $&t_fall
compose stops values $&t_high $&t_end
compose edges values $&t_up $&t_down
let kick_vp_mv = 0
let kick_vm_mv = 0
let phase = 0
while phase lt 2
  let t_open = edges[phase] - lead
  if t_open lt starts[phase]
    let t_open = starts[phase]
  end
  let t_close = edges[phase] + lag
  if t_close gt stops[phase]
    let t_close = stops[phase]
  end
  let t_fit = t_open - fit
  let inside = (time ge t_open) and (time le t_close)
  let later = (time - t_open + abs(time - t_open))/2

  * both pins at t_fit and t_open, by linear interpolation between the samples either side
  let at_fit = floor(mean(time le t_fit)*length(time) + 0.5) - 1
  let by_fit = (t_fit - time[at_fit])/(time[at_fit + 1] - time[at_fit])
  let at_open = floor(mean(time le t_open)*length(time) + 0.5) - 1
  let by_open = (t_open - time[at_open])/(time[at_open + 1] - time[at_open])
  let vp_fit = dvp[at_fit] + by_fit*(dvp[at_fit + 1] - dvp[at_fit])
  let vp_open = dvp[at_open] + by_open*(dvp[at_open + 1] - dvp[at_open])
  let vm_fit = dvm[at_fit] + by_fit*(dvm[at_fit + 1] - dvm[at_fit])
  let vm_open = dvm[at_open] + by_open*(dvm[at_open + 1] - dvm[at_open])

  let settle = 0*time
  if abs(vp_fit) ge quiet
    let decay = vp_open/vp_fit
    if decay gt 0 and decay lt 1
      let settle = vp_open*exp(ln(decay)*later/fit)
    end
  end
  let excess = vecmax(abs(dvp - settle)*inside)
  if excess gt kick_vp_mv
    let kick_vp_mv = excess
  end

  let settle = 0*time
  if abs(vm_fit) ge quiet
    let decay = vm_open/vm_fit
    if decay gt 0 and decay lt 1
      let settle = vm_open*exp(ln(decay)*later/fit)
    end
  end
  let excess = vecmax(abs(dvm - settle)*inside)
  if excess gt kick_vm_mv
    let kick_vm_mv = excess
  end

  let phase = phase + 1
end

let kick_mv = kick_vp_mv
if kick_vm_mv gt kick_mv
  let kick_mv = kick_vm_mv
end
print kick_mv kick_vp_mv kick_vm_mv coupling_mv
.endc
.end
