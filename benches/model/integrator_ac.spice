Integrator block, small-signal response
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

* voltage drive, for the gain, the input current and the summing node
xbiasv vdd vdd ibv ibloadv vdd vdd 0 bias
vsigv inv vref dc 0 ac 1
xdutv inv outv vref fast_on fast_n ibv vdd 0 integrator
xloadv outv nextv vref fast_on fast_n ibloadv vdd 0 integrator
cw_outv outv 0 15f $ wire estimate
cw_nextv nextv 0 15f $ wire estimate
cw_ibv ibv 0 25f $ wire estimate
cw_ibloadv ibloadv 0 30f $ wire estimate

* current drive into the output, for the output impedance
xbiasz vdd vdd ibz ibloadz vdd vdd 0 bias
vsigz inz vref dc 0 ac 0
xdutz inz outz vref fast_on fast_n ibz vdd 0 integrator
xloadz outz nextz vref fast_on fast_n ibloadz vdd 0 integrator
iprobez 0 outz dc 0 ac 1
cw_outz outz 0 15f $ wire estimate
cw_nextz nextz 0 15f $ wire estimate
cw_ibz ibz 0 25f $ wire estimate
cw_ibloadz ibloadz 0 30f $ wire estimate

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outv vsigv#branch xdutv.xcore.vm outz
ac dec 20 10 1g
wrdata integrator_ac.txt v(outv) i(vsigv) v(xdutv.xcore.vm) v(outz)
.endc
.end
