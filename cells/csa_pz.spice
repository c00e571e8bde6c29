* Charge amplifier and pole-zero

.subckt csa_pz in out pz ref1 vref fast fast_n ib vdd vss

* drawn core and schematic bias
xcore in x x xd xd out pz vdum pg vbn vcn vbpc vdd vss csa_core
xbias ib xd vdum ref1 vref fast fast_n pg vbn vcn vbpc vdd vss csa_bias

* The drawn core leaves x and xd open as port pairs, so these two wires close the loops.
cw_x x vss 5f $ wire estimate, join of the x pair
cw_xd xd vss 3f $ wire estimate, join of the xd pair
.ends csa_pz
