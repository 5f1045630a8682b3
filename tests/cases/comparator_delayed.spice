* stand-in for the comparator: it switches where vp - vm crosses threshold and answers through two delay lines,
* the slower one on the rising edge when slow_rise is 1 and on the falling edge when it is 0
.subckt comparator vp vm out ibias vdd vss
rbias ibias vss 10k
bcore core vss v = 0.5 + 0.5*tanh((v(vp) - v(vm) - {threshold})/1m)
rshort core short_in 50
tshort short_in vss short_out vss z0=50 td={short_delay}
rshort_end short_out vss 50
rlong core long_in 50
tlong long_in vss long_out vss z0=50 td={long_delay}
rlong_end long_out vss 50
bout out vss v = 2*{vdd}*({slow_rise} > 0.5 ? min(v(short_out), v(long_out)) : max(v(short_out), v(long_out)))
.ends comparator
