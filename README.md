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

These figures come from `make signoff` (`signoff run` on signoff/csa_pz.toml and signoff/nephos.toml, as CI runs it), in a clean clone of this repository on 2026-12-25. The drawn core csa_core is simulated from its extracted netlist (capacitance only), and the other blocks from their schematics. The sign-off's own tables label the channel's rows "on the schematic", because that configuration is of kind models and only one of its cells is drawn. The run's netlists hold csa_core as Magic extracted it, and its notes name bias, integrator and csa_bias as the cells simulated from SPICE. Worst means the worst of the six corners: the five of the specification and the crossing ss_rclow_cold. The baseline rows use 30 mismatch samples at each corner.

| row | limit | worst | where | unit |
|---|---|---|---|---|
| output peak, 20 fC | 340 to 460 | 351.0 to 446.6 | ss_cold, ff_cold | mV |
| conversion gain | 17 to 23 | 17.55 to 22.33 | ss_cold, ff_cold | mV/fC |
| peaking time | 1.4 to 2.6 | 1.416 to 2.498 | ss_rclow_cold, ss_hot | us |
| integral nonlinearity | at most 1 | 0.094 | ff_hot | % FS |
| equivalent noise charge | at most 400 | 389.2 | ss_hot | e- rms |
| undershoot | at most 1 | 0.00 | every corner | % of peak |
| baseline, mean and 3 sigma, tt | within 80 | 53.6 | tt | mV |
| baseline, mean and 3 sigma, every corner (row of this project) | within 80 | 60.9 | ss_cold | mV |
| idle power | at most 1.4 | 1.219 | tt | mW |
| largest stage swing | at most 500 | 446.6 | ff_cold | mV |
| CSA phase margin | at least 45 | 65.7 | ss_hot | deg |
| dummy phase margin | at least 45 | 51.9 | ff_hot | deg |
| integrator phase margin, worst of four | at least 45 | 76.1 | ff_hot | deg |
| bias current after power-up | at least 1 | 3.84 | ss_cold | uA |
| settling after power-up | at most 500 | 273 | ss_cold | us |
| drawn core's loop alone (signoff/csa_pz.toml) | at least 45 | 65.5 | ss_hot | deg |
| CSA open-loop gain (row of this project) | at least 80 | 74.3, missed | ss_rclow_cold | dB |
| model against transistors | at most 3 | not built | | % |

The drawn core alone (signoff/csa_pz.toml) passes DRC in KLayout and Magic with zero errors and matches its schematic in LVS. Its loop, broken at the `x` port pair with the 10 pF detector, its bias and the first integrator's input leg, keeps 65.5 to 71.9 degrees over the five corners on the extracted netlist.

At tt the channel gives 394.9 mV (19.75 mV/fC), peaks at 1.937 us and has 341.2 e- of noise. The CSA open-loop gain is 78.5 dB at ss_cold, 79.1 dB at ss_hot and 74.3 dB at ss_rclow_cold. A 1 mV supply step reads as 10.19 to 10.31 fC at the input, because the input transistor's source is the vdd pin. The stretch rows read 389.2 e- against 250 e- (missed) and 0.094% against 0.5% (met).

![Output for 20 fC at the five corners](doc/pulse_corners.png)

The plot is drawn by `make plots` (nephos/plots.py) from the pulse runs of the last `make signoff`.

![The drawn core](doc/csa_core_layout.png)

The picture is drawn by `make layout-plot` from the GDS that `make layout` writes. The transistor rows run along the bottom, with the Rf serpentine and its centred Rpz legs at the left and the MIM array with its dummy ring at the right.

## Getting started

```
make pulse
make test
```

The first command builds the Python environment, draws the core and runs the main testbench, the 20 fC pulse at tt, through `signoff sim` with the core as extracted. The second runs the tests of the project's own code (measurements, crossings report, wiring report, generator and layout). You need:

- `signoff`, the sign-off command that judges the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today signoff/csa_pz.toml ends SIGNOFF PASS and signoff/nephos.toml ends SIGNOFF OPEN, because the items in signoff/pending are still open.
- ngspice (45 was used), Magic, Netgen and KLayout, which `signoff` calls for extraction, LVS and DRC.
- Python 3.11 or later with venv. gdstk, numpy and matplotlib are installed into build/venv from requirements.txt.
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
| `make plots` | the datasheet plot from the last sign-off |
| `make test` | the tests of the project's own code |

The project's own ngspice runs (gm/ID tables, noise breakdown) start ngspice with the same start-up lines as `signoff`. At ss_hot, with the core as extracted, `make noise-breakdown` gives 389.2 e- in total and the noise testbench under `signoff sim` gives 389.2 e- (runs of 2026-12-25). Rf gives 306 e-, the input transistor 132 e- and the folding sinks 99 e-.

## Continuous integration

`bash .ci/run` in a fresh clone with an empty HOME took 324 s (5 min 24 s) on this machine's 8 cores on 2026-12-25, with 212 s in the channel's rows and 76 s in its planted start-up fault. The drawn core's configuration takes about 20 s. The clone had no shared lock beside it, so its lock check was not applicable there.

## Design documents

- doc/design_changes.rst: where the design departs from the channel plan, and why.
- doc/design_review.rst: the review tables of the plan's faults and the test or run that covers each.
- doc/crossings.rst: the channel's figures at the crossings of the specification's ranges, on the schematic and with the core as extracted.
- doc/notes/: one short note for each design failure met, with its cause and fix.

## Open items

The list that CI prints is signoff/pending. The charge amplifier's open-loop gain (a row of this project, 80 dB) reaches only 78.5 dB at ss_cold and 74.3 dB at ss_rclow_cold. The Verilog-A model with its model testbench and the planted model fault are not built yet.
