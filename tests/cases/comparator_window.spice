* memoryless stand-in for the comparator: out sits at level while vp - vm lies above edge_a and below edge_b, or above
* edge_c, and the cell draws idle from vdd, plus extra while out is above vdd/2
.subckt comparator vp vm out ibias vdd vss
rbias ibias vss 10k
bout out vss v = {level}*((v(vp) - v(vm) > {edge_a}) - (v(vp) - v(vm) > {edge_b}) + (v(vp) - v(vm) > {edge_c}))
bload vdd vss i = {idle} + {extra}*(v(out) > v(vdd)/2)
.ends comparator
