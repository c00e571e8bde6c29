* Shaping-time select buffer

.subckt mode_buffer fast fast_on fast_n vdd vss

* input inverter, small so the pin sees about 5 fF
xmn1 fast_n fast vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp1 fast_n fast vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* output inverter, drives the switch gates of the four integrators and the divider
xmn2 fast_on fast_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmp2 fast_on fast_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* wire loads
cw_fast fast vss 20f $ wire estimate, pad to buffer
cw_fast_n fast_n vss 60f $ wire estimate, to the integrators and the divider
cw_fast_on fast_on vss 60f $ wire estimate, to the integrators and the divider
.ends mode_buffer
