Dummy preamplifier loop gain
.lib sky130.lib.spice tt
.include cells/channel.spice

* channel with the dummy's unity-feedback loop brought out
.subckt channel_dummy_break in out vref xda xdf fast vdd vss
xmode fast fast_on fast_n vdd vss mode_buffer
xbias ib_fe ib_i1 ib_i2 ib_i3 ib_i4 vdd vss bias
xcore in x x xda xdf csa pz vdum pg vbn vcn vbpc vdd vss csa_core
xcbias ib_fe xdf vdum ref1 vref fast_on fast_n pg vbn vcn vbpc vdd vss csa_bias
cw_x x vss 5f $ wire estimate, join of the x pair
cw_xd xda vss 3f $ wire estimate, join of the xd pair
xint1 pz o1 ref1 fast_on fast_n ib_i1 vdd vss integrator
xint2 o1 o2 vref fast_on fast_n ib_i2 vdd vss integrator
xint3 o2 o3 vref fast_on fast_n ib_i3 vdd vss integrator
xint4 o3 out vref fast_on fast_n ib_i4 vdd vss integrator
.ends channel_dummy_break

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
xv inv outv vrefv av_dummy fv_dummy fast vdd 0 channel_dummy_break
vpv_dummy av_dummy fv_dummy dc 0 ac 1
cloadv outv 0 2p

* current injection copy
cdeti ini 0 10p
xi ini outi vrefi ai_dummy fi_dummy fast vdd 0 channel_dummy_break
vpi_dummy ai_dummy fi_dummy dc 0 ac 0
iinj_dummy 0 fi_dummy dc 0 ac 1
cloadi outi 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
wrdata loop.txt v(av_dummy) v(fv_dummy) i(vpi_dummy)
.endc
.end
