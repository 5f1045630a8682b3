* wiring of a small extracted cell: vop in two pieces, a coupling to vom, and a capacitor inside vop
.subckt comparator vp vm out ibias vdd vss
Cw0 vop__a_1 vss 1.5e-15
Cw1 vop__a_2 vss 2.0e-15
Cw2 vop__a_1 vom 0.25e-15
Cw3 vop__a_1 vop__a_2 0.1e-15
Rw0 vop__a_1 vop__a_2 12.5
.ends comparator
