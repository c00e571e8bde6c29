# nephos-shaper

nephos-shaper is one readout channel for a silicon strip on SKY130, built at transistor level. A folded-cascode charge-sensitive amplifier (CSA) with one PMOS input transistor and a res_high_po feedback resistor is followed by a pole-zero differentiator and four identical direct-coupled real-pole integrators, which form a pseudo-Gaussian CR-RC^4 shaper. A 20 fC charge on a 10 pF strip gives about 400 mV at the output, peaking about 1.9 us after the charge arrives, from one 1.8 V supply (1.7 to 1.9 V, -20 to 85 C). The static CMOS input `fast` selects a second shaping time: with it high the pulse peaks about 0.97 us after the charge, at the same gain. A dummy preamplifier and a reference divider let the chain idle at the external reference `vref`, and a beta multiplier with start-up biases every block. The charge amplifier and pole-zero core is drawn, passes the sign-off's DRC and LVS and the kit's poly-contact rules that the sign-off's deck leaves out, and is simulated as extracted in every channel testbench. Known issues lists what else the kit's full DRC deck marks on it.

```
strip --> in --> CSA --> follower --> csa --[Rpz || Cpz]--> pz --> int1 --> int2 --> int3 --> int4 --> out
           \_ Rf, Cf _/                                              ^         ^        ^        ^
                                                                  ref1      vref     vref     vref
          dummy CSA --> follower --> vdum --> divider to vref --> ref1
          bias: five 5 uA outputs (csa_pz, int1 to int4)
          fast --> mode buffer --> fast_on, fast_n: fast legs of Rin, Ri and Ci in int1 to int4,
                                   half of each Miller capacitor, a second output sink, divider twins
```

The datasheet (doc/datasheet.md) gives the ports, the operating conditions, the design choices and the results at every corner.

## Getting started

```
make pulse
make test
```

The first command builds the Python environment, draws the core and runs the main testbench, the 20 fC pulse at tt, with the core as extracted. The second runs the tests of the project's own code. You need:

- `signoff`, the sign-off command that judges the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today signoff/csa_pz.toml ends SIGNOFF PASS and signoff/nephos.toml ends SIGNOFF OPEN, because the items in signoff/pending are still open.
- ngspice (45 was used), Magic, Netgen and KLayout, which `signoff` calls for extraction, LVS and DRC.
- OpenVAF, which compiles the Verilog-A channel model.
- Python 3.11 or later with venv. gdstk, numpy, scipy and matplotlib are installed into build/venv from requirements.txt, and every testbench script runs from there.
- The SKY130 PDK, with `PDK_ROOT` pointing at the folder that holds sky130A.

`bash .ci/run` installs the system packages, builds the environment, draws the core, runs the tests and then the whole sign-off of every configuration in signoff/, and prints the open items.

## Results

These figures come from `bash .ci/run` in a clean clone of commit c4dc324 on 2026-12-25, which runs `signoff run` on signoff/csa_pz.toml and signoff/nephos.toml. Each is the worst over the fifteen corners of the sign-off: the five of the specification and ten points of the grid where a row of either mode comes, or came in an earlier grid run, within 2% of its limit (doc/crossings.rst). The drawn core is simulated from its extracted netlist (capacitance only) and the other blocks from their schematics with estimated wire loads, and the model's figure comes from the Verilog-A model fitted at each corner. The baseline is the mean and 3 sigma of 30 mismatch samples. The table is printed by `python -m nephos.results_table --summary` from that run's values.

