Channel pulse response at 20 fC
.lib sky130.lib.spice tt
.include cells/channel.spice

* supply, mode pin and reference
vsupply vdd 0 {vdd}
.param fast=0
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* strip and its charge, 10 ns with 2 ns edges
cdet in 0 10p
vq in q 0
iq q 0 dc 0 pulse(0 2.5u 2u 2n 2n 6n 1)

xdut in out vref fast vdd 0 channel
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the pulse
save vq#branch csa o1 o2 o3 out xdut.csa xdut.o1 xdut.o2 xdut.o3
save @m.xdut.xint1.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint1.xcore.xm7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint1.xcore.xm7f.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xint2.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint2.xcore.xm7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint2.xcore.xm7f.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xint3.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint3.xcore.xm7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint3.xcore.xm7f.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xint4.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint4.xcore.xm7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint4.xcore.xm7f.msky130_fd_pr__nfet_01v8[id]
tran 2n 32u 0 10n
wrdata pulse.txt i(vq) v(xdut.csa) v(xdut.o1) v(xdut.o2) v(xdut.o3) v(out)

* write the output stages' currents, PMOS source and the two NMOS sinks of each integrator
wrdata sink.txt i(vq) @m.xdut.xint1.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint1.xcore.xm7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint1.xcore.xm7f.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint2.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint2.xcore.xm7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint2.xcore.xm7f.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint3.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint3.xcore.xm7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint3.xcore.xm7f.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint4.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint4.xcore.xm7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint4.xcore.xm7f.msky130_fd_pr__nfet_01v8[id]
.endc
.end
