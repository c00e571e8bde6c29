* Real-pole integrator

.subckt integrator_core in oa o ref ib vdd vss

* bias from the ib diode
* five 1 uA fingers, L 4 for mirror accuracy
xmp0 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* one finger of xmp0, 1 uA into the NMOS reference
xmp1 nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one finger of xmp0, 1 uA for the cascode bias
xmpc vcas ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit finger 8/4 at 1.1 uA, copied by xm5 and xm7
* L 4 halves the tail's and the sink's pull by the supply, which moves the opamps' delay.
xmn nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The cascode gate sits one standard-VT VGS above the tail, so the cascodes follow the
* input common mode from 0.85 to 1.15 V. Its 1 uA returns through the tail source.
* narrow and long, VGS 0.25 V above the lvt cascode, leaves 0.14 V on the pair
xmc vcas vcas tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair with cascodes
* 28 unit fingers, 34 uA, VDSAT 0.08 V for headroom at ss_cold
xm5 tail nb vss vss sky130_fd_pr__nfet_01v8 w=224 l=4 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
* W*L 240 um^2 for offset and 1/f noise, gm/ID 17 at 16.4 uA
xm1 d1 vm tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* matched to xm1
xm2 d2 ref tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* short and wide, low VDSAT, only shields the pair
xm1c x vcas d1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* matched to xm1c
xm2c y vcas d2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* L 4 for output resistance, finger density of xm6 so that x and y idle together
xm3 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* matched to xm3
xm4 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* output stage
* finger density of xm4 at 18 uA, gm 0.22 mS
xm6 oa y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=2 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
* 14 unit fingers, 18 uA, for the negative swing into the next Rin and its own Ri
xm7 oa nb vss vss sky130_fd_pr__nfet_01v8 w=112 l=4 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
* Miller cap, 6.1 pF, sized with xrz for phase margin at ss_cold and ff_hot
xcc y z sky130_fd_pr__cap_mim_m3_1 w=55 l=55
* about 9.9 kOhm. The zero sits at 1/(Cc (Rz - 1/gm6)), and Rz and 1/gm6 move in
* opposite directions over the corners, so this value balances ss_cold against ff_hot.
xrz z oa vss sky130_fd_pr__res_high_po w=0.69 l=20

* input resistor, three 15 kOhm legs
* Draw the legs 2.85 wide, because the kit's width offset (+-0.011 um with the
* transistor corner) moves a 0.69 leg by 1.6% and tau with it, and this one by 0.4%.
xrin1 in rin1 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrin2 rin1 rin2 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrin3 rin2 vm vss sky130_fd_pr__res_high_po w=2.85 l=130.43

* feedback resistor, six legs and one trim leg of 8.2 kOhm, g = 2.182
* The trim leg sets g in steps of about 1% (1 kOhm, 8.6 um of length). All
* other legs are the Rin leg, so g tracks over corners and mismatch.
xri1 vm ri1 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xri2 ri1 ri2 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xri3 ri2 ri3 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xri4 ri3 ri4 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xri5 ri4 ri5 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xri6 ri5 ri6 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xritrim ri6 o vss sky130_fd_pr__res_high_po w=2.85 l=70.55
* 3.76 pF, tau = Ri*Ci = 0.370 us with Ri 98.2 kOhm, which centres the grid's peaking times in the window
xci vm o sky130_fd_pr__cap_mim_m3_1 w=43.23 l=43.23

* wire loads
cw_vm vm vss 10f  $ wire estimate
cw_tail tail vss 8f  $ wire estimate
cw_d1 d1 vss 4f  $ wire estimate
cw_d2 d2 vss 4f  $ wire estimate
cw_x x vss 8f  $ wire estimate
cw_y y vss 8f  $ wire estimate
cw_z z vss 4f  $ wire estimate
cw_nb nb vss 10f  $ wire estimate
cw_vcas vcas vss 5f  $ wire estimate
cw_rin1 rin1 vss 2f  $ wire estimate
cw_rin2 rin2 vss 2f  $ wire estimate
cw_ri1 ri1 vss 2f  $ wire estimate
cw_ri2 ri2 vss 2f  $ wire estimate
cw_ri3 ri3 vss 2f  $ wire estimate
cw_ri4 ri4 vss 2f  $ wire estimate
cw_ri5 ri5 vss 2f  $ wire estimate
cw_ri6 ri6 vss 2f  $ wire estimate

.ends integrator_core

.subckt integrator in out ref ib vdd vss
xcore in out out ref ib vdd vss integrator_core
.ends integrator
