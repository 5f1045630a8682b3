* stand-in for the comparator: out switches where vp crosses vm, node swing steps by swing volts with it and couples
* onto vp through ccp and onto vm through ccm, cgp and cgm load the pins and cpm joins them. The edge settles with
* time constant slow on the rising edge when slow_rise is 1, on the falling edge when it is 0, and with fast on the
* other. glitch amperes flow into vm for 20 ps at glitch_at.
.subckt comparator vp vm out ibias vdd vss
rbias ibias vss 10k
bcore core vss v = 0.5 + 0.5*tanh((v(vp) - v(vm))/1m)

* edge speed by direction
rfast core fast 1k
cfast fast vss {fast/1k}
rslow core slow 1k
cslow slow vss {slow/1k}
bedge edge vss v = {slow_rise} > 0.5 ? min(v(fast), v(slow)) : max(v(fast), v(slow))
bout out vss v = {vdd}*v(edge)
bswing swing vss v = {swing}*v(edge)

* loads and couplings of the pins
ccp swing vp {ccp}
ccm swing vm {ccm}
cgp vp vss {cgp}
cgm vm vss {cgm}
cpm vp vm {cpm}
iglitch vss vm pulse(0 {glitch} {glitch_at} 10p 10p 10p)
.ends comparator
