Charge amplifier block, 20 fC step
.include header.spice
.include cells.spice
.include csa_pz.spice

* supply and reference
vsupply vdd 0 {vdd}
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* mode pin and its buffer, in the mode of the run
.include mode.spice
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
xmode fast fast_on fast_n vdd 0 mode_buffer

* strip and its charge, 10 ns with 2 ns edges
cdet in 0 10p
vq in q 0
iq q 0 dc 0 pulse(0 2.5u 0.5u 2n 2n 6n 1)

* block with its bias and the first integrator as its load
xbias ib_fe ib_i1 ib_i2 ib_i3 ib_i4 vdd 0 bias
xcsa in csa pz ref1 vref fast_on fast_n ib_fe vdd 0 csa_pz
vload pz pzload 0
xint1 pzload o1 ref1 fast_on fast_n ib_i1 vdd 0 integrator
* next stage's input resistor at its nominal value, 45 kOhm slow and 14.8 kOhm fast
rnext o1 vref {45k + fast*(14.8k - 45k)}

* The unused sinks of the bias cell are tied to the supply to avoid floating drains.
vspare2 ib_i2 vdd 0
vspare3 ib_i3 vdd 0
vspare4 ib_i4 vdd 0

* wire loads as in the channel
cw_in in 0 60f
cw_csa csa 0 10f
cw_pz pz 0 15f
cw_ref1 ref1 0 15f
cw_o1 o1 0 15f
cw_vref vref 0 60f
cw_ib_fe ib_fe 0 20f
cw_ib_i1 ib_i1 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vq#branch vload#branch in xcsa.x csa pz ref1
* The edge is run apart with a fine step, because a coarse step bends the peak of the current.
tran 0.1n 0.8u 0 0.1n
wrdata csa_edge.txt i(vq) i(vload) v(in) v(xcsa.x) v(csa) v(pz) v(ref1)
tran 1n 12.5u 0 2n
wrdata csa_step.txt i(vq) i(vload) v(in) v(xcsa.x) v(csa) v(pz) v(ref1)
.endc
.end
