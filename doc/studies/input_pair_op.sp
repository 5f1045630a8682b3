input pair operating point at balance
* vp is moved off balance by dvp only for the finite-difference check of gm
.param dvp=0

vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vvm vm 0 {vref}
vvp vp 0 {vref + dvp}
xdut vp vm out ibias vdd 0 comparator
cload out 0 {cload}

.control
op

* m1 and its tail source mb1, each the psp instance nsg13_lv_nmos inside the kit's subcircuit
let id = @n.xdut.xm1.nsg13_lv_nmos[ids]
let gm = @n.xdut.xm1.nsg13_lv_nmos[gm]
let iss = @n.xdut.xmb1.nsg13_lv_nmos[ids]

let id_ua = id*1e6
let gm_ms = gm*1e3
let gm_over_id = gm/id
let iss_ua = iss*1e6
let iss_over_gm_mv = iss/gm*1e3
print id_ua gm_ms gm_over_id iss_ua iss_over_gm_mv

* terminal voltages and the small terms, for the finite-difference check of gm
let gds_ms = @n.xdut.xm1.nsg13_lv_nmos[gds]*1e3
let gmb_ms = @n.xdut.xm1.nsg13_lv_nmos[gmb]*1e3
let vgs_mv = (v(vp) - v(xdut.tail))*1e3
let vds_mv = (v(xdut.dp) - v(xdut.tail))*1e3
let vsb_mv = v(xdut.tail)*1e3
print gds_ms gmb_ms vgs_mv vds_mv vsb_mv
.endc
.end
