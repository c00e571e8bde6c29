* csa_bias charge amplifier bias and reference divider
* Typed out by make_csa_pz.py beside this file. Change the sizes there and rerun it.

.subckt csa_bias ib xdf vdum ref1 vref fast fast_n pg vbn vcn vbpc vdd vss

* bias reference
* diode for the 5 uA from ib, L 2 as every PMOS mirror
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror gate filter
* Filter the mirror gates, because the bias block's noise otherwise reaches x through the load.
xrg1 ib pg1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg2 pg1 pg2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg3 pg2 pg3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg4 pg3 pg4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg5 pg4 pg5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg6 pg5 pg6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg7 pg6 pg7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg8 pg7 pg8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg9 pg8 pg9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg10 pg9 pg10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg11 pg10 pg11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg12 pg11 pg12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg13 pg12 pg13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg14 pg13 pg14 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg15 pg14 pg15 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg16 pg15 pg16 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg17 pg16 pg17 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg18 pg17 pg18 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg19 pg18 pg19 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrg20 pg19 pg vss sky130_fd_pr__res_high_po w=0.35 l=200
* 5 pF to vdd with 4 MOhm, corner near 8 kHz
xcg pg vdd sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
* 4 uA, an eighth of one sink unit
xmpnb nbias pg vdd vdd sky130_fd_pr__pfet_01v8 w=2.705 l=2 nf=1 ad=0.7844 as=0.7844 pd=5.99 ps=5.99
* eight sink units in series, so the diode needs an eighth of the unit current
xmnb1 nbias nbias nb1 vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xmnb2 nb1 nbias nb2 vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xmnb3 nb2 nbias nb3 vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xmnb4 nb3 nbias nb4 vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xmnb5 nb4 nbias nb5 vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xmnb6 nb5 nbias nb6 vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xmnb7 nb6 nbias nb7 vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xmnb8 nb7 nbias vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=16 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
* long device for 0.8 uA into the cascode diode
xmncp vbpc nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VSG of the cascode plus about 0.45 V across the load
xmpcp vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate replica
* Feed the replica sink a fixed share of its saturation current, so it sits in triode at a
* fixed share of its VDSAT. The denser diode above it adds about 0.4 VDSAT more than a cascode
* unit's VGS, which puts the folding node 60 to 90 mV above the sinks' VDSAT at every corner.
* a quarter sink unit in saturation, the replica's current reference
xmrm pmir vbn vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=16 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
* lvt and wide so the reference keeps its drain clear of triode, L 7 for the feed ratio and its match
xmpm pmir pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=7 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58
* 0.90 of the reference, so the replica sink sits at 0.73 to 0.83 of its VDSAT
xmpcn vcr pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=37.9 l=7 nf=1 ad=10.991 as=10.991 pd=76.38 ps=76.38
* the same quarter unit, fed below its saturation current
xmrs rep vbn vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=16 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
* denser than a cascode unit and in its size bin, its overdrive lifts the folding node clear of VDSAT
xmcn vcr vcr rep vss sky130_fd_pr__nfet_01v8 w=3.2 l=3.8 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrc1 vcr vcn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc2 vcn1 vcn2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc3 vcn2 vcn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc4 vcn3 vcn4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc5 vcn4 vcn5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc6 vcn5 vcn6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc7 vcn6 vcn7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc8 vcn7 vcn8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc9 vcn8 vcn9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrc10 vcn9 vcn vss sky130_fd_pr__res_high_po w=0.35 l=200
* 10 pF with 2 MOhm keeps the replica's noise off the cascode gates
xccn vcn vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
* dummy output load
* Load the dummy's x as the former cascode-gate follower did, because the dummy's phase
* margin falls to 44 degrees at ss with low passives at -20 C without it.
xcdum xdf vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* sink gate filter
* Use a large capacitor, because the filter resistor's noise reaches the input
* through the sink gm as a parallel noise current. Keep the chain short, because the
* sink gates add about 26 pF and the channel must settle soon after power-up.
xrb1 nbias vbn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb2 vbn1 vbn2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb3 vbn2 vbn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb4 vbn3 vbn4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb5 vbn4 vbn5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb6 vbn5 vbn6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb7 vbn6 vbn7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb8 vbn7 vbn8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb9 vbn8 vbn9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrb10 vbn9 vbn vss sky130_fd_pr__res_high_po w=0.35 l=200
* 20 pF and the sink gates with 2 MOhm, corner near 1.7 kHz
xcb vbn vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* reference divider
* 4 strings of Rpz + Rin over 4 of Ri, 43.2 over 24.5 kOhm, Thevenin 15.7 kOhm
* Each string repeats the legs of the chain it stands for, Rpz at 0.69 as drawn and the
* integrator's Rin and Ri at their own width, so the ratio holds over the resistor corners.
xrd1_1 vdum rd1_1 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd1_2 rd1_1 rd1_2 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd1_3 rd1_2 rd1_3 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd1_4 rd1_3 rd1_4 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd1_5 rd1_4 rd1_5 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd1_6 rd1_5 rd1_6 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd1_7 rd1_6 rd1_7 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd1_8 rd1_7 rd1_8 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd1_9 rd1_8 rd1_9 vss sky130_fd_pr__res_high_po w=0.69 l=15.76
xrd1_10 rd1_9 rd1_10 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrd1_11 rd1_10 rd1_11 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrd1_h rd1_11 ref1 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrd2_1 vdum rd2_1 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd2_2 rd2_1 rd2_2 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd2_3 rd2_2 rd2_3 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd2_4 rd2_3 rd2_4 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd2_5 rd2_4 rd2_5 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd2_6 rd2_5 rd2_6 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd2_7 rd2_6 rd2_7 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd2_8 rd2_7 rd2_8 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd2_9 rd2_8 rd2_9 vss sky130_fd_pr__res_high_po w=0.69 l=15.76
xrd2_10 rd2_9 rd2_10 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrd2_11 rd2_10 rd2_11 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrd2_h rd2_11 ref1 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrd3_1 vdum rd3_1 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd3_2 rd3_1 rd3_2 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd3_3 rd3_2 rd3_3 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd3_4 rd3_3 rd3_4 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd3_5 rd3_4 rd3_5 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd3_6 rd3_5 rd3_6 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd3_7 rd3_6 rd3_7 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd3_8 rd3_7 rd3_8 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd3_9 rd3_8 rd3_9 vss sky130_fd_pr__res_high_po w=0.69 l=15.76
xrd3_10 rd3_9 rd3_10 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrd3_11 rd3_10 rd3_11 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrd3_h rd3_11 ref1 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrd4_1 vdum rd4_1 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd4_2 rd4_1 rd4_2 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd4_3 rd4_2 rd4_3 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd4_4 rd4_3 rd4_4 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd4_5 rd4_4 rd4_5 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd4_6 rd4_5 rd4_6 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd4_7 rd4_6 rd4_7 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd4_8 rd4_7 rd4_8 vss sky130_fd_pr__res_high_po w=0.69 l=30.73
xrd4_9 rd4_8 rd4_9 vss sky130_fd_pr__res_high_po w=0.69 l=15.76
xrd4_10 rd4_9 rd4_10 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrd4_11 rd4_10 rd4_11 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrd4_h rd4_11 ref1 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv1_1 ref1 rv1_1 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv1_2 rv1_1 rv1_2 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv1_3 rv1_2 rv1_3 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv1_4 rv1_3 rv1_4 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv1_5 rv1_4 rv1_5 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv1_6 rv1_5 rv1_6 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv1_h rv1_6 vref vss sky130_fd_pr__res_high_po w=2.85 l=70.55
xrv2_1 ref1 rv2_1 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv2_2 rv2_1 rv2_2 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv2_3 rv2_2 rv2_3 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv2_4 rv2_3 rv2_4 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv2_5 rv2_4 rv2_5 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv2_6 rv2_5 rv2_6 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv2_h rv2_6 vref vss sky130_fd_pr__res_high_po w=2.85 l=70.55
xrv3_1 ref1 rv3_1 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv3_2 rv3_1 rv3_2 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv3_3 rv3_2 rv3_3 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv3_4 rv3_3 rv3_4 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv3_5 rv3_4 rv3_5 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv3_6 rv3_5 rv3_6 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv3_h rv3_6 vref vss sky130_fd_pr__res_high_po w=2.85 l=70.55
xrv4_1 ref1 rv4_1 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv4_2 rv4_1 rv4_2 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv4_3 rv4_2 rv4_3 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv4_4 rv4_3 rv4_4 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv4_5 rv4_4 rv4_5 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv4_6 rv4_5 rv4_6 vss sky130_fd_pr__res_high_po w=2.85 l=130.43
xrv4_h rv4_6 vref vss sky130_fd_pr__res_high_po w=2.85 l=70.55

