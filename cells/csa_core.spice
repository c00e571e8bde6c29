* csa_core charge amplifier and pole-zero, drawn
* Typed out by make_csa_pz.py beside this file from the sizes in csa_core.toml,
* which the layout reads too. Change them there and rerun it.
* The layout gives the wiring, so this netlist has no wire loads. x and xd of the
* charge amplifier and of its dummy come out as two ports each, joined in csa_pz.

.subckt csa_core in xa xf xda xdf out pz vdum pg vbn vcn vbpc vdd vss

* input branch
* Ten copies of one unit each, so the dummy is an exact tenth.
* 30 uA per unit at gm/ID 16, 800/0.5 in all for W*L 400 um^2
xm1_1 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xm1_2 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xm1_3 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xm1_4 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xm1_5 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xm1_6 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xm1_7 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xm1_8 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xm1_9 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xm1_10 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* 32 uA per unit at gm/ID 4.8, gm 0.32 of the input, W*L 461 um^2 per unit against 1/f
xm2_1 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xm2_2 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xm2_3 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xm2_4 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xm2_5 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xm2_6 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xm2_7 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xm2_8 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xm2_9 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xm2_10 fold vbn vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
* 2 uA per unit in weak inversion, VDSAT 0.1 V, L 2 for the gain at x
xm3_1 xa vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_2 xa vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_3 xa vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_4 xa vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_5 xa vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_6 xa vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_7 xa vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_8 xa vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_9 xa vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_10 xa vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low VSG keeps vbpc clear of its sink, L 1 for gm*ro
xm5_1 xa vbpc load vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_2 xa vbpc load vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_3 xa vbpc load vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_4 xa vbpc load vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_5 xa vbpc load vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_6 xa vbpc load vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_7 xa vbpc load vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_8 xa vbpc load vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_9 xa vbpc load vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_10 xa vbpc load vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 uA per unit, 20 uA in all
xm4_1 load pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm4_2 load pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm4_3 load pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm4_4 load pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm4_5 load pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm4_6 load pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm4_7 load pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm4_8 load pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm4_9 load pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm4_10 load pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* compensation at x
xcc xa vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* feedback line
* Keep Rf as its 40 legs of 200 kOhm, because the line sets the step shape and decay.
xrf1 xf rf1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf9 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf10 rf9 rf10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf11 rf10 rf11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf12 rf11 rf12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf13 rf12 rf13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf14 rf13 rf14 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf15 rf14 rf15 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf16 rf15 rf16 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf17 rf16 rf17 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf18 rf17 rf18 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf19 rf18 rf19 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf20 rf19 rf20 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf21 rf20 rf21 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf22 rf21 rf22 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf23 rf22 rf23 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf24 rf23 rf24 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf25 rf24 rf25 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf26 rf25 rf26 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf27 rf26 rf27 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf28 rf27 rf28 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf29 rf28 rf29 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf30 rf29 rf30 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf31 rf30 rf31 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf32 rf31 rf32 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf33 rf32 rf33 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf34 rf33 rf34 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf35 rf34 rf35 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf36 rf35 rf36 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf37 rf36 rf37 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf38 rf37 rf38 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf39 rf38 rf39 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf40 rf39 in vss sky130_fd_pr__res_high_po w=0.35 l=200
* 250 fF, one unit of the pole-zero array
xcf xf in sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* output follower
* own well, 4.8 uA per unit at gm/ID 13
xmf_1 vss xf out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf_2 vss xf out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf_3 vss xf out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf_4 vss xf out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf_5 vss xf out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf_6 vss xf out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf_7 vss xf out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmf_8 vss xf out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 4.9 uA per unit, 39 uA in all
xms_1 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_2 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_3 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_4 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_5 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_6 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_7 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_8 out pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pole-zero network
* 46 units of Cf, 11.5 pF
xcpz1 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz2 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz3 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz4 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz5 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz6 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz7 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz8 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz9 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz10 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz11 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz12 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz13 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz14 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz15 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz16 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz17 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz18 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz19 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz20 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz21 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz22 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz23 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz24 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz25 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz26 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz27 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz28 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz29 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz30 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz31 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz32 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz33 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz34 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz35 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz36 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz37 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz38 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz39 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz40 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz41 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz42 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz43 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz44 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz45 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcpz46 out pz sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* 127.9 kOhm puts Rpz*Cpz on the step decay (1.471 us), Cpz*(Rpz||Rin) is 0.383 us
* Build Rpz and the divider from the integrators' leg, so the idle ratio holds over the resistor corners.
xrpz_1 out rpz_1 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrpz_2 rpz_1 rpz_2 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrpz_3 rpz_2 rpz_3 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrpz_4 rpz_3 rpz_4 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrpz_5 rpz_4 rpz_5 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrpz_6 rpz_5 rpz_6 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrpz_7 rpz_6 rpz_7 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrpz_8 rpz_7 rpz_8 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrpz_h rpz_8 pz vss sky130_fd_pr__res_high_po w=0.69 l=15.76

* dummy preamplifier
* one input unit, 30 uA
xm1d foldd xdf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* one sink unit, 32 uA
xm2d foldd vbn vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
* one cascode unit
xm3d xda vcn foldd vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one load cascode unit
xm5d xda vbpc loadd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one load unit, 2 uA
xm4d loadd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* Keep 2 pF at the dummy output, because at unity feedback its phase margin is 9 degrees without it.
xccd xda vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* twelve follower units, same density as the CSA follower
xmfd_1 vss xdf vdum vdum sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd_2 vss xdf vdum vdum sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd_3 vss xdf vdum vdum sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd_4 vss xdf vdum vdum sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd_5 vss xdf vdum vdum sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd_6 vss xdf vdum vdum sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd_7 vss xdf vdum vdum sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd_8 vss xdf vdum vdum sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd_9 vss xdf vdum vdum sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd_10 vss xdf vdum vdum sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd_11 vss xdf vdum vdum sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfd_12 vss xdf vdum vdum sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one source unit per follower unit
xmsd_1 vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd_2 vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd_3 vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd_4 vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd_5 vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd_6 vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd_7 vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd_8 vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd_9 vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd_10 vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd_11 vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd_12 vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* carries the divider current, sized for out equal to vdum at tt
xmst vdum pg vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=2 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
.ends csa_core
