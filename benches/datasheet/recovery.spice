Channel recovery after 200 fC
.lib sky130.lib.spice tt
.include cells/channel.spice

* supply, mode pin and reference
vsupply vdd 0 {vdd}
.param fast=0
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* strip and its charges, 100 us between groups so that each starts settled:
* a lone 20 fC at 2 us, a lone 200 fC at 102 us, then 200 fC followed by
* 20 fC after 5, 10, 20 and 40 us
cdet in 0 10p
vq in q 0
iq q 0 pwl(
+ 0 0
+ 2u 0 2.002u 2.5u 2.008u 2.5u 2.010u 0
+ 102u 0 102.002u 25u 102.008u 25u 102.010u 0
+ 202u 0 202.002u 25u 202.008u 25u 202.010u 0
+ 207u 0 207.002u 2.5u 207.008u 2.5u 207.010u 0
+ 302u 0 302.002u 25u 302.008u 25u 302.010u 0
+ 312u 0 312.002u 2.5u 312.008u 2.5u 312.010u 0
+ 402u 0 402.002u 25u 402.008u 25u 402.010u 0
+ 422u 0 422.002u 2.5u 422.008u 2.5u 422.010u 0
+ 502u 0 502.002u 25u 502.008u 25u 502.010u 0
+ 542u 0 542.002u 2.5u 542.008u 2.5u 542.010u 0 )

xdut in out vref fast vdd 0 channel
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vq#branch out
tran 2n 602u 0 10n
wrdata recovery.txt i(vq) v(out)
.endc
.end
