"""Type out csa_core.spice from the sizes in csa_core.toml and csa_bias.spice from the sizes below."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nephos.netlist import duplicates  # noqa: E402
from nephos.sizes import core_sizes, mim_side as side  # noqa: E402


def junctions(w, nf):
    finger = w / nf
    drains = (nf + 1) // 2
    sources = (nf + 2) // 2
    return dict(ad=round(drains * finger * 0.29, 4), as_=round(sources * finger * 0.29, 4),
                pd=round(2 * drains * (finger + 0.29), 4), ps=round(2 * sources * (finger + 0.29), 4))


def mos(name, d, g, s, b, model, w, l, nf):
    j = junctions(w, nf)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={l:g} nf={nf} "
            f"ad={j['ad']:g} as={j['as_']:g} pd={j['pd']:g} ps={j['ps']:g}")


P = dict(
    **core_sizes(),
    mpb=(4, 2, 1),
    mpnb=(2.705, 2, 1), mncp=(0.42, 8, 1), mpcp=(2, 2, 1),
    mrs=(7.2, 16, 1), mpm=(42, 7, 1), mpcn=(37.9, 7, 1), mcn=(3.2, 3.8, 1), cascode_legs=10, ccn=10.0, cdum=0.5,
    filter_legs=10, cfil=99.85,
    rin_legs=3, ri_legs=6, strings=4,
    wide=2.85, wide_leg=130.43, trim=70.55,
    fast_rin_legs=2, fast_ri_legs=4, fast_leg=95.6, fast_trim=77.4,
    switch_rin_n=(10, 0.15, 2), switch_rin_p=(20, 0.35, 4), switch_ri_n=(4.6, 0.15, 1), switch_ri_p=(9.2, 0.35, 2),
    gate_legs=20, cgate=5.0,
)
folder = Path(__file__).parent
for arg in sys.argv[1:]:
    key, value = arg.split("=")
    if key == "out":
        folder = Path(value)
        continue
    P[key] = tuple(float(v) for v in value.split(",")) if "," in value else float(value)


def dev(name, d, g, s, b, model, key, note, count=1):
    w, l, nf = P[key]
    if count == 1:
        return [f"* {note}", mos(name, d, g, s, b, model, w, l, int(nf))]
    return [f"* {note}"] + [mos(f"{name}_{i+1}", d, g, s, b, model, w, l, int(nf))
                            for i in range(int(count))]


def kohm(length, width=0.69):
    """res_high_po at tt: the kit's body on the width less 1 nm and the length plus 0.247 um,
    and its 345.8 Ohm head, with the sheet (324.5 Ohm) from op runs of single w 0.69 legs
    (0.471 kOhm/um and 0.525 kOhm of ends)."""
    weff = width - 0.001
    return 0.3245 * (length + 0.247) / weff + 0.3458 / (weff + 0.1558)


def string(name, start, end, segments):
    """Legs in series, each segment a (count, width, length) of the cells' own legs. The
    last leg keeps the name h that the drawn Rpz's shorter leg has."""
    legs = [(width, length) for count, width, length in segments for _ in range(int(count))]
    nodes = [start] + [f"{name}_{i}" for i in range(1, len(legs))] + [end]
    labels = [str(i + 1) for i in range(len(legs) - 1)] + ["h"]
    rows = [f"x{name}_{label} {nodes[i]} {nodes[i + 1]} vss sky130_fd_pr__res_high_po w={width:g} l={length:g}"
            for i, (label, (width, length)) in enumerate(zip(labels, legs))]
    return rows, nodes[1:-1]


def write(name, lines):
    text = "\n".join(lines) + "\n"
    while "\n\n\n" in text:
        text = text.replace("\n\n\n", "\n\n")
    twice = duplicates(text)
    if twice:
        raise SystemExit(f"{name}: instance names given twice: {', '.join(twice[:5])}")
    path = folder / name
    path.write_text(text)
    print("wrote", path)


# drawn leaf: the signal path and every matched device, without wire loads
core = ["* csa_core charge amplifier and pole-zero, drawn",
        "* Typed out by make_csa_pz.py beside this file from the sizes in csa_core.toml,",
        "* which the layout reads too. Change them there and rerun it.",
        "* The layout gives the wiring, so this netlist has no wire loads. x and xd of the",
        "* charge amplifier and of its dummy come out as two ports each, joined in csa_pz.", "",
        ".subckt csa_core in xa xf xda xdf out pz vdum pg vbn vcn vbpc vdd vss", ""]
add = core.extend

