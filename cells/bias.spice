* nephos-shaper bias

.subckt bias ib_fe ib_i1 ib_i2 ib_i3 ib_i4 vdd vss

* pmos mirror
* W 32 L 4 keeps VSG near 1.15 V for headroom, L 4 against supply pull
xmp_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* same unit as the diode for a 1:1 mirror
xmp_mirror nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* beta multiplier core
* W 16 L 8 puts 5 uA in moderate inversion, VGS about 0.67 V
xmn_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* four diode units wide, K = 4
xmn_degen pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* degeneration resistor
* Three legs of about 4.6 kOhm set the outputs, not the core, to 5 uA at tt.
* Trim the leg length and never the width. A leg 1% longer lowers the current by about 1.4%.
* leg 1 of 3
* W 2.85, because the kit's width offset follows the transistor corner and moves a
* W 1 leg by 1.1%, which reaches the integrators' delay through their bias current.
xr_leg1 nsrc leg1 vss sky130_fd_pr__res_high_po w=2.85 l=38.96
* leg 2 of 3
xr_leg2 leg1 leg2 vss sky130_fd_pr__res_high_po w=2.85 l=38.96
* leg 3 of 3
xr_leg3 leg2 vss vss sky130_fd_pr__res_high_po w=2.85 l=38.96

* start-up
* The pull-up gate is tied to nbias to cut the sense branch to tens of nA once the core runs.
* W 0.5 L 20 for a weak pull-up, W 0.42 fails the ss model bin check
xmp_pull start nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 2 L 8 outdrives the pull-up more than tenfold once nbias is up
xmn_sense start nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 1 L 1 pulls pbias down hard while the core is off
xmn_kick pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias
* same unit as the diode, a third 5 uA branch
xmp_cascode ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* W 2 L 8 puts ncas about 0.3 V above a cascode VGS
xmn_cascode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output sinks
* diode unit for the mirror ratio
xmn_fe tail_fe nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* W 8 L 1 keeps VDSAT near 0.1 V for the low end of the pin range
xmn_fe_cas ib_fe ncas tail_fe vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* diode unit for the mirror ratio
xmn_i1 tail_i1 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* W 8 L 1 keeps VDSAT near 0.1 V for the low end of the pin range
xmn_i1_cas ib_i1 ncas tail_i1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* diode unit for the mirror ratio
xmn_i2 tail_i2 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* W 8 L 1 keeps VDSAT near 0.1 V for the low end of the pin range
xmn_i2_cas ib_i2 ncas tail_i2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* diode unit for the mirror ratio
xmn_i3 tail_i3 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* W 8 L 1 keeps VDSAT near 0.1 V for the low end of the pin range
xmn_i3_cas ib_i3 ncas tail_i3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* diode unit for the mirror ratio
xmn_i4 tail_i4 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* W 8 L 1 keeps VDSAT near 0.1 V for the low end of the pin range
xmn_i4_cas ib_i4 ncas tail_i4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* wire loads
* wire estimate
cw_pbias pbias vss 5f
* wire estimate
cw_nbias nbias vss 20f
* wire estimate
cw_nsrc nsrc vss 3f
* wire estimate
cw_leg1 leg1 vss 2f
* wire estimate
cw_leg2 leg2 vss 2f
* wire estimate
cw_start start vss 3f
* wire estimate
cw_ncas ncas vss 10f
* wire estimate
cw_tail_fe tail_fe vss 2f
* wire estimate
cw_tail_i1 tail_i1 vss 2f
* wire estimate
cw_tail_i2 tail_i2 vss 2f
* wire estimate
cw_tail_i3 tail_i3 vss 2f
* wire estimate
cw_tail_i4 tail_i4 vss 2f

.ends bias
