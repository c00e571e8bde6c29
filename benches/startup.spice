Channel start-up from a supply ramp
.lib sky130.lib.spice tt
.include cells/channel.spice

* supply ramps from zero in 1 ms, then steps by 1 mV at 1.6 ms
vsupply vdd 0 pwl(0 0 1m {vdd} 1.6m {vdd} 1.6001m {vdd + 1m})
.param fast=0
vfastsource fastsource 0 pwl(0 0 1m {fast*vdd})
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* strip, with a 20 fC test charge at 1.55 ms that sizes the supply step
cdet in 0 10p
vq in q 0
iq q 0 dc 0 pulse(0 2.5u 1.55m 2n 2n 6n 1)

xdut in out vref fast vdd 0 channel
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vq#branch out vdd @m.xdut.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id]
tran 10n 1.7m 0 100n uic

* read the reference current half a millisecond after the ramp
meas tran bias_id find @m.xdut.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id] at=1.5m
let bias_ua = 1e6 * abs(bias_id)
echo "bias_ua = $&bias_ua"
wrdata startup.txt i(vq) v(out) v(vdd)
.endc
.end
