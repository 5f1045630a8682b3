comparator supply current

vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vvm vm 0 {vref}
vvp vp vm 50m
xdut vp vm out ibias vdd 0 comparator

* each current only when out is in the state that its name gives
.control
op
let idd_out_high_ua = -i(vsupply)*1e6
if v(out) gt v(vdd)/2
  print idd_out_high_ua
else
  echo no idd_out_high_ua: out is low with vp above vm
end

alter vvp dc = -50m
op
let idd_out_low_ua = -i(vsupply)*1e6
if v(out) lt v(vdd)/2
  print idd_out_low_ua
else
  echo no idd_out_low_ua: out is high with vp below vm
end
.endc
.end
