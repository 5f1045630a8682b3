out with vp above and below vm

.param split=0.05

vsupply vdd 0 {vdd}
vvm vm 0 {vref}
vabove above 0 {vref + split}
vbelow below 0 {vref - split}

* one comparator for each input, so that one operating point gives both levels
iabove vdd ibias_above {ibias}
ibelow vdd ibias_below {ibias}
xabove above vm out_above ibias_above vdd 0 comparator
xbelow below vm out_below ibias_below vdd 0 comparator
cabove out_above 0 {cload}
cbelow out_below 0 {cload}

.control
op
let out_above_mv = v(out_above)*1e3
let out_below_mv = v(out_below)*1e3
let bo_above_mv = v(xabove.bo)*1e3
let bo_below_mv = v(xbelow.bo)*1e3
print out_above_mv out_below_mv bo_above_mv bo_below_mv
.endc
.end
