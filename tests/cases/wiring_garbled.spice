* a capacitor whose value carries a unit suffix that the study does not read
.subckt comparator vp vm out ibias vdd vss
Cw0 vop__a_1 vss 1.5f
.ends comparator
