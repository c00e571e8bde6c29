Charge amplifier loop gain
.lib sky130.lib.spice tt
.include cells/channel.spice

* channel with the charge amplifier loop brought out at x
.subckt channel_csa_break in out vref xa xf fast vdd vss
xmode fast fast_on fast_n vdd vss mode_buffer
xbias ib_fe ib_i1 ib_i2 ib_i3 ib_i4 vdd vss bias
xcore in xa xf xd xd csa pz vdum pg vbn vcn vbpc vdd vss csa_core
xcbias ib_fe xd vdum ref1 vref fast_on fast_n pg vbn vcn vbpc vdd vss csa_bias
cw_x xa vss 5f $ wire estimate, join of the x pair
cw_xd xd vss 3f $ wire estimate, join of the xd pair
xint1 pz o1 ref1 fast_on fast_n ib_i1 vdd vss integrator
xint2 o1 o2 vref fast_on fast_n ib_i2 vdd vss integrator
xint3 o2 o3 vref fast_on fast_n ib_i3 vdd vss integrator
xint4 o3 out vref fast_on fast_n ib_i4 vdd vss integrator
.ends channel_csa_break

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
xv inv outv vrefv av_csa fv_csa fast vdd 0 channel_csa_break
vpv_csa av_csa fv_csa dc 0 ac 1
cloadv outv 0 2p

* current injection copy
cdeti ini 0 10p
xi ini outi vrefi ai_csa fi_csa fast vdd 0 channel_csa_break
vpi_csa ai_csa fi_csa dc 0 ac 0
iinj_csa 0 fi_csa dc 0 ac 1
cloadi outi 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
wrdata loop.txt v(av_csa) v(fv_csa) i(vpi_csa)

* sweep smaller detectors for the least that keeps 45 degrees
alter cdetv = 1p
alter cdeti = 1p
ac dec 20 1 1g
wrdata loop_cdet_1p.txt v(av_csa) v(fv_csa) i(vpi_csa)
alter cdetv = 2p
alter cdeti = 2p
ac dec 20 1 1g
wrdata loop_cdet_2p.txt v(av_csa) v(fv_csa) i(vpi_csa)
alter cdetv = 3p
alter cdeti = 3p
ac dec 20 1 1g
wrdata loop_cdet_3p.txt v(av_csa) v(fv_csa) i(vpi_csa)
alter cdetv = 4p
alter cdeti = 4p
ac dec 20 1 1g
wrdata loop_cdet_4p.txt v(av_csa) v(fv_csa) i(vpi_csa)
alter cdetv = 5p
alter cdeti = 5p
ac dec 20 1 1g
wrdata loop_cdet_5p.txt v(av_csa) v(fv_csa) i(vpi_csa)
alter cdetv = 6p
alter cdeti = 6p
ac dec 20 1 1g
wrdata loop_cdet_6p.txt v(av_csa) v(fv_csa) i(vpi_csa)
alter cdetv = 8p
alter cdeti = 8p
ac dec 20 1 1g
wrdata loop_cdet_8p.txt v(av_csa) v(fv_csa) i(vpi_csa)
.endc
.end