add(["* input branch", "* Ten copies of one unit each, so the dummy is an exact tenth."])
n = P["copies"]
add(dev("xm1", "fold", "in", "vdd", "vdd", "pfet_01v8", "m1", "30 uA per unit at gm/ID 16, 800/0.5 in all for W*L 400 um^2", n))
add(dev("xm2", "fold", "vbn", "vss", "vss", "nfet_01v8", "m2", "32 uA per unit at gm/ID 4.8, gm 0.32 of the input, W*L 461 um^2 per unit against 1/f", n))
add(dev("xm3", "xa", "vcn", "fold", "vss", "nfet_01v8", "m3", "2 uA per unit in weak inversion, VDSAT 0.1 V, L 2 for the gain at x", n))
add(dev("xm5", "xa", "vbpc", "load", "vdd", "pfet_01v8_lvt", "m5", "low VSG keeps vbpc clear of its sink, L 1 for gm*ro", n))
add(dev("xm4", "load", "pg", "vdd", "vdd", "pfet_01v8", "m4", "2 uA per unit, 20 uA in all", n))
if P["cc"]:
    add(["* compensation at x", f"xcc xa vss sky130_fd_pr__cap_mim_m3_1 w={side(P['cc']):g} l={side(P['cc']):g}"])
add([""])

add(["* feedback line", "* Keep Rf as its 40 legs of 200 kOhm, because the line sets the step shape and decay."])
nodes = ["xf"] + [f"rf{i}" for i in range(1, int(P["rf_legs"]))] + ["in"]
for i in range(int(P["rf_legs"])):
    core.append(f"xrf{i+1} {nodes[i]} {nodes[i+1]} vss sky130_fd_pr__res_high_po w={P['rf_width']:g} l={P['rleg']:g}")
add(["* 250 fF, one unit of the pole-zero array",
     f"xcf xf in sky130_fd_pr__cap_mim_m3_1 w={P['cunit']:g} l={P['cunit']:g}", ""])

add(["* output follower"])
add(dev("xmf", "vss", "xf", "out", "out", "pfet_01v8_lvt", "mf", "own well, 4.8 uA per unit at gm/ID 13", P["mf_units"]))
add(dev("xms", "out", "pg", "vdd", "vdd", "pfet_01v8", "ms", "4.9 uA per unit, 39 uA in all", P["ms_units"]))
add([""])

cpz = P["cpz_units"] * 0.25
leg, half = kohm(P["leg"]), kohm(P["half"])
wide = kohm(P["wide_leg"], P["wide"])
rpz = P["rpz_legs"] * leg + half
rin = P["rin_legs"] * wide
ri = P["ri_legs"] * wide + kohm(P["trim"], P["wide"])
rpz_legs = [(P["rpz_legs"], P["leg_width"], P["leg"]), (1, P["leg_width"], P["half"])]
rin_legs = [(P["rin_legs"], P["wide"], P["wide_leg"])]
ri_legs = [(P["ri_legs"], P["wide"], P["wide_leg"]), (1, P["wide"], P["trim"])]
add(["* pole-zero network", f"* {P['cpz_units']:g} units of Cf, {cpz:g} pF"])
for i in range(int(P["cpz_units"])):
    core.append(f"xcpz{i+1} out pz sky130_fd_pr__cap_mim_m3_1 w={P['cunit']:g} l={P['cunit']:g}")
add([f"* {rpz:.1f} kOhm puts Rpz*Cpz on the step decay ({rpz * cpz * 1e-3:.3f} us),"
     f" Cpz*(Rpz||Rin) is {cpz * rpz * rin / (rpz + rin) * 1e-3:.3f} us",
     "* Build Rpz and the divider from the integrators' leg, so the idle ratio holds over the resistor corners."])
rows, _ = string("rpz", "out", "pz", rpz_legs)
add(rows + [""])

add(["* dummy preamplifier"])
add(dev("xm1d", "foldd", "xdf", "vdd", "vdd", "pfet_01v8", "m1", "one input unit, 30 uA"))
add(dev("xm2d", "foldd", "vbn", "vss", "vss", "nfet_01v8", "m2", "one sink unit, 32 uA"))
add(dev("xm3d", "xda", "vcn", "foldd", "vss", "nfet_01v8", "m3", "one cascode unit"))
add(dev("xm5d", "xda", "vbpc", "loadd", "vdd", "pfet_01v8_lvt", "m5", "one load cascode unit"))
add(dev("xm4d", "loadd", "pg", "vdd", "vdd", "pfet_01v8", "m4", "one load unit, 2 uA"))
add(["* Keep 2 pF at the dummy output, because at unity feedback its phase margin is 9 degrees without it.",
     f"xccd xda vss sky130_fd_pr__cap_mim_m3_1 w={side(P['ccd']):g} l={side(P['ccd']):g}", ""])
