comparator propagation delay, short windows for the sizing search
.param phase=20n edge=100p
* the windows of benches/delay.sp shortened where the circuit starts from its operating point (before the
* rising step) and after each edge has been measured; vp still stays at vdd for one phase before the falling step,
* because the falling delay at vref 0.85 V depends on that time. A rising delay over 10 ns is not measured
.param t_rise=2n t_high=12n t_fall={t_high + phase} t_end={t_fall + 10n}
.param cross_rise={t_rise + edge*vref/(vref + od)}
.param cross_fall={t_fall + edge*(vdd - vref)/(vdd - vref + od)}

vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vvm vm 0 {vref}
vvp vp 0 pwl(0 0 {t_rise} 0 {t_rise + edge} {vref + od} {t_high} {vref + od} {t_high + edge} {vdd}
+ {t_fall} {vdd} {t_fall + edge} {vref - od})
xdut vp vm out ibias vdd 0 comparator
cload out 0 {cload}

* nanoseconds since vp crossed vref in each phase
bsince_rise since_rise 0 v = (time - {cross_rise})*1e9
bsince_fall since_fall 0 v = (time - {cross_fall})*1e9

.tran 10p {t_end}
.meas tran tpd_rise_ns find v(since_rise) when v(out)={vdd/2} rise=1 from={t_rise} to={t_high}
.meas tran tpd_fall_ns find v(since_fall) when v(out)={vdd/2} fall=1 from={t_fall} to={t_end}
.end
