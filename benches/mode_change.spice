Channel baseline after a change of shaping time
.lib sky130.lib.spice tt
.include cells/channel.spice

* supply and reference
vsupply vdd 0 {vdd}
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* mode pin through 1 kOhm, low to high at 5 us and back at 65 us, 10 ns edges; each state
* lasts 60 us, three times the row's 20 us, so that the settled level is read after the tail
vfastsource fastsource 0 pwl(0 0 5u 0 5.01u {vdd} 65u {vdd} 65.01u 0)
rfast fastsource fast 1k

* idle strip
cdet in 0 10p

xdut in out vref fast vdd 0 channel
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* toggle the pin both ways while the channel idles
save out fast xdut.o1 xdut.o2 xdut.o3 xdut.csa xdut.pz
tran 10n 125u 0 50n
wrdata mode_change.txt v(fast) v(out) v(xdut.o1) v(xdut.o2) v(xdut.o3) v(xdut.csa) v(xdut.pz)
.endc
.end