* fast twins of the divider
* Each string gets the integrator's fast legs and switches, switched at ref1 as the
* integrator's are at vm, so the divider keeps the chain's ratio in the fast mode.
xrdf1_1 rd1_9 rdf1_1 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrdf1_h rdf1_1 rdf1s vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xsrdf1n rdf1s fast ref1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsrdf1p rdf1s fast_n ref1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrdf2_1 rd2_9 rdf2_1 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrdf2_h rdf2_1 rdf2s vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xsrdf2n rdf2s fast ref1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsrdf2p rdf2s fast_n ref1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrdf3_1 rd3_9 rdf3_1 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrdf3_h rdf3_1 rdf3s vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xsrdf3n rdf3s fast ref1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsrdf3p rdf3s fast_n ref1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrdf4_1 rd4_9 rdf4_1 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrdf4_h rdf4_1 rdf4s vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xsrdf4n rdf4s fast ref1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsrdf4p rdf4s fast_n ref1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrvf1_1 vref rvf1_1 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf1_2 rvf1_1 rvf1_2 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf1_3 rvf1_2 rvf1_3 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf1_4 rvf1_3 rvf1_4 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf1_h rvf1_4 rvf1s vss sky130_fd_pr__res_high_po w=2.85 l=77.4
xsrvf1n rvf1s fast ref1 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xsrvf1p rvf1s fast_n ref1 vdd sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56
xrvf2_1 vref rvf2_1 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf2_2 rvf2_1 rvf2_2 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf2_3 rvf2_2 rvf2_3 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf2_4 rvf2_3 rvf2_4 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf2_h rvf2_4 rvf2s vss sky130_fd_pr__res_high_po w=2.85 l=77.4
xsrvf2n rvf2s fast ref1 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xsrvf2p rvf2s fast_n ref1 vdd sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56
xrvf3_1 vref rvf3_1 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf3_2 rvf3_1 rvf3_2 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf3_3 rvf3_2 rvf3_3 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf3_4 rvf3_3 rvf3_4 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf3_h rvf3_4 rvf3s vss sky130_fd_pr__res_high_po w=2.85 l=77.4
xsrvf3n rvf3s fast ref1 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xsrvf3p rvf3s fast_n ref1 vdd sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56
xrvf4_1 vref rvf4_1 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf4_2 rvf4_1 rvf4_2 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf4_3 rvf4_2 rvf4_3 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf4_4 rvf4_3 rvf4_4 vss sky130_fd_pr__res_high_po w=2.85 l=95.6
xrvf4_h rvf4_4 rvf4s vss sky130_fd_pr__res_high_po w=2.85 l=77.4
xsrvf4n rvf4s fast ref1 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xsrvf4p rvf4s fast_n ref1 vdd sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56

