comparator kickback
.param phase=20n edge=100p
.param t_rise={phase} t_high={2*phase} t_fall={3*phase} t_end={4*phase}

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

* excursion of the vm pin in mV
bkick kick 0 v = abs(v(vm) - {vref})*1000

* from the first edge of vp, because the inputs are static before it and anything earlier is the settling of the
* initial operating point
.tran 10p {t_end}
.meas tran kick_mv max v(kick) from={t_rise} to={t_end}
.end
