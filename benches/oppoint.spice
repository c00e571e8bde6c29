Charge amplifier operating point
.lib sky130.lib.spice tt
.include cells/channel.spice

* supply, mode pin and reference
vsupply vdd 0 {vdd}
.param fast=0
vfastsource fastsource 0 {fast*vdd}
rfast fastsource fast 1k
vrefsource vrefsource 0 {vref}
rref vrefsource vref 1k

* strip
cdet in 0 10p

xdut in out vref fast vdd 0 channel
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
* operating point, typed out by nephos/oppoint.py from cells/csa_core.spice and cells/csa_bias.spice
let node = v(xdut.xcsa.xcore.fold)
echo "op node fold: $&node V"
let node = v(in)
echo "op node in: $&node V"
let node = v(xdut.xcsa.vbn)
echo "op node vbn: $&node V"
let node = v(xdut.xcsa.x)
echo "op node xa: $&node V"
let node = v(xdut.xcsa.vcn)
echo "op node vcn: $&node V"
let node = v(xdut.xcsa.vbpc)
echo "op node vbpc: $&node V"
let node = v(xdut.xcsa.xcore.load)
echo "op node load: $&node V"
let node = v(xdut.xcsa.pg)
echo "op node pg: $&node V"
let node = v(xdut.csa)
echo "op node out: $&node V"
let node = v(xdut.xcsa.xcore.foldd)
echo "op node foldd: $&node V"
let node = v(xdut.xcsa.xd)
echo "op node xdf: $&node V"
let node = v(xdut.xcsa.xcore.loadd)
echo "op node loadd: $&node V"
let node = v(xdut.xcsa.vdum)
echo "op node vdum: $&node V"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xm1_1.msky130_fd_pr__pfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xcore.xm1_1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xm1_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xm1_1: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xm2_1.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xcore.xm2_1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xm2_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xm2_1: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xm3_1.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xcore.xm3_1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xm3_1.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xm3_1: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xm5_1.msky130_fd_pr__pfet_01v8_lvt[id])
let vds = abs(@m.xdut.xcsa.xcore.xm5_1.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xm5_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xm5_1: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xm4_1.msky130_fd_pr__pfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xcore.xm4_1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xm4_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xm4_1: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xmf_1.msky130_fd_pr__pfet_01v8_lvt[id])
let vds = abs(@m.xdut.xcsa.xcore.xmf_1.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xmf_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmf_1: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xms_1.msky130_fd_pr__pfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xcore.xms_1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xms_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xms_1: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xm1d.msky130_fd_pr__pfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xcore.xm1d.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xm1d.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xm1d: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xm2d.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xcore.xm2d.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xm2d.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xm2d: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xm3d.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xcore.xm3d.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xm3d.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xm3d: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xm5d.msky130_fd_pr__pfet_01v8_lvt[id])
let vds = abs(@m.xdut.xcsa.xcore.xm5d.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xm5d.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xm5d: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xm4d.msky130_fd_pr__pfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xcore.xm4d.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xm4d.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xm4d: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xmfd_1.msky130_fd_pr__pfet_01v8_lvt[id])
let vds = abs(@m.xdut.xcsa.xcore.xmfd_1.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xmfd_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmfd_1: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xmsd_1.msky130_fd_pr__pfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xcore.xmsd_1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xmsd_1.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmsd_1: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xcore.xmst.msky130_fd_pr__pfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xcore.xmst.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xcore.xmst.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmst: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let node = v(xdut.ib_fe)
echo "op node ib: $&node V"
let node = v(xdut.xcsa.xbias.nbias)
echo "op node nbias: $&node V"
let node = v(xdut.xcsa.xbias.nb1)
echo "op node nb1: $&node V"
let node = v(xdut.xcsa.xbias.nb2)
echo "op node nb2: $&node V"
let node = v(xdut.xcsa.xbias.nb3)
echo "op node nb3: $&node V"
let node = v(xdut.xcsa.xbias.nb4)
echo "op node nb4: $&node V"
let node = v(xdut.xcsa.xbias.nb5)
echo "op node nb5: $&node V"
let node = v(xdut.xcsa.xbias.nb6)
echo "op node nb6: $&node V"
let node = v(xdut.xcsa.xbias.nb7)
echo "op node nb7: $&node V"
let node = v(xdut.xcsa.xbias.pmir)
echo "op node pmir: $&node V"
let node = v(xdut.xcsa.xbias.vcr)
echo "op node vcr: $&node V"
let node = v(xdut.xcsa.xbias.rep)
echo "op node rep: $&node V"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmpb.msky130_fd_pr__pfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmpb.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmpb.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmpb: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmpnb.msky130_fd_pr__pfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmpnb.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmpnb.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmpnb: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmnb1.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmnb1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmnb1.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmnb1: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmnb2.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmnb2.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmnb2.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmnb2: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmnb3.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmnb3.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmnb3.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmnb3: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmnb4.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmnb4.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmnb4.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmnb4: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmnb5.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmnb5.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmnb5.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmnb5: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmnb6.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmnb6.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmnb6.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmnb6: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmnb7.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmnb7.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmnb7.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmnb7: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmnb8.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmnb8.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmnb8.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmnb8: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmncp.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmncp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmncp.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmncp: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmpcp.msky130_fd_pr__pfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmpcp.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmpcp: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmrm.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmrm.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmrm.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmrm: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmpm.msky130_fd_pr__pfet_01v8_lvt[id])
let vds = abs(@m.xdut.xcsa.xbias.xmpm.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmpm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmpm: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmpcn.msky130_fd_pr__pfet_01v8_lvt[id])
let vds = abs(@m.xdut.xcsa.xbias.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmpcn: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmrs.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmrs.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmrs.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmrs: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
let idev = 1e6 * abs(@m.xdut.xcsa.xbias.xmcn.msky130_fd_pr__nfet_01v8[id])
let vds = abs(@m.xdut.xcsa.xbias.xmcn.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xdut.xcsa.xbias.xmcn.msky130_fd_pr__nfet_01v8[vdsat])
let margin = 1000 * (vds - vdsat)
echo "op xmcn: id $&idev uA, vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
* end of operating point
.endc
.end
