Integrator loop gains
.lib sky130.lib.spice tt
.include cells/channel.spice

* channels with one integrator brought out at its output (oa amplifier side, of load side)
.subckt channel_int1_break in out vref oa of fast vdd vss
xmode fast fast_on fast_n vdd vss mode_buffer
xbias ib_fe ib_i1 ib_i2 ib_i3 ib_i4 vdd vss bias
xcsa in csa pz ref1 vref fast_on fast_n ib_fe vdd vss csa_pz
xint1 pz oa of ref1 fast_on fast_n ib_i1 vdd vss integrator_core
xint2 of o2 vref fast_on fast_n ib_i2 vdd vss integrator
xint3 o2 o3 vref fast_on fast_n ib_i3 vdd vss integrator
xint4 o3 out vref fast_on fast_n ib_i4 vdd vss integrator
.ends channel_int1_break

.subckt channel_int2_break in out vref oa of fast vdd vss
xmode fast fast_on fast_n vdd vss mode_buffer
xbias ib_fe ib_i1 ib_i2 ib_i3 ib_i4 vdd vss bias
xcsa in csa pz ref1 vref fast_on fast_n ib_fe vdd vss csa_pz
xint1 pz o1 ref1 fast_on fast_n ib_i1 vdd vss integrator
xint2 o1 oa of vref fast_on fast_n ib_i2 vdd vss integrator_core
xint3 of o3 vref fast_on fast_n ib_i3 vdd vss integrator
xint4 o3 out vref fast_on fast_n ib_i4 vdd vss integrator
.ends channel_int2_break

.subckt channel_int3_break in out vref oa of fast vdd vss
xmode fast fast_on fast_n vdd vss mode_buffer
xbias ib_fe ib_i1 ib_i2 ib_i3 ib_i4 vdd vss bias
xcsa in csa pz ref1 vref fast_on fast_n ib_fe vdd vss csa_pz
xint1 pz o1 ref1 fast_on fast_n ib_i1 vdd vss integrator
xint2 o1 o2 vref fast_on fast_n ib_i2 vdd vss integrator
xint3 o2 oa of vref fast_on fast_n ib_i3 vdd vss integrator_core
xint4 of out vref fast_on fast_n ib_i4 vdd vss integrator
.ends channel_int3_break

* the last stage's load side is the output itself
.subckt channel_int4_break in vref oa of fast vdd vss
xmode fast fast_on fast_n vdd vss mode_buffer
xbias ib_fe ib_i1 ib_i2 ib_i3 ib_i4 vdd vss bias
xcsa in csa pz ref1 vref fast_on fast_n ib_fe vdd vss csa_pz
xint1 pz o1 ref1 fast_on fast_n ib_i1 vdd vss integrator
xint2 o1 o2 vref fast_on fast_n ib_i2 vdd vss integrator
xint3 o2 o3 vref fast_on fast_n ib_i3 vdd vss integrator
xint4 o3 oa of vref fast_on fast_n ib_i4 vdd vss integrator_core
.ends channel_int4_break

* supply, mode pin and reference
vsupply vdd 0 {vdd}
.param fast=0
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}

* integrator 1, voltage and current injection
rref1v vrefsource vref1v 1k
cdet1v in1v 0 10p
x1v in1v out1v vref1v av_int1 fv_int1 fast vdd 0 channel_int1_break
vpv_int1 av_int1 fv_int1 dc 0 ac 1
cload1v out1v 0 2p
rref1i vrefsource vref1i 1k
cdet1i in1i 0 10p
x1i in1i out1i vref1i ai_int1 fi_int1 fast vdd 0 channel_int1_break
vpi_int1 ai_int1 fi_int1 dc 0 ac 0
iinj_int1 0 fi_int1 dc 0 ac 1
cload1i out1i 0 2p

* integrator 2
rref2v vrefsource vref2v 1k
cdet2v in2v 0 10p
x2v in2v out2v vref2v av_int2 fv_int2 fast vdd 0 channel_int2_break
vpv_int2 av_int2 fv_int2 dc 0 ac 1
cload2v out2v 0 2p
rref2i vrefsource vref2i 1k
cdet2i in2i 0 10p
x2i in2i out2i vref2i ai_int2 fi_int2 fast vdd 0 channel_int2_break
vpi_int2 ai_int2 fi_int2 dc 0 ac 0
iinj_int2 0 fi_int2 dc 0 ac 1
cload2i out2i 0 2p

* integrator 3
rref3v vrefsource vref3v 1k
cdet3v in3v 0 10p
x3v in3v out3v vref3v av_int3 fv_int3 fast vdd 0 channel_int3_break
vpv_int3 av_int3 fv_int3 dc 0 ac 1
cload3v out3v 0 2p
rref3i vrefsource vref3i 1k
cdet3i in3i 0 10p
x3i in3i out3i vref3i ai_int3 fi_int3 fast vdd 0 channel_int3_break
vpi_int3 ai_int3 fi_int3 dc 0 ac 0
iinj_int3 0 fi_int3 dc 0 ac 1
cload3i out3i 0 2p

* integrator 4, with the 2 pF output load on its load side
rref4v vrefsource vref4v 1k
cdet4v in4v 0 10p
x4v in4v vref4v av_int4 fv_int4 fast vdd 0 channel_int4_break
vpv_int4 av_int4 fv_int4 dc 0 ac 1
cload4v fv_int4 0 2p
rref4i vrefsource vref4i 1k
cdet4i in4i 0 10p
x4i in4i vref4i ai_int4 fi_int4 fast vdd 0 channel_int4_break
vpi_int4 ai_int4 fi_int4 dc 0 ac 0
iinj_int4 0 fi_int4 dc 0 ac 1
cload4i fi_int4 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 10 1g
wrdata loop.txt v(av_int1) v(fv_int1) i(vpi_int1) v(av_int2) v(fv_int2) i(vpi_int2) v(av_int3) v(fv_int3) i(vpi_int3) v(av_int4) v(fv_int4) i(vpi_int4)
.endc
.end
