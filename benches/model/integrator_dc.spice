Integrator block, transfer over the whole swing
.include header.spice
.include cells.spice

* supply and reference
vsupply vdd 0 {vdd}
vrefsource vref 0 {vref}

* mode pin and its buffer, in the mode of the run
.include mode.spice
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
xmode fast fast_on fast_n vdd 0 mode_buffer

* The amplifier and feedback sides of the output are joined through a sense source,
* which gives the amplifier's own output current.
xbias vdd vdd ib ibload vdd vdd 0 bias
vsig in vref dc 0
xdut in amp out vref fast_on fast_n ib vdd 0 integrator_core
vsense amp out dc 0
xload out next vref fast_on fast_n ibload vdd 0 integrator
cw_out out 0 15f $ wire estimate
cw_next next 0 15f $ wire estimate
cw_ib ib 0 25f $ wire estimate
cw_ibload ibload 0 30f $ wire estimate

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vsense#branch
dc vsig -0.6 0.4 2m
wrdata integrator_dc.txt v(out) i(vsense)
.endc
.end
