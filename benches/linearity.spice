Channel linearity from 0.4 to 20 fC
.lib sky130.lib.spice tt
.include cells/channel.spice

* supply, mode pin and reference
vsupply vdd 0 {vdd}
.param fast=0
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* strip and eight charges 20 us apart: 0.4 1 2 4 7 10 15 20 fC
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
+ 142u 0 142.002u 2.5u 142.008u 2.5u 142.010u 0 )

xdut in out vref fast vdd 0 channel
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vq#branch out
tran 2n 162u 0 10n
wrdata linearity.txt i(vq) v(out)
.endc
.end
