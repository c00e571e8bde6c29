# nephos-shaper

nephos-shaper is one readout channel for a silicon strip on SKY130, built at transistor level. A folded-cascode charge-sensitive amplifier (CSA) with one PMOS input transistor and a res_high_po feedback resistor is followed by a pole-zero differentiator and four identical direct-coupled real-pole integrators, which form a pseudo-Gaussian CR-RC^4 shaper. A 20 fC charge on a 10 pF strip gives about 400 mV at the output, peaking about 2 us after the charge arrives, from one 1.8 V supply. A dummy preamplifier and a reference divider let the whole chain idle at the external reference `vref`, and a beta-multiplier with start-up biases every block. Every resistor is res_high_po and every capacitor cap_mim_m3_1. The charge amplifier and pole-zero core is drawn with gdstk (395 by 278 um), passes DRC and LVS, and is simulated as extracted in every channel testbench.

```
strip --> in --> CSA --> follower --> csa --[Rpz || Cpz]--> pz --> int1 --> int2 --> int3 --> int4 --> out
           \_ Rf, Cf _/                                              ^         ^        ^        ^
                                                                  ref1      vref     vref     vref
          dummy CSA --> follower --> vdum --> divider to vref --> ref1
          bias: five 5 uA outputs (csa_pz, int1 to int4)
```

## Results

These figures come from `make signoff` (`signoff run` on signoff/csa_pz.toml and signoff/nephos.toml, as CI runs it), in a clean clone of this repository at commit 77acce3 on 2026-12-25. The drawn core csa_core is simulated from its extracted netlist (capacitance only), and the other blocks from their schematics. The sign-off's own tables label the channel's rows "on the schematic", because that configuration is of kind models and only one of its cells is drawn. The run's netlists hold csa_core as Magic extracted it, and its notes name bias, integrator and csa_bias as the cells simulated from SPICE. Worst means the worst of seven corners: the five of the specification and the two crossings ss_rclow_cold and ff_rchigh_hot_1v7, where the peaking time is shortest and longest (doc/crossings.rst). The baseline rows use 30 mismatch samples at each corner.

| row | limit | worst | where | unit |
|---|---|---|---|---|
| output peak, 20 fC | 340 to 460 | 351.9 to 448.7 | ff_rchigh_hot_1v7, ff_cold | mV |
| conversion gain | 17 to 23 | 17.60 to 22.43 | ff_rchigh_hot_1v7, ff_cold | mV/fC |
| peaking time | 1.4 to 2.6 | 1.410 to 2.585 | ss_rclow_cold, ff_rchigh_hot_1v7 | us |
| integral nonlinearity | at most 1 | 0.094 | ff_rchigh_hot_1v7 | % FS |
| equivalent noise charge | at most 400 | 389.5 | ff_rchigh_hot_1v7 (388.7 at ss_hot) | e- rms |
| undershoot | at most 1 | 0.00 | every corner | % of peak |
| baseline, mean and 3 sigma, tt | within 80 | 53.6 | tt | mV |
| baseline, mean and 3 sigma, five corners (row of this project) | within 80 | 60.9 | ss_cold | mV |
| idle power | at most 1.4 | 1.219 | tt | mW |
| largest stage swing | at most 500 | 448.7 | ff_cold | mV |
| CSA phase margin | at least 45 | 63.8 | ff_rchigh_hot_1v7 | deg |
| dummy phase margin | at least 45 | 50.9 | ff_rchigh_hot_1v7 | deg |
| integrator phase margin, worst of four | at least 45 | 76.2 | ff_hot | deg |
| bias current after power-up | at least 1 | 3.84 | ss_cold | uA |
| settling after power-up | at most 500 | 273 | ss_cold | us |
| drawn core's loop alone (signoff/csa_pz.toml) | at least 45 | 65.5 | ss_hot | deg |
| CSA open-loop gain (row of this project) | at least 80 | 74.3, missed | ss_rclow_cold | dB |
| model's 20 fC peak against the transistors' | at most 3 | 0.35 | ss_rclow_cold | % |
| model's nonlinearity, 64 charges (row of this project, model figure) | at most 1 | 0.101 | ff_cold | % FS |

The drawn core alone (signoff/csa_pz.toml) passes DRC in KLayout and Magic with zero errors and matches its schematic in LVS. Its loop, broken at the `x` port pair with the 10 pF detector, its bias and the first integrator's input leg, keeps 65.5 to 71.9 degrees over the five corners on the extracted netlist.

