* stand-in for the comparator with hysteresis: a latch of loop gain 1000 width, whose trip points lie inside center + width and center - width
.subckt comparator vp vm out ibias vdd vss
rbias ibias vss 10k
bout out vss v = 0.5*v(vdd)*(1 + tanh(1e3*(v(vp) - v(vm) - {center} + {width}*(2*v(out)/v(vdd) - 1))))
.ends comparator