| figure | limit | worst | where |
|---|---|---|---|
| output peak, 20 fC | 340 to 460 mV | 446.5 | ff_cold |
| conversion gain | 17 to 23 mV/fC | 22.32 | ff_cold |
| peaking time | 1.4 to 2.6 us | 2.564 | ff_high_hot_1v7 |
| nonlinearity, 8 charges | at most 1 % FS | 0.042 | ss_rlow_chigh_cold_1v9 |
| ENC at 10 pF | at most 400 e- rms | 389.8 | ss_hot |
| undershoot | at most 1 % of peak | 0.00 | ss_low_cold_1v9 |
| baseline, mean and 3 sigma, tt | -80 to 80 mV | 63.1 | tt |
| idle power | at most 1.4 mW | 1.239 | tt |
| largest stage swing | at most 500 mV | 446.5 | ff_cold |
| CSA phase margin | at least 45 deg | 69.2 | sf_rlow_chigh_cold_1v9 |
| dummy phase margin | at least 45 deg | 49.0 | ss_low_cold_1v7 |
| integrator phase margin | at least 45 deg | 70.5 | fs_low_cold_1v9 |
| bias after power-up | at least 1 uA | 3.81 | ss_cold |
| settling after power-up, 1 ms supply ramp | at most 500 us | 263 | sf_high_hot_1v7 |
| model peak error | at most 3 % | 1.87 | ss_hot |
| CSA open-loop gain | at least 80 dB | 76.7 | ss_low_cold_1v7 |

With `fast` high the same testbenches give the figures below, at the specification's five corners and the three grid points where a fast row comes within 2% of its limit (`python -m nephos.results_table --fast --summary`, same run). The limits are the specification's, except ENC, which the fast mode holds to 450 e-.

| figure | limit | worst | where |
|---|---|---|---|
| conversion gain | 17 to 23 mV/fC | 22.55 | fs_low_cold_1v9 |
| peaking time | 0.7 to 1.3 us | 0.711 | fs_low_cold_1v9 |
| nonlinearity, 8 charges | at most 1 % FS | 0.042 | ss_hot |
| ENC at 10 pF | at most 450 e- rms | 375.3 | ss_hot |
| undershoot | at most 1 % of peak | 0.00 | ss_low_cold_1v9 |
| largest stage swing | at most 500 mV | 451.1 | fs_low_cold_1v9 |
| output sink over its demand, worst stage | at least 20 % | 45.9 | ss_low_cold_1v9 |
| idle power | at most 1.4 mW | 1.385 | tt |
| baseline, mean and 3 sigma | -80 to 80 mV | 65.9 | tt |
| integrator phase margin | at least 45 deg | 63.9 | fs_low_cold_1v9 |
| model peak error | at most 3 % | 1.48 | ss_hot |
| model nonlinearity, 64 charges | at most 1 % FS | 0.080 | ss_hot |

The CSA open-loop gain (80 dB, a goal of this project beyond the specification) is not reached. Its best figures and three recorded attempts are in signoff/pending. Over the 100-point grid of the specification's ranges every binding row holds in both modes, with the margins in doc/crossings.rst.

![Output for 20 fC at the five corners](doc/pulse_corners.png)

The plot is drawn by `make plots` from the pulse runs of the same sign-off.

![The drawn core](doc/csa_core_layout.png)

The picture is drawn by `make layout-plot`. The input row with its two guard rings runs along the bottom beside the sink row, with the Rf serpentine and its centred Rpz legs at the left and the MIM array with its dummy ring at the right.

## Targets

| target | content |
|---|---|
| `make BENCH CORNER=ss_hot FAST=1` | one testbench at one corner, with `FAST=1` in the fast mode: pulse, linearity, noise, baseline, power, csa_loop, dummy_loop, integrator_loop, startup, switches, mode_change |
| `make signoff` | the whole sign-off of every configuration, then the open items |
| `make crossings` | the grid testbenches at all 100 points, into doc/crossings.rst |
| `make spread` | the peaking-time spread by term, into doc/crossings.rst |
| `make oppoint` | the folding sink's and cascode's VDS less VDSAT at the grid's extremes (`CORNER=ss_cold` for every device at one corner) |
| `make noise-breakdown CORNER=ss_hot` | equivalent noise charge by source, into build/noise |
| `make baseline-long` | the baseline under 200 mismatch samples at tt and ss_cold |
| `make layout`, `make extract`, `make layout-plot` | the drawn core's GDS, its extracted netlist and wiring report, and its picture |
| `make model`, `make model-bench CORNER=tt FAST=1`, `make model-sweep CORNER=tt FAST=1` | the Verilog-A model, its testbench at one corner in one mode, and its 64-charge sweep |
| `make datasheet-runs`, `make datasheet-plots`, `make plots` | the datasheet's testbenches and plots |
| `make test` | the tests of the project's own code |