At tt the channel gives 396.7 mV (19.84 mV/fC), peaks at 1.929 us and has 340.8 e- of noise. The CSA open-loop gain is 78.5 dB at ss_cold, 79.1 dB at ss_hot, 74.3 dB at ss_rclow_cold and 75.3 dB at ff_rchigh_hot_1v7. A 1 mV supply step reads as 10.04 to 10.31 fC at the input, because the input transistor's source is the vdd pin. The stretch rows read 389.5 e- against 250 e- (missed) and 0.094% against 0.5% (met). The Verilog-A model's 20 fC peak lies between 0.04% below and 0.35% above the transistors' at the seven corners, and its nonlinearity over 64 charges is 0.011 to 0.101% of full scale (doc/datasheet.md, section Dynamic range).

![Output for 20 fC at the five corners](doc/pulse_corners.png)

The plot is drawn by `make plots` (nephos/plots.py) from the pulse runs of the last `make signoff`, here the clean-clone run named above.

![The drawn core](doc/csa_core_layout.png)

The picture is drawn by `make layout-plot` from the GDS that `make layout` writes. The transistor rows run along the bottom, with the Rf serpentine and its centred Rpz legs at the left and the MIM array with its dummy ring at the right.

## Getting started

```
make pulse
make test
```

The first command builds the Python environment, draws the core and runs the main testbench, the 20 fC pulse at tt, through `signoff sim` with the core as extracted. The second runs the tests of the project's own code (measurements, model fits and model testbench, datasheet measurements, crossings report, wiring report, generator and layout). You need:

- `signoff`, the sign-off command that judges the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today signoff/csa_pz.toml ends SIGNOFF PASS and signoff/nephos.toml ends SIGNOFF OPEN, because the items in signoff/pending are still open.
- ngspice (45 was used), Magic, Netgen and KLayout, which `signoff` calls for extraction, LVS and DRC.
- OpenVAF, which compiles the Verilog-A channel model.
- Python 3.11 or later with venv. gdstk, numpy, scipy and matplotlib are installed into build/venv from requirements.txt.
- The SKY130 PDK, with `PDK_ROOT` pointing at the folder that holds sky130A.

`.ci/run` installs the system packages, builds the environment, draws the core, runs the tests and then the whole sign-off of every configuration in signoff/, and prints the open items.

## Ports

| port | direction | meaning |
|---|---|---|
| in | input | strip, DC-coupled; negative charge gives a positive output pulse |
| out | output | shaped pulse, idles at `vref`, drives 2 pF |
| vref | input | half-supply reference, about 1 kOhm source |
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground |

## Cells

| cell | file | view in the channel |
|---|---|---|
| csa_core | cells/csa_core.spice, layout/ | drawn, simulated as extracted: CSA, dummy, followers, Rf, Cf, Rpz, Cpz |
| csa_bias | cells/csa_bias.spice | schematic: the CSA's bias network and the reference divider |
| csa_pz | cells/csa_pz.spice | joins the two and closes the `x` and `xd` port pairs |
| integrator | cells/integrator.spice | schematic, used four times |
| bias | cells/bias.spice | schematic: beta multiplier with start-up |
| channel | cells/channel.spice | wiring of the blocks |

csa_core.spice and csa_bias.spice are typed out by cells/make_csa_pz.py. The layout script is layout/csa_core.py, which joins three pieces (layout/transistors.py, layout/resistors.py and layout/capacitors.py) through a met3 channel.

## Channel model

The Verilog-A model is model/csa_pz.va (the CSA with its poles, Cf, Rf as an eight-section RC line, the follower with a fitted output resistance, and the pole-zero network) and model/integrator.va (one integrator with its two-stage amplifier), joined in model/channel_model.spice with the channel's ports. Each stage is exactly linear inside its limits and clips hard beyond them with a short knee, and its in-range curvature is fitted from a DC sweep. The model testbench, bench `model` of signoff/nephos.toml (nephos/model_bench.py), runs the CSA and pole-zero block and one integrator alone at the corner that it is given, fits the modules (nephos/fit_csa.py, nephos/fit_integrator.py), compiles them, and runs the 20 fC pulse and the eight amplitudes of the linearity testbench through the model and through the transistor channel, then 64 charges from 0.4 to 20 fC through the model alone. It prints the peak error, the model's peak and peaking time, both nonlinearities at the eight amplitudes and the model's at 64 (`inl64_pct`), and the fitted parameters.

