Channel noise against detector capacitance
.lib sky130.lib.spice tt
.include cells/channel.spice

* supply, mode pin and reference
vsupply vdd 0 {vdd}
.param fast=0
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* strip, with a 20 fC pulse that sizes the gain at each capacitance
cdet in 0 10p
vq in q 0
iq q 0 dc 0 ac 1 pulse(0 2.5u 2u 2n 2n 6n 1)

xdut in out vref fast vdd 0 channel
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Drop the saves and plots after each capacitance. A save list stops the next noise
* analysis, and a fresh plot list keeps the spectrum in noise1.
alter cdet = 5p
noise v(out) iq dec 20 10 100meg
setplot noise1
wrdata noise_5pf.txt onoise_spectrum
save vq#branch out
tran 2n 20u 0 10n
wrdata pulse_5pf.txt i(vq) v(out)
delete all
destroy all

alter cdet = 10p
noise v(out) iq dec 20 10 100meg
setplot noise1
wrdata noise_10pf.txt onoise_spectrum
save vq#branch out
tran 2n 20u 0 10n
wrdata pulse_10pf.txt i(vq) v(out)
delete all
destroy all

alter cdet = 15p
noise v(out) iq dec 20 10 100meg
setplot noise1
wrdata noise_15pf.txt onoise_spectrum
save vq#branch out
tran 2n 20u 0 10n
wrdata pulse_15pf.txt i(vq) v(out)
delete all
destroy all

alter cdet = 20p
noise v(out) iq dec 20 10 100meg
setplot noise1
wrdata noise_20pf.txt onoise_spectrum
save vq#branch out
tran 2n 20u 0 10n
wrdata pulse_20pf.txt i(vq) v(out)
.endc
.end