Every testbench is a plain ngspice deck under benches/, and the project's own ngspice runs use the same start-up lines as `signoff`.

## Continuous integration

`bash .ci/run` in a fresh clone with an empty HOME took 1463 s (24 min 23 s) of wall time and 144.6 CPU-minutes of user time (`time bash .ci/run`) on this machine's 8 cores on 2026-12-25 (commit c4dc324). The channel's rows, in both modes at their corners, took 950 s and the three planted faults 471 s. The drawn core's configuration took about 15 s. A second clean-clone run at commit a607da6, after changes to documents, plots and comments only, took 1516 s (25 min 16 s) and 147.4 CPU-minutes and gave the same values. A third, at commit 145c874, took 1668 s (27 min 48 s) and 158.0 CPU-minutes, over the budget of 150. A fourth, at commit faf0ae0, after changes to documents and one label of the results table, took 1761 s (29 min 21 s) and 166.0 CPU-minutes, again over the budget and close to the 30 minutes of wall time, with the same values in every results table; its three planted faults took 662 s. A fifth, at commit 7b61d3c, after the move of the resistor legs' contacts, which leaves the extracted netlist as it was, took 2349 s (39 min 9 s) and 225.1 CPU-minutes on 2026-12-26, with the same values in every results table. Its channel rows took 1454 s and its faults 792 s, against 1042 s and 662 s at faf0ae0 for the same netlists and benches, so this machine ran slower that day; the run is over both the 30 minutes of wall time and the 150 CPU-minutes. The user time is over the 150 CPU-minutes that keep a 2-core machine inside CI's 120 minutes, and each new sign-off corner adds about 6 CPU-minutes. The grid (`make crossings`) is not part of CI. In both modes it took 64 minutes on 8 cores (373 CPU-minutes), and 13 more minutes to run again the fast-mode integrator_loop column that lost six points to the machine's memory (doc/crossings.rst).

## Design documents

- doc/datasheet.md: the user guide, with the design choices, ports, operating conditions and results by corner.
- doc/crossings.rst: the grid of the specification's ranges, its worst points and margins, the peaking-time spread and the sign-off corners.
- doc/design_changes.rst: where the design departs from the channel plan, and why.
- doc/design_review.rst: the review tables of the plan's faults and the test or run that covers each.
- doc/notes/: one short note for each design failure met, with its cause and fix.

## Known issues

The sign-off's DRC runs the kit's KLayout deck sky130A_mr.drc, which does not check the poly-contact rules licon.8 (poly around a poly contact, 0.05 um) and licon.15 (nitride cut around it, 0.1 um). `make test` runs the kit's full deck sky130A.lydrc with its front-end rules on over the drawn core (layout/front_end_rules.py) and fails on any marker of these two rules; its run of 2026-12-26 (`python -m layout.front_end_rules build/gds/csa_core.gds`) found none. That run marks four other rules on the core, which the sign-off's deck does not mark and which were not changed:

- csa_pz:drc:csa_core/licon.12 (4 markers): the deck marks each diffusion that a gate crosses and that is wider than 5.7 um both ways. One is the sink row, whose 14.4 um fingers have their drain contacts over the middle 2 um only, so that the ends of a drain lie about 6.3 um from the nearest contact (measured on the GDS), over the rule's 5.7 um. The other three regions were not examined.
- csa_pz:drc:csa_core/capm.11 (1 marker): a capm edge of the MIM array 0.08 um from a met2 edge, where the deck asks for 0.14 um (its message says 0.5 um). Not examined further.
- csa_pz:drc:csa_core/licon.7 (102 markers): one on each 0.19 x 2.0 um contact of the res_high_po legs. The rule is a tap's enclosure of its contact; the deck marks the two contacts of a res_high_po drawn by the kit's own Magic generator in the same way.
- csa_pz:drc:csa_core/m3.3ab (215 markers): all in the MIM array, each a pair of collinear edges at zero distance, where the deck splits one met3 shape into a part wider than 3 um and the rest.

## Open items

The list that CI prints is signoff/pending. It holds the CSA open-loop gain, and the eight-channel array with peak detection and its readout logic, which are not built yet, with each of their rows.
