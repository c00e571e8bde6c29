Channel idle supply power
.lib sky130.lib.spice tt
.include cells/channel.spice

* supply, mode pin and reference
vsupply vdd 0 {vdd}
.param fast=0
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* idle strip
cdet in 0 10p

xdut in out vref fast vdd 0 channel
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsupply#branch vdd
tran 20n 20u 0 200n
wrdata power.txt i(vsupply) v(vdd)
.endc
.end
