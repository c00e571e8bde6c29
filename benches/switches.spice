Channel mode switches, resistance against the capacitance that each carries
.lib sky130.lib.spice tt
.include cells/channel.spice

* supply, mode pin and reference
vsupply vdd 0 {vdd}
.param fast=1
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* idle strip
cdet in 0 10p

xdut in out vref fast vdd 0 channel
cload out 0 2p

* switched capacitors from the cell's drawn sizes, at the kit's high-capacitance corner
* (2.231 fF/um2) whatever the run's corner, so one run holds for every capacitor corner
.param cif = {2.231f*26.66*26.66 + 0.19f*4*26.66}
.param ccs = {2.231f*38.8*38.8 + 0.19f*4*38.8}
* The capacitances reach the control block as the voltages of two sources, in pF.
vcifsize cifsize 0 {cif*1e12}
vccssize ccssize 0 {ccs*1e12}

.control
set num_threads=1

* fast mode: the fast Ci's transmission gate at vm, in each integrator
op
let ron1 = 1/(@m.xdut.xint1.xcore.xscifn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xint1.xcore.xscifp.msky130_fd_pr__pfet_01v8_lvt[gds])
let ron2 = 1/(@m.xdut.xint2.xcore.xscifn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xint2.xcore.xscifp.msky130_fd_pr__pfet_01v8_lvt[gds])
let ron3 = 1/(@m.xdut.xint3.xcore.xscifn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xint3.xcore.xscifp.msky130_fd_pr__pfet_01v8_lvt[gds])
let ron4 = 1/(@m.xdut.xint4.xcore.xscifn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xint4.xcore.xscifp.msky130_fd_pr__pfet_01v8_lvt[gds])
let worst = ron1
if ron2 > worst
  let worst = ron2
end
if ron3 > worst
  let worst = ron3
end
if ron4 > worst
  let worst = ron4
end
print ron1 ron2 ron3 ron4
let ron_ci_fast_ohm = worst
* tau of the fast mode, 0.179 us
let ci_fast_rc_pct = 100*ron_ci_fast_ohm*v(cifsize)*1e-12/(0.179e-6/100)
let ci_fast_pf = v(cifsize)
print ron_ci_fast_ohm ci_fast_pf ci_fast_rc_pct

* slow mode: the Miller half's switch at y
alterparam fast=0
reset
op
let ron1 = 1/@m.xdut.xint1.xcore.xsccp.msky130_fd_pr__pfet_01v8_lvt[gds]
let ron2 = 1/@m.xdut.xint2.xcore.xsccp.msky130_fd_pr__pfet_01v8_lvt[gds]
let ron3 = 1/@m.xdut.xint3.xcore.xsccp.msky130_fd_pr__pfet_01v8_lvt[gds]
let ron4 = 1/@m.xdut.xint4.xcore.xsccp.msky130_fd_pr__pfet_01v8_lvt[gds]
let worst = ron1
if ron2 > worst
  let worst = ron2
end
if ron3 > worst
  let worst = ron3
end
if ron4 > worst
  let worst = ron4
end
print ron1 ron2 ron3 ron4
let ron_miller_slow_ohm = worst
* tau of the slow mode, 0.370 us
let miller_slow_rc_pct = 100*ron_miller_slow_ohm*v(ccssize)*1e-12/(0.370e-6/100)
let miller_half_pf = v(ccssize)
print ron_miller_slow_ohm miller_half_pf miller_slow_rc_pct
.endc
.end
