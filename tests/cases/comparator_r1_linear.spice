* stand-in for the comparator with r = 1: out leaves vdd/2 with slope gain_below for vp under vm and gain_above
* for vp over vm, and is clipped to 0 and top
.subckt comparator_r1 vp vm out ibias vdd vss
rbias ibias vss 10k
bout out vss v = min(max(0.5*v(vdd) + {gain_below}*min(v(vp) - v(vm), 0) + {gain_above}*max(v(vp) - v(vm), 0), 0), {top})
.ends comparator_r1
