* Readout channel
.include csa_pz.spice

.subckt channel in out vref fast vdd vss

* bias
xbias ib_fe ib_i1 ib_i2 ib_i3 ib_i4 vdd vss bias

* shaping-time select
xmode fast fast_on fast_n vdd vss mode_buffer

* charge amplifier, pole-zero and reference divider
xcsa in csa pz ref1 vref fast_on fast_n ib_fe vdd vss csa_pz

* shaper
xint1 pz o1 ref1 fast_on fast_n ib_i1 vdd vss integrator
xint2 o1 o2 vref fast_on fast_n ib_i2 vdd vss integrator
xint3 o2 o3 vref fast_on fast_n ib_i3 vdd vss integrator
xint4 o3 out vref fast_on fast_n ib_i4 vdd vss integrator

* wiring between blocks
cw_in in vss 60f $ wire estimate, pad to input gate
cw_csa csa vss 10f $ wire estimate
cw_pz pz vss 15f $ wire estimate
cw_ref1 ref1 vss 15f $ wire estimate
cw_o1 o1 vss 15f $ wire estimate
cw_o2 o2 vss 15f $ wire estimate
cw_o3 o3 vss 15f $ wire estimate
cw_out out vss 30f $ wire estimate, to pad
cw_vref vref vss 60f $ wire estimate, shared by four cells
cw_ib_fe ib_fe vss 20f $ wire estimate
cw_ib_i1 ib_i1 vss 20f $ wire estimate
cw_ib_i2 ib_i2 vss 25f $ wire estimate
cw_ib_i3 ib_i3 vss 30f $ wire estimate
cw_ib_i4 ib_i4 vss 35f $ wire estimate
.ends channel