add(dev("xmfd", "vss", "xdf", "vdum", "vdum", "pfet_01v8_lvt", "mf", "twelve follower units, same density as the CSA follower", P["mfd_units"]))
add(dev("xmsd", "vdum", "pg", "vdd", "vdd", "pfet_01v8", "ms", "one source unit per follower unit", P["msd_units"]))
add(dev("xmst", "vdum", "pg", "vdd", "vdd", "pfet_01v8", "mst", "carries the divider current, sized for out equal to vdum at tt"))
core.append(".ends csa_core")
write("csa_core.spice", core)

# schematic leaf: bias network and reference divider, with wire loads
bias = ["* csa_bias charge amplifier bias and reference divider",
        "* Typed out by make_csa_pz.py beside this file. Change the sizes there and rerun it.", "",
        ".subckt csa_bias ib xdf vdum ref1 vref fast fast_n pg vbn vcn vbpc vdd vss", ""]
add = bias.extend

add(["* bias reference"])
add(dev("xmpb", "ib", "ib", "vdd", "vdd", "pfet_01v8", "mpb", "diode for the 5 uA from ib, L 2 as every PMOS mirror"))
add(["* mirror gate filter", "* Filter the mirror gates, because the bias block's noise otherwise reaches x through the load."])
nodes = ["ib"] + [f"pg{i}" for i in range(1, int(P["gate_legs"]))] + ["pg"]
for i in range(int(P["gate_legs"])):
    bias.append(f"xrg{i+1} {nodes[i]} {nodes[i+1]} vss sky130_fd_pr__res_high_po w=0.35 l={P['rleg']:g}")
add([f"* {P['cgate']:g} pF to vdd with {P['gate_legs'] * 0.2:g} MOhm, corner near 8 kHz",
     f"xcg pg vdd sky130_fd_pr__cap_mim_m3_1 w={side(P['cgate']):g} l={side(P['cgate']):g}"])
add(dev("xmpnb", "nbias", "pg", "vdd", "vdd", "pfet_01v8", "mpnb", "4 uA, an eighth of one sink unit"))
add(["* eight sink units in series, so the diode needs an eighth of the unit current"])
chain = ["nbias"] + [f"nb{i}" for i in range(1, 8)] + ["vss"]
for i in range(8):
    bias.append(mos(f"xmnb{i+1}", chain[i], "nbias", chain[i+1], "vss", "nfet_01v8", P["m2"][0], P["m2"][1], int(P["m2"][2])))
add(dev("xmncp", "vbpc", "nbias", "vss", "vss", "nfet_01v8", "mncp", "long device for 0.8 uA into the cascode diode"))
add(dev("xmpcp", "vbpc", "vbpc", "vdd", "vdd", "pfet_01v8", "mpcp", "VSG of the cascode plus about 0.45 V across the load"))
add([""])

add(["* cascode gate replica",
     "* Feed the replica sink a fixed share of its saturation current, so it sits in triode at a",
     "* fixed share of its VDSAT. The denser diode above it adds about 0.4 VDSAT more than a cascode",
     "* unit's VGS, which puts the folding node 60 to 90 mV above the sinks' VDSAT at every corner."])
add(dev("xmrm", "pmir", "vbn", "vss", "vss", "nfet_01v8", "mrs", "a quarter sink unit in saturation, the replica's current reference"))
add(dev("xmpm", "pmir", "pmir", "vdd", "vdd", "pfet_01v8_lvt", "mpm", "lvt and wide so the reference keeps its drain clear of triode, L 7 for the feed ratio and its match"))
add(dev("xmpcn", "vcr", "pmir", "vdd", "vdd", "pfet_01v8_lvt", "mpcn", "0.90 of the reference, so the replica sink sits at 0.73 to 0.83 of its VDSAT"))
add(dev("xmrs", "rep", "vbn", "vss", "vss", "nfet_01v8", "mrs", "the same quarter unit, fed below its saturation current"))
add(dev("xmcn", "vcr", "vcr", "rep", "vss", "nfet_01v8", "mcn", "denser than a cascode unit and in its size bin, its overdrive lifts the folding node clear of VDSAT"))
nodes = ["vcr"] + [f"vcn{i}" for i in range(1, int(P["cascode_legs"]))] + ["vcn"]
for i in range(int(P["cascode_legs"])):
    bias.append(f"xrc{i+1} {nodes[i]} {nodes[i+1]} vss sky130_fd_pr__res_high_po w=0.35 l={P['rleg']:g}")
add([f"* {P['ccn']:g} pF with {P['cascode_legs'] * 0.2:g} MOhm keeps the replica's noise off the cascode gates",
     f"xccn vcn vss sky130_fd_pr__cap_mim_m3_1 w={side(P['ccn']):g} l={side(P['ccn']):g}"])
