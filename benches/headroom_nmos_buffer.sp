input pair and tail headroom at balance, nmos buffer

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

* preamp tail
let mb1_vds_mv = v(xdut.tail)*1e3
let mb1_vdsat_mv = @n.xdut.xmb1.nsg13_lv_nmos[vdss]*1e3
let mb1_headroom_mv = mb1_vds_mv - mb1_vdsat_mv
print mb1_vds_mv mb1_vdsat_mv mb1_headroom_mv

* buffer tail, an nmos on ibias with its source on vss
* on a netlist whose mbt is a pmos the read below is an ngspice error, so no figure is printed
let mbt_vds_mv = v(xdut.bt)*1e3
let mbt_vdsat_mv = @n.xdut.xmbt.nsg13_lv_nmos[vdss]*1e3
let mbt_headroom_mv = mbt_vds_mv - mbt_vdsat_mv
let bt_mv = v(xdut.bt)*1e3
print mbt_vds_mv mbt_vdsat_mv mbt_headroom_mv bt_mv
.endc
.end
