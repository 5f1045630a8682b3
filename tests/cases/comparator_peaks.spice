* stand-in for the comparator with hysteresis and narrow peaks of supply current: the latch of comparator_latch.spice,
* which draws idle from vdd, plus tents of half-width 0.5 mV in vp - vm, of height low_a at low_a_at and low_b at
* low_b_at while out is low and high_a at high_a_at and high_b at high_b_at while out is high, plus bottom while vp is
* within 0.1 V of ground and top while it is within 0.1 V of vdd
.subckt comparator vp vm out ibias vdd vss
rbias ibias vss 10k
bout out vss v = 0.5*v(vdd)*(1 + tanh(1e3*(v(vp) - v(vm) - {center} + {width}*(2*v(out)/v(vdd) - 1))))
bidle vdd vss i = {idle} + {bottom}*(v(vp) < 0.1) + {top}*(v(vp) > v(vdd) - 0.1)
blow_a vdd vss i = (v(out) < v(vdd)/2)*{low_a}*max(0, 1 - abs(v(vp) - v(vm) - {low_a_at})/5e-4)
blow_b vdd vss i = (v(out) < v(vdd)/2)*{low_b}*max(0, 1 - abs(v(vp) - v(vm) - {low_b_at})/5e-4)
bhigh_a vdd vss i = (v(out) > v(vdd)/2)*{high_a}*max(0, 1 - abs(v(vp) - v(vm) - {high_a_at})/5e-4)
bhigh_b vdd vss i = (v(out) > v(vdd)/2)*{high_b}*max(0, 1 - abs(v(vp) - v(vm) - {high_b_at})/5e-4)
.ends comparator
