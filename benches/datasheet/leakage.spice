Channel baseline against strip leakage current
.lib sky130.lib.spice tt
.include cells/channel.spice

* supply, mode pin and reference
vsupply vdd 0 {vdd}
.param fast=0
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* strip and its leakage, positive into in through the meter vleak, and a 20 fC
* pulse at 20 us that shows the gain on the shifted baseline
cdet in 0 10p
vq in q 0
iq q 0 dc 0 pulse(0 2.5u 20u 2n 2n 6n 1)
ileak 0 leak dc 0
vleak leak in 0

xdut in out vref fast vdd 0 channel
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vleak#branch vq#branch out

* Each leakage current starts from its own operating point, and the transient shows it settled.
tran 2n 40u 0 10n
wrdata leakage_0na.txt i(vleak) i(vq) v(out)

alter @ileak[dc] = 1n
tran 2n 40u 0 10n
wrdata leakage_1na.txt i(vleak) i(vq) v(out)

alter @ileak[dc] = 5n
tran 2n 40u 0 10n
wrdata leakage_5na.txt i(vleak) i(vq) v(out)

alter @ileak[dc] = -1n
tran 2n 40u 0 10n
wrdata leakage_minus_1na.txt i(vleak) i(vq) v(out)

alter @ileak[dc] = -5n
tran 2n 40u 0 10n
wrdata leakage_minus_5na.txt i(vleak) i(vq) v(out)
.endc
.end
