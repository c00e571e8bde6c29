Drawn core loop gain
.lib sky130.lib.spice tt
.include cells/csa_bias.spice
.include cells/bias.spice
.include cells/mode_buffer.spice

* drawn core with its bias leaf and the bias cell, the loop open at the x pair
.subckt core_break in xa xf vref fast vdd vss
xmode fast fast_on fast_n vdd vss mode_buffer
xbias ib ib_i1 ib_i2 ib_i3 ib_i4 vdd vss bias
xcore in xa xf xd xd out pz vdum pg vbn vcn vbpc vdd vss csa_core
xcbias ib xd vdum ref1 vref fast_on fast_n pg vbn vcn vbpc vdd vss csa_bias
cw_xd xd vss 3f $ wire estimate, join of the xd pair
cw_ib ib vss 20f $ wire estimate, bias to the core

* integrators' bias diodes on the other outputs, so the bias cell carries its real load
xmpl1 ib_i1 ib_i1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xmpl2 ib_i2 ib_i2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xmpl3 ib_i3 ib_i3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xmpl4 ib_i4 ib_i4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* first integrator's input leg, into its virtual ground at vref
xrin1 pz rin1 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrin2 rin1 rin2 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrin3 rin2 vref vss sky130_fd_pr__res_high_po w=2.85 l=130.43
.ends core_break

* supply, mode pin and reference
vsupply vdd 0 {vdd}
.param fast=0
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}
rrefv vrefsource vrefv 1k
rrefi vrefsource vrefi 1k

* voltage injection copy
cdetv inv 0 10p
xv inv av_core fv_core vrefv fast vdd 0 core_break
vpv_core av_core fv_core dc 0 ac 1

* current injection copy
cdeti ini 0 10p
xi ini ai_core fi_core vrefi fast vdd 0 core_break
vpi_core ai_core fi_core dc 0 ac 0
iinj_core 0 fi_core dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
wrdata loop.txt v(av_core) v(fv_core) i(vpi_core)
.endc
.end
