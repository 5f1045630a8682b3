* the kickback stand-in, cut off before its .ends
.subckt comparator vp vm out ibias vdd vss
rbias ibias vss 10k
bcore core vss v = 0.5 + 0.5*tanh((v(vp) - v(vm))/1m)

* edge speed by direction
rfast core fast 1k
cfast fast vss {fast/1k}
rslow core slow 1k
cslow slow vss {slow/1k}
bedge edge vss v = {slow_rise} > 0.5 ? min(v(fast), v(slow)) : max(v(fast), v(slow))
