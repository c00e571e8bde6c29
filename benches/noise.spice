Channel noise at 10 pF
.lib sky130.lib.spice tt
.include cells/channel.spice

* supply, mode pin and reference
vsupply vdd 0 {vdd}
.param fast=0
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* strip, with a 2 fC pulse that sizes the gain
cdet in 0 10p
vq in q 0
iq q 0 dc 0 ac 1 pulse(0 0.25u 2u 2n 2n 6n 1)

xdut in out vref fast vdd 0 channel
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* integrate from 10 Hz, well above the shaper's band at the top
noise v(out) iq dec 20 10 100meg
setplot noise1
wrdata noise.txt onoise_spectrum

* size one electron at the output
save vq#branch out
tran 2n 20u 0 10n
wrdata noise_pulse.txt i(vq) v(out)
.endc
.end
