Charge amplifier block, loop gain at x
.include header.spice
.include cells.spice
.include csa_pz.spice

* block with the loop brought out at x
.subckt csa_pz_break in out pz ref1 vref fast fast_n ib xa xf vdd vss
xcore in xa xf xd xd out pz vdum pg vbn vcn vbpc vdd vss csa_core
xcbias ib xd vdum ref1 vref fast fast_n pg vbn vcn vbpc vdd vss csa_bias
cw_x xa vss 5f $ wire estimate, join of the x pair
cw_xd xd vss 3f $ wire estimate, join of the xd pair
.ends csa_pz_break

* block with its bias, its load and the channel's wire loads
.subckt block ref xa xf fast_on fast_n vdd vss
cdet in vss 10p
xbias ib_fe ib_i1 ib_i2 ib_i3 ib_i4 vdd vss bias
xcsa in csa pz ref1 ref fast_on fast_n ib_fe xa xf vdd vss csa_pz_break
xint1 pz o1 ref1 fast_on fast_n ib_i1 vdd vss integrator
* next stage's input resistor at its nominal value, 45 kOhm slow and 14.8 kOhm fast
rnext o1 ref {45k + fast*(14.8k - 45k)}
* unused sinks of the bias cell, tied off
vspare2 ib_i2 vdd 0
vspare3 ib_i3 vdd 0
vspare4 ib_i4 vdd 0
cw_in in vss 60f
cw_csa csa vss 10f
cw_pz pz vss 15f
cw_ref1 ref1 vss 15f
cw_o1 o1 vss 15f
cw_ib_fe ib_fe vss 20f
cw_ib_i1 ib_i1 vss 20f
.ends block

* supply and reference
vsupply vdd 0 {vdd}
vrefsource vrefsource 0 {vref}
rrefv vrefsource vrefv 1k
rrefi vrefsource vrefi 1k
cw_vrefv vrefv 0 60f
cw_vrefi vrefi 0 60f

* mode pin and its buffer, in the mode of the run
.include mode.spice
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
xmode fast fast_on fast_n vdd 0 mode_buffer

* voltage injection copy
xv vrefv av fv fast_on fast_n vdd 0 block
vpv av fv dc 0 ac 1

* current injection copy
xi vrefi ai fi fast_on fast_n vdd 0 block
vpi ai fi dc 0 ac 0
iinj 0 fi dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
wrdata csa_loop.txt v(av) v(fv) i(vpi)
.endc
.end