add(["* dummy output load",
     "* Load the dummy's x as the former cascode-gate follower did, because the dummy's phase",
     "* margin falls to 44 degrees at ss with low passives at -20 C without it.",
     f"xcdum xdf vss sky130_fd_pr__cap_mim_m3_1 w={side(P['cdum']):g} l={side(P['cdum']):g}"])
add([""])

add(["* sink gate filter", "* Use a large capacitor, because the filter resistor's noise reaches the input",
     "* through the sink gm as a parallel noise current. Keep the chain short, because the",
     "* sink gates add about 26 pF and the channel must settle soon after power-up."])
nodes = ["nbias"] + [f"vbn{i}" for i in range(1, int(P["filter_legs"]))] + ["vbn"]
for i in range(int(P["filter_legs"])):
    bias.append(f"xrb{i+1} {nodes[i]} {nodes[i+1]} vss sky130_fd_pr__res_high_po w=0.35 l={P['rleg']:g}")
add(["* 20 pF and the sink gates with 2 MOhm, corner near 1.7 kHz",
     f"xcb vbn vss sky130_fd_pr__cap_mim_m3_1 w={P['cfil']:g} l={P['cfil']:g}", ""])

count = int(P["strings"])
r1, r2 = (rpz + rin) / count, ri / count
add(["* reference divider",
     f"* {count} strings of Rpz + Rin over {count} of Ri, {r1:.1f} over {r2:.1f} kOhm, Thevenin {r1 * r2 / (r1 + r2):.1f} kOhm",
     "* Each string repeats the legs of the chain it stands for, Rpz at 0.69 as drawn and the",
     "* integrator's Rin and Ri at their own width, so the ratio holds over the resistor corners."])
wire_nodes = []
for k in range(count):
    rows, inner = string(f"rd{k + 1}", "vdum", "ref1", rpz_legs + rin_legs)
    bias.extend(rows)
    wire_nodes += inner
for k in range(count):
    rows, inner = string(f"rv{k + 1}", "ref1", "vref", ri_legs)
    bias.extend(rows)
    wire_nodes += inner
add([""])

fast_rin = [(P["fast_rin_legs"], P["wide"], P["fast_leg"])]
fast_ri = [(P["fast_ri_legs"], P["wide"], P["fast_leg"]), (1, P["wide"], P["fast_trim"])]
add(["* fast twins of the divider",
     "* Each string gets the integrator's fast legs and switches, switched at ref1 as the",
     "* integrator's are at vm, so the divider keeps the chain's ratio in the fast mode."])
for k in range(count):
    tap = f"rd{k + 1}_{int(P['rpz_legs']) + 1}"
    rows, inner = string(f"rdf{k + 1}", tap, f"rdf{k + 1}s", fast_rin)
    rows += [mos(f"xsrdf{k + 1}n", f"rdf{k + 1}s", "fast", "ref1", "vss", "nfet_01v8_lvt", *P["switch_rin_n"]),
             mos(f"xsrdf{k + 1}p", f"rdf{k + 1}s", "fast_n", "ref1", "vdd", "pfet_01v8_lvt", *P["switch_rin_p"])]
    bias.extend(rows)
    wire_nodes += inner + [f"rdf{k + 1}s"]
for k in range(count):
    rows, inner = string(f"rvf{k + 1}", "vref", f"rvf{k + 1}s", fast_ri)
    rows += [mos(f"xsrvf{k + 1}n", f"rvf{k + 1}s", "fast", "ref1", "vss", "nfet_01v8_lvt", *P["switch_ri_n"]),
             mos(f"xsrvf{k + 1}p", f"rvf{k + 1}s", "fast_n", "ref1", "vdd", "pfet_01v8_lvt", *P["switch_ri_p"])]
    bias.extend(rows)
    wire_nodes += inner + [f"rvf{k + 1}s"]
add([""])

add(["* wire loads, with the routes to the drawn leaf"])
wires = dict(nb1=1, nb2=1, nb3=1, nb4=1, nb5=1, nb6=1, nb7=1, nbias=3, pg=10, vbn=10, vbpc=3, vcn=5, vcr=2, rep=2, pmir=2,
             xdf=3, vdum=5, ref1=5)
for net, ff in wires.items():
    bias.append(f"cw_{net} {net} vss {ff}f $ wire estimate")

legs = [f"pg{i}" for i in range(1, int(P["gate_legs"]))] + [f"vbn{i}" for i in range(1, int(P["filter_legs"]))]
legs += [f"vcn{i}" for i in range(1, int(P["cascode_legs"]))]
for node in legs + wire_nodes:
    bias.append(f"cw_{node} {node} vss 1f $ wire estimate")
bias.append(".ends csa_bias")
write("csa_bias.spice", bias)