## Testbenches and targets

Every testbench is a plain ngspice deck under benches/ that includes cells/channel.spice. The channel's cells and testbenches are listed in benches/channel.toml, which signoff/nephos.toml and the crossings configuration include. The Python package `nephos` reads the tables that the decks write and prints the figures.

| target | content |
|---|---|
| `make BENCH CORNER=ss_hot` | one testbench at one corner: pulse, linearity, noise, baseline, power, csa_loop, dummy_loop, integrator_loop, startup |
| `make layout` | the drawn core's GDS, into build/gds |
| `make extract` | the extracted netlist into build/extracted, and its wiring against the extraction budget |
| `make layout-plot` | the layout picture in doc/ |
| `make oppoint CORNER=ss_cold` | every CSA and dummy node and each device's drain-source voltage less its saturation voltage, on the schematic |
| `make noise-breakdown CORNER=ss_hot` | equivalent noise charge by source with the core as extracted (VIEW=schematic for its schematic), into build/noise |
| `make crossings` | every testbench at the crossings of the specification's ranges, into doc/crossings.rst (VIEW=schematic for the schematic) |
| `make gmid CORNER=tt` | gm/ID tables of the kit's devices, into build/gmid |
| `make signoff` | the whole sign-off of every configuration, then the open items |
| `make plots` | the pulse plot from the last sign-off |
| `make model` | the Verilog-A modules compiled by OpenVAF into build/model |
| `make model-bench CORNER=ss_hot` | the model testbench at one corner: block runs, fits, and the model against the transistors |
| `make model-sweep CORNER=ss_hot` | the model testbench, then the table and plot of its 64-charge sweep, into build/model |
| `make datasheet-runs` | the datasheet's testbenches (benches/datasheet.toml) at tt and ss_hot, and start-up and power at tt |
| `make datasheet-plots` | ENC against detector capacitance, noise by source and the model's linearity, into doc |
| `make test` | the tests of the project's own code |

The project's own ngspice runs (gm/ID tables, noise breakdown) start ngspice with the same start-up lines as `signoff`. At ss_hot, with the core as extracted, `make noise-breakdown` gives 388.7 e- in total and the noise testbench under `signoff sim` gives 388.74 e- (runs of 2026-12-25). Rf gives 305 e-, the input transistor 132 e- and the folding sinks 99 e-.

## Continuous integration

`bash .ci/run` in a fresh clone with an empty HOME took 831 s (13 min 51 s) on this machine's 8 cores on 2026-12-25 (commit 77acce3). The channel's rows took 382 s, of which the model testbench is the longest at about 3 min per corner, and the two planted faults 401 s, most of it the model testbench rerun at every corner for the integrator fault. The drawn core's configuration took about 20 s. Before the model was added, the same flow took 213 s (commit 7df18d4).

## Design documents

- doc/datasheet.md: the user guide, with the design choices, ports, operating conditions and results by corner.
- doc/design_changes.rst: where the design departs from the channel plan, and why.
- doc/design_review.rst: the review tables of the plan's faults and the test or run that covers each.
- doc/crossings.rst: the channel's figures at the crossings of the specification's ranges, on the schematic and with the core as extracted.
- doc/notes/: one short note for each design failure met, with its cause and fix.

## Open items

The list that CI prints is signoff/pending. It holds one row: the charge amplifier's open-loop gain (a row of this project, 80 dB) reaches only 78.5 dB at ss_cold, 79.1 dB at ss_hot, 74.3 dB at ss_rclow_cold and 75.3 dB at ff_rchigh_hot_1v7, and three attempts are recorded in doc/notes/csa_pz-ss-cold-gain.md. Every part of the specification is built.

These are open but are no rows:
- The channel model is exact only up to about full scale. The review of the model (doc/design_review.rst, M1 to M3) found that its integrators slew without the first stage's current limit, that its CSA does not clip at `x`, and that it reads linear up to 40 fC at tt where the transistors stop at 33 fC. Overload recovery and charges above about 1.5 times full scale need the transistors, as the datasheet says.
- The crossings (doc/crossings.rst) are run by `make crossings`, not by CI.
- The diffusion resistance of the folding sinks' drain contacts is estimated (14 to 21 mV) but not simulated, because the extraction is capacitance only.
