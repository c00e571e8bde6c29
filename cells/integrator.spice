* Real-pole integrator

.subckt integrator_core in oa o ref fast fast_n ib vdd vss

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
* finger density of xm4, at the sink's current
xm6 oa y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=2 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
* 14 unit fingers, 14.7 uA at tt and 10.0 uA at sf, high resistors and -20 C, for the slow legs' negative swing
xm7 oa nb vss vss sky130_fd_pr__nfet_01v8 w=112 l=4 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
* fast sink
* The fast legs draw up to 24 uA on stage 3's negative swing, so 20 more unit fingers join
* xm7 in the fast mode, for 20% to spare at sf, high resistors, low MIM, -20 C and 1.7 V,
* where the bias is weakest. The switch sits in the source, where nothing swings.
xm7f oa nb sf vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
* 20 mV at 20 uA and ss_cold
xsf sf fast vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Miller cap, 6.1 pF in two halves, sized with xrz for phase margin at ss_cold and ff_hot
xcc y z sky130_fd_pr__cap_mim_m3_1 w=38.8 l=38.8
xccs ccs z sky130_fd_pr__cap_mim_m3_1 w=38.8 l=38.8
* The fast mode drops the second half, which doubles the gain-bandwidth for the halved tau.
* y swings by millivolts and idles near 1.1 V at ss_cold, so its switch is a lone lvt PMOS with
* its gate at ground, sized for Ron times the half's 3.4 pF under tau/100 of the slow mode.
xsccp ccs fast y vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* In the fast mode both plates sit at z, so the half holds no charge and a return to the slow
* mode only has to charge it to y.
xsczn ccs fast z vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsczp ccs fast_n z vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* fast input legs, two of 11.0 kOhm, Rin 45 to 14.8 kOhm
* Cpz*(Rpz||(Rin + the follower's 2 kOhm)) falls to 0.171 us with them.
* Every fast switch meets vm, the virtual ground, so no switch sees the signal.
xrinf1 in rinf1 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrinf2 rinf1 rinfs vss sky130_fd_pr__res_high_po w=2.85 l=95.6
* lvt pair, for a low resistance at vm 0.85 V, ss, -20 C and 1.7 V
xsrinn rinfs fast vm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsrinp rinfs fast_n vm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* fast feedback legs, four legs and a trim leg, Ri 98.2 to 34.5 kOhm, g = 2.33
* g is 7% above the slow mode's, because the follower's 2 kOhm is a larger share of the fast Rin
* and the opamps take more of the shorter pulse.
xrif1 o rif1 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrif2 rif1 rif2 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrif3 rif2 rif3 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrif4 rif3 rif4 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xriftrim rif4 rifs vss sky130_fd_pr__res_high_po w=2.85 l=77.4
* half the Rin switch, so both switches add about the same share to their legs
xsrifn rifs fast vm vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xsrifp rifs fast_n vm vdd sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56

* fast integrating capacitor, 1.44 pF, Ci 5.2 pF and tau 0.179 us with the fast Ri
xcif cif o sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66
* Ron times the capacitor stays under tau/100 of the fast mode at ss_cold
xscifn cif fast vm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xscifp cif fast_n vm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* In the slow mode both plates sit at o, so no signal reaches ref through the capacitor, and
* the free plate waits at the idle level of vm (o idles at vref, as vm does in cells 2 to 4).
xscihn cif fast_n o vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscihp cif fast o vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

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
cw_sf sf vss 3f  $ wire estimate
cw_rinf1 rinf1 vss 2f  $ wire estimate
cw_rinfs rinfs vss 3f  $ wire estimate
cw_rif1 rif1 vss 2f  $ wire estimate
cw_rif2 rif2 vss 2f  $ wire estimate
cw_rif3 rif3 vss 2f  $ wire estimate
cw_rif4 rif4 vss 2f  $ wire estimate
cw_rifs rifs vss 3f  $ wire estimate
cw_cif cif vss 5f  $ wire estimate
cw_ccs ccs vss 5f  $ wire estimate
cw_fast fast vss 10f  $ wire estimate
cw_fast_n fast_n vss 10f  $ wire estimate

.ends integrator_core

.subckt integrator in out ref fast fast_n ib vdd vss
xcore in out out ref fast fast_n ib vdd vss integrator_core
.ends integrator
