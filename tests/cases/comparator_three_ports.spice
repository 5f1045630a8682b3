* a cell with three ports where the benches need six
.subckt comparator vp vm out
rout out 0 1k
.ends comparator
