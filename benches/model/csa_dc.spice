Charge amplifier block, leakage sweep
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

* detector with its leakage
cdet in 0 10p
ileak 0 in dc 0

* block with its bias and the first integrator as its load
xbias ib_fe ib_i1 ib_i2 ib_i3 ib_i4 vdd 0 bias
xcsa in csa pz ref1 vref fast_on fast_n ib_fe vdd 0 csa_pz
vload pz pzload 0
xint1 pzload o1 ref1 fast_on fast_n ib_i1 vdd 0 integrator
* next stage's input resistor at its nominal value, 45 kOhm slow and 14.8 kOhm fast
rnext o1 vref {45k + fast*(14.8k - 45k)}
* unused sinks of the bias cell, tied off
vspare2 ib_i2 vdd 0
vspare3 ib_i3 vdd 0
vspare4 ib_i4 vdd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vload#branch xcsa.x csa
* Through 8 MOhm of Rf, 200 nA either way drives x into both limits.
dc ileak -200n 200n 2n
wrdata csa_leakage.txt i(vload) v(xcsa.x) v(csa)
.endc
.end
