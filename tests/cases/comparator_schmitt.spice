* stand-in for the comparator: a schmitt trigger with trip points near vm + hysteresis and vm - hysteresis and a 1 ns
* response, whose out also carries a pulse of height glitch from glitch_start to glitch_stop
.subckt comparator vp vm out ibias vdd vss
rbias ibias vss 10k
bdrive drive vss v = 0.5 + 0.5*tanh(1e5*(v(vp) - v(vm) + {hysteresis}*(2*v(state) - 1)))
rstate drive state 1k
cstate state vss 1p
vglitch glitch vss pwl(0 0 {glitch_start} 0 {glitch_start + 100p} {glitch} {glitch_stop} {glitch} {glitch_stop + 100p} 0)
bout out vss v = v(vdd)*v(state) + v(glitch)
.ends comparator
