Channel linearity from 0.4 to 50 fC
.lib sky130.lib.spice tt
.include cells/channel.spice

* supply, mode pin and reference
vsupply vdd 0 {vdd}
.param fast=0
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* strip and eighteen charges 20 us apart: 0.4 1 2 4 7 10 15 20 25 30 31 32 33 34
* 35 40 45 50 fC, finer from 30 fC, where the peak starts to compress at tt
cdet in 0 10p
vq in q 0
iq q 0 pwl(
+ 0 0
+ 2u 0 2.002u 0.05u 2.008u 0.05u 2.010u 0
+ 22u 0 22.002u 0.125u 22.008u 0.125u 22.010u 0
+ 42u 0 42.002u 0.25u 42.008u 0.25u 42.010u 0
+ 62u 0 62.002u 0.5u 62.008u 0.5u 62.010u 0
+ 82u 0 82.002u 0.875u 82.008u 0.875u 82.010u 0
+ 102u 0 102.002u 1.25u 102.008u 1.25u 102.010u 0
+ 122u 0 122.002u 1.875u 122.008u 1.875u 122.010u 0
+ 142u 0 142.002u 2.5u 142.008u 2.5u 142.010u 0
+ 162u 0 162.002u 3.125u 162.008u 3.125u 162.010u 0
+ 182u 0 182.002u 3.75u 182.008u 3.75u 182.010u 0
+ 202u 0 202.002u 3.875u 202.008u 3.875u 202.010u 0
+ 222u 0 222.002u 4u 222.008u 4u 222.010u 0
+ 242u 0 242.002u 4.125u 242.008u 4.125u 242.010u 0
+ 262u 0 262.002u 4.25u 262.008u 4.25u 262.010u 0
+ 282u 0 282.002u 4.375u 282.008u 4.375u 282.010u 0
+ 302u 0 302.002u 5u 302.008u 5u 302.010u 0
+ 322u 0 322.002u 5.625u 322.008u 5.625u 322.010u 0
+ 342u 0 342.002u 6.25u 342.008u 6.25u 342.010u 0 )

xdut in out vref fast vdd 0 channel
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vq#branch xdut.csa xdut.pz xdut.o1 xdut.o2 xdut.o3 out
tran 2n 362u 0 10n
wrdata range.txt i(vq) v(xdut.csa) v(xdut.pz) v(xdut.o1) v(xdut.o2) v(xdut.o3) v(out)
.endc
.end
