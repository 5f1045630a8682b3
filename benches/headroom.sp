input pair headroom at balance

vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vvm vm 0 {vref}
vvp vp 0 {vref}
xdut vp vm out ibias vdd 0 comparator
cload out 0 {cload}

.control
op

* vdss is the psp drain saturation voltage of the instance inside the kit's subcircuit
let m1_vds_mv = (v(xdut.dp) - v(xdut.tail))*1e3
let m2_vds_mv = (v(xdut.dm) - v(xdut.tail))*1e3
let m1_vdsat_mv = @n.xdut.xm1.nsg13_lv_nmos[vdss]*1e3
let m2_vdsat_mv = @n.xdut.xm2.nsg13_lv_nmos[vdss]*1e3
let m1_headroom_mv = m1_vds_mv - m1_vdsat_mv
let m2_headroom_mv = m2_vds_mv - m2_vdsat_mv
let tail_mv = v(xdut.tail)*1e3
print m1_vds_mv m1_vdsat_mv m1_headroom_mv m2_vds_mv m2_vdsat_mv m2_headroom_mv tail_mv
.endc
.end
