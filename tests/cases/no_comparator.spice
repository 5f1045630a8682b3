* a cell file that holds no comparator
.subckt buffer in out vdd vss
bout out vss v = v(in)
.ends buffer