* wire loads, with the routes to the drawn leaf
cw_nb1 nb1 vss 1f $ wire estimate
cw_nb2 nb2 vss 1f $ wire estimate
cw_nb3 nb3 vss 1f $ wire estimate
cw_nb4 nb4 vss 1f $ wire estimate
cw_nb5 nb5 vss 1f $ wire estimate
cw_nb6 nb6 vss 1f $ wire estimate
cw_nb7 nb7 vss 1f $ wire estimate
cw_nbias nbias vss 3f $ wire estimate
cw_pg pg vss 10f $ wire estimate
cw_vbn vbn vss 10f $ wire estimate
cw_vbpc vbpc vss 3f $ wire estimate
cw_vcn vcn vss 5f $ wire estimate
cw_vcr vcr vss 2f $ wire estimate
cw_rep rep vss 2f $ wire estimate
cw_pmir pmir vss 2f $ wire estimate
cw_xdf xdf vss 3f $ wire estimate
cw_vdum vdum vss 5f $ wire estimate
cw_ref1 ref1 vss 5f $ wire estimate
cw_pg1 pg1 vss 1f $ wire estimate
cw_pg2 pg2 vss 1f $ wire estimate
cw_pg3 pg3 vss 1f $ wire estimate
cw_pg4 pg4 vss 1f $ wire estimate
cw_pg5 pg5 vss 1f $ wire estimate
cw_pg6 pg6 vss 1f $ wire estimate
cw_pg7 pg7 vss 1f $ wire estimate
cw_pg8 pg8 vss 1f $ wire estimate
cw_pg9 pg9 vss 1f $ wire estimate
cw_pg10 pg10 vss 1f $ wire estimate
cw_pg11 pg11 vss 1f $ wire estimate
cw_pg12 pg12 vss 1f $ wire estimate
cw_pg13 pg13 vss 1f $ wire estimate
cw_pg14 pg14 vss 1f $ wire estimate
cw_pg15 pg15 vss 1f $ wire estimate
cw_pg16 pg16 vss 1f $ wire estimate
cw_pg17 pg17 vss 1f $ wire estimate
cw_pg18 pg18 vss 1f $ wire estimate
cw_pg19 pg19 vss 1f $ wire estimate
cw_vbn1 vbn1 vss 1f $ wire estimate
cw_vbn2 vbn2 vss 1f $ wire estimate
cw_vbn3 vbn3 vss 1f $ wire estimate
cw_vbn4 vbn4 vss 1f $ wire estimate
cw_vbn5 vbn5 vss 1f $ wire estimate
cw_vbn6 vbn6 vss 1f $ wire estimate
cw_vbn7 vbn7 vss 1f $ wire estimate
cw_vbn8 vbn8 vss 1f $ wire estimate
cw_vbn9 vbn9 vss 1f $ wire estimate
cw_vcn1 vcn1 vss 1f $ wire estimate
cw_vcn2 vcn2 vss 1f $ wire estimate
cw_vcn3 vcn3 vss 1f $ wire estimate
cw_vcn4 vcn4 vss 1f $ wire estimate
cw_vcn5 vcn5 vss 1f $ wire estimate
cw_vcn6 vcn6 vss 1f $ wire estimate
cw_vcn7 vcn7 vss 1f $ wire estimate
cw_vcn8 vcn8 vss 1f $ wire estimate
cw_vcn9 vcn9 vss 1f $ wire estimate
cw_rd1_1 rd1_1 vss 1f $ wire estimate
cw_rd1_2 rd1_2 vss 1f $ wire estimate
cw_rd1_3 rd1_3 vss 1f $ wire estimate
cw_rd1_4 rd1_4 vss 1f $ wire estimate
cw_rd1_5 rd1_5 vss 1f $ wire estimate
cw_rd1_6 rd1_6 vss 1f $ wire estimate
cw_rd1_7 rd1_7 vss 1f $ wire estimate
cw_rd1_8 rd1_8 vss 1f $ wire estimate
cw_rd1_9 rd1_9 vss 1f $ wire estimate
cw_rd1_10 rd1_10 vss 1f $ wire estimate
cw_rd1_11 rd1_11 vss 1f $ wire estimate
cw_rd2_1 rd2_1 vss 1f $ wire estimate
cw_rd2_2 rd2_2 vss 1f $ wire estimate
cw_rd2_3 rd2_3 vss 1f $ wire estimate
cw_rd2_4 rd2_4 vss 1f $ wire estimate
cw_rd2_5 rd2_5 vss 1f $ wire estimate
cw_rd2_6 rd2_6 vss 1f $ wire estimate
cw_rd2_7 rd2_7 vss 1f $ wire estimate
cw_rd2_8 rd2_8 vss 1f $ wire estimate
cw_rd2_9 rd2_9 vss 1f $ wire estimate
cw_rd2_10 rd2_10 vss 1f $ wire estimate
cw_rd2_11 rd2_11 vss 1f $ wire estimate
cw_rd3_1 rd3_1 vss 1f $ wire estimate
cw_rd3_2 rd3_2 vss 1f $ wire estimate
cw_rd3_3 rd3_3 vss 1f $ wire estimate
cw_rd3_4 rd3_4 vss 1f $ wire estimate
cw_rd3_5 rd3_5 vss 1f $ wire estimate
cw_rd3_6 rd3_6 vss 1f $ wire estimate
cw_rd3_7 rd3_7 vss 1f $ wire estimate
cw_rd3_8 rd3_8 vss 1f $ wire estimate
cw_rd3_9 rd3_9 vss 1f $ wire estimate
cw_rd3_10 rd3_10 vss 1f $ wire estimate
cw_rd3_11 rd3_11 vss 1f $ wire estimate
cw_rd4_1 rd4_1 vss 1f $ wire estimate
cw_rd4_2 rd4_2 vss 1f $ wire estimate
cw_rd4_3 rd4_3 vss 1f $ wire estimate
cw_rd4_4 rd4_4 vss 1f $ wire estimate
cw_rd4_5 rd4_5 vss 1f $ wire estimate
cw_rd4_6 rd4_6 vss 1f $ wire estimate
cw_rd4_7 rd4_7 vss 1f $ wire estimate
cw_rd4_8 rd4_8 vss 1f $ wire estimate
cw_rd4_9 rd4_9 vss 1f $ wire estimate
cw_rd4_10 rd4_10 vss 1f $ wire estimate
cw_rd4_11 rd4_11 vss 1f $ wire estimate
cw_rv1_1 rv1_1 vss 1f $ wire estimate
cw_rv1_2 rv1_2 vss 1f $ wire estimate
cw_rv1_3 rv1_3 vss 1f $ wire estimate
cw_rv1_4 rv1_4 vss 1f $ wire estimate
cw_rv1_5 rv1_5 vss 1f $ wire estimate
cw_rv1_6 rv1_6 vss 1f $ wire estimate
cw_rv2_1 rv2_1 vss 1f $ wire estimate
cw_rv2_2 rv2_2 vss 1f $ wire estimate
cw_rv2_3 rv2_3 vss 1f $ wire estimate
cw_rv2_4 rv2_4 vss 1f $ wire estimate
cw_rv2_5 rv2_5 vss 1f $ wire estimate
cw_rv2_6 rv2_6 vss 1f $ wire estimate
cw_rv3_1 rv3_1 vss 1f $ wire estimate
cw_rv3_2 rv3_2 vss 1f $ wire estimate
cw_rv3_3 rv3_3 vss 1f $ wire estimate
cw_rv3_4 rv3_4 vss 1f $ wire estimate
cw_rv3_5 rv3_5 vss 1f $ wire estimate
cw_rv3_6 rv3_6 vss 1f $ wire estimate
cw_rv4_1 rv4_1 vss 1f $ wire estimate
cw_rv4_2 rv4_2 vss 1f $ wire estimate
cw_rv4_3 rv4_3 vss 1f $ wire estimate
cw_rv4_4 rv4_4 vss 1f $ wire estimate
cw_rv4_5 rv4_5 vss 1f $ wire estimate
cw_rv4_6 rv4_6 vss 1f $ wire estimate
cw_rdf1_1 rdf1_1 vss 1f $ wire estimate
cw_rdf1s rdf1s vss 1f $ wire estimate
cw_rdf2_1 rdf2_1 vss 1f $ wire estimate
cw_rdf2s rdf2s vss 1f $ wire estimate
cw_rdf3_1 rdf3_1 vss 1f $ wire estimate
cw_rdf3s rdf3s vss 1f $ wire estimate
cw_rdf4_1 rdf4_1 vss 1f $ wire estimate
cw_rdf4s rdf4s vss 1f $ wire estimate
cw_rvf1_1 rvf1_1 vss 1f $ wire estimate
cw_rvf1_2 rvf1_2 vss 1f $ wire estimate
cw_rvf1_3 rvf1_3 vss 1f $ wire estimate
cw_rvf1_4 rvf1_4 vss 1f $ wire estimate
cw_rvf1s rvf1s vss 1f $ wire estimate
cw_rvf2_1 rvf2_1 vss 1f $ wire estimate
cw_rvf2_2 rvf2_2 vss 1f $ wire estimate
cw_rvf2_3 rvf2_3 vss 1f $ wire estimate
cw_rvf2_4 rvf2_4 vss 1f $ wire estimate
cw_rvf2s rvf2s vss 1f $ wire estimate
cw_rvf3_1 rvf3_1 vss 1f $ wire estimate
cw_rvf3_2 rvf3_2 vss 1f $ wire estimate
cw_rvf3_3 rvf3_3 vss 1f $ wire estimate
cw_rvf3_4 rvf3_4 vss 1f $ wire estimate
cw_rvf3s rvf3s vss 1f $ wire estimate
cw_rvf4_1 rvf4_1 vss 1f $ wire estimate
cw_rvf4_2 rvf4_2 vss 1f $ wire estimate
cw_rvf4_3 rvf4_3 vss 1f $ wire estimate
cw_rvf4_4 rvf4_4 vss 1f $ wire estimate
cw_rvf4s rvf4s vss 1f $ wire estimate
.ends csa_bias
