comparator delay past the trip point on a slow ramp
* slope (V/s), span (V), trip (V above vref), hold (s) and tmax (s) are set by the driver
.param t_ramp={2*span/slope} t_trip={(span + trip)/slope} t_end={t_ramp + hold}

vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vvm vm 0 {vref}
vvp vp 0 pwl(0 {vref - span} {t_ramp} {vref + span})
xdut vp vm out ibias vdd 0 comparator
cload out 0 {cload}

* nanoseconds since vp crossed the trip point
bsince since 0 v = (time - {t_trip})*1e9

* autostop ends the run once both measures have a value, which is shortly after out switches.
* without a switch the run goes on to hold past the end of the ramp and delay_ns fails.
.option autostop
.tran 10p {t_end} 0 {tmax}
.meas tran delay_ns find v(since) when v(out)={vdd/2} rise=1
.meas tran settled_ns find v(since) when v(out)={0.9*vdd} rise=1

* quit before the end of the block, because in batch mode a deck with .meas is otherwise simulated a second time
.control
run
quit
.endc
.end
