# nephos-shaper datasheet

nephos-shaper is one readout channel for a silicon strip detector on SKY130. A charge-sensitive amplifier (CSA) integrates the charge that the strip collects, a pole-zero network differentiates its output, and four real-pole integrators shape the result into a pseudo-Gaussian CR-RC^4 pulse. A charge of 20 fC on a 10 pF strip gives a pulse of about 400 mV that peaks about 2 us after the charge arrives. The channel runs from one 1.8 V supply and takes a half-supply reference `vref` from outside, at which its output idles.

## Operation

Electrons collected on `in` (an n-in-p strip) pull the CSA input down, and the CSA output `x` steps up by the charge over the feedback capacitance. A PMOS source follower buffers `x` to `csa`, about 0.45 V higher. The feedback resistor Rf returns `x` to its idle level with a time constant of about 1.5 us. The pole-zero network (Rpz in parallel with Cpz) turns that decay into a current step into the first integrator's input resistor Rin, so that the tail of the CSA pulse is cancelled and no undershoot follows. Each integrator is an inverting amplifier with gain g = Ri/Rin and a real pole at tau = Ri*Ci. After four inversions the output pulse is positive.

The `fast` pin selects the second shaping time. Driven high, it adds parallel legs to Rin and Ri and a capacitor to Ci in each integrator, so tau falls from 0.370 to 0.179 us, and the pulse peaks about 0.97 us after the charge at the same gain. The CSA and the pole-zero network are the same in both modes. Section Fast mode gives its results.

The chain is DC-coupled from the CSA to the output. A dummy CSA, a tenth of the real one with its own follower, sets the first integrator's reference `ref1` through a divider, so that the output idles at `vref` and only the mismatch between the two amplifiers reaches it. A beta multiplier with a start-up circuit biases every block.

```
strip --> in --> CSA --> follower --> csa --[Rpz || Cpz]--> pz --> int1 --> int2 --> int3 --> int4 --> out
           \_ Rf, Cf _/                                             ^         ^        ^        ^
                                                                 ref1      vref     vref     vref
          dummy CSA --> follower --> vdum --> divider to vref --> ref1
```

## Design choices

**Input transistor.** The input is one PMOS (pfet_01v8, 800/0.5 um in ten units of 80/0.5 um) at 300 uA, with its source on `vdd`. At gm/ID of about 16 it gives about 5 mS, which sets the white series noise on 10 pF, and its 400 um^2 of gate area keeps its 1/f noise low. A PMOS was chosen for its lower 1/f noise, and its drain folds into an NMOS cascode so that `x` can idle at the gate voltage. The folding sinks carry 320 uA with a gm of about a third of the input's, and their gates are filtered, because their noise adds to the input's.

**Feedback resistor.** Rf is 8 MOhm, made of 40 legs of res_high_po (0.35 by 200 um) in series. The legs carry about 0.28 pF of poly-to-substrate capacitance, so Rf acts as a distributed RC line. The line makes the CSA step larger than Q/Cf and shapes its decay, and it is simulated as its 40 legs everywhere. Rf dominates the noise at the hot corners (about 300 e- of the total), and it cannot be made much larger, because the line would then break the pole-zero cancellation. It sits on field oxide inside a substrate ring. An n-well under it would move the line's capacitance into the feedback and lower the gain by a third.

**Cf and the pole-zero network.** Cf is 250 fF, one unit of the MIM array. Cpz is 46 of the same units (11.5 pF), and Rpz (127.9 kOhm, eight and a half legs of 15 kOhm) is chosen so that Rpz*Cpz equals the simulated decay of the CSA (1.47 us), not Rf*Cf, because the line stretches the decay. Cpz*(Rpz||Rin) is 0.38 us, close to the integrators' tau.

**Integrator gain and time constant.** g = 2.182 and tau = 0.370 us (Ri 98.2 kOhm, Ci 3.76 pF). The gain is split evenly over the four integrators, so that no stage swings more than 500 mV for 20 fC and no integrator needs a large gain, which limits the headroom needed and the offsets of the direct-coupled chain. g is trimmed by one short leg of Ri (about 9 um of leg per 1% of channel gain), and every other leg of Rin and Ri is the same 15 kOhm leg, so the gain follows no resistor corner. Rin and Ri are drawn 2.85 um wide, because the kit moves the width of res_high_po by about 0.011 um with the transistor corner, which shifts a 0.69 um leg by 1.6% and this one by 0.4%. The integrator's NMOS mirror is L 4 um and the bias resistor w 2.85 um, so that the opamps' delay moves less with the supply and the corner. tau was set on the simulated channel with the core as extracted, so that the peaking time lies inside 1.4 to 2.6 us with at least 1% to spare over the whole grid of the specification's ranges (doc/crossings.rst).

**Folding-sink bias.** The folding sinks and their cascodes share the headroom below `x`, which is only about 0.6 V at ss, -20 C and 1.7 V. The cascode gate `vcn` comes from a replica of the sink: a quarter sink unit fed 0.90 of its saturation current sits in triode at a fixed share of its VDSAT, and a diode in the cascodes' size bin on top of it adds a little more than a cascode's VGS. The sinks thus keep their VDSAT plus 60 to 75 mV at the extreme points of the grid, and the rest of `x` goes to the cascodes, which keep at least 60 mV (schematic, `make oppoint`, runs of 2026-12-25). `vcn` is filtered by 2 MOhm and 10 pF, so that the replica's noise stays off the cascode gates.

**Reference `ref1`.** The CSA output idles about 0.3 V above `vref`, and the DC path through Rpz and Rin carries that difference into the chain. The divider from the dummy's output `vdum` to `vref` is built from four strings of Rpz + Rin and four strings of Ri, so its ratio is the chain's by construction at every resistor corner, and the first integrator idles at `vref`. Its Thevenin resistance is 15.6 kOhm.

**Bias and start-up.** A beta multiplier with a res_high_po degeneration resistor gives five 5 uA outputs, one for the CSA and one for each integrator. Its start-up branch pulls the mirror down while the core is off and turns itself off to tens of nA once the core runs. The CSA's mirror gates and sink gates are RC-filtered (4 MOhm with 5 pF, and 2 MOhm with 20 pF), which sets the settling time after power-up.

**Matching in the drawn core.** The CSA core is drawn and simulated as extracted. The ten input units and the dummy's unit share one row with the dummy at the centre, and the folding sinks repeat that pattern, so that the dummy tracks the CSA's idle level. The Rf legs form a serpentine with a dummy leg at each end, and the Rpz legs sit at its centroid so that Rpz*Cpz tracks the CSA decay. Cf sits at the centre of the MIM array among the 46 Cpz units, inside a ring of dummy units, so that Cpz/Cf tracks.

## Ports

| port | direction | description |
|---|---|---|
| in | input | strip, DC-coupled; collected electrons give a positive output pulse |
| out | output | shaped pulse, idles at `vref`, drives 2 pF |
| vref | input | half-supply reference. Drive it from a source of at most 1 kOhm (the testbenches' value) for the baseline figures to hold, because a larger source impedance moves the baseline away from the reference. The source must also sink the current that the reference divider returns into the pin: about 5 uA at tt in the slow mode, more in the fast mode and at the low-resistor corners |
| fast | input | static CMOS level; low for the 2 us peaking time, high for about 1 us. About 25 fF of load; the testbenches drive it through 1 kOhm |
| vdd | supply | 1.7 to 1.9 V; the input transistor's source, so keep it quiet |
| vss | supply | ground and substrate |

## Operating conditions

| condition | range |
|---|---|
| supply `vdd` | 1.7 to 1.9 V; the settling figures after power-up are for a 1 ms supply ramp from zero |
| reference `vref` | half the supply, from a source of at most 1 kOhm for the baseline figures to hold (the `vref` row of Ports gives why and the current it must sink) |
| temperature | -20 to 85 C |
| detector capacitance | 10 pF nominal; at least 2 pF for 45 degrees of CSA phase margin at every corner; 5 to 20 pF characterised for noise |
| input charge | 0.4 to 20 fC within 1% nonlinearity at every corner |
| output load | 2 pF |
| process | SKY130 (sky130A), tt, ss, ff, sf and fs transistors, with resistors and MIM each low, typical or high |

The smallest detector that keeps 45 degrees of CSA phase margin was measured at every point of the grid by the CSA loop testbench, which sweeps the detector from 1 to 8 pF. It is largest at sf transistors with low resistors and high MIM, -20 C and 1.9 V, where it is 1.46 pF in the slow mode and 1.40 pF in the fast mode (extracted core, `make crossings` on the circuits of commit dc769d1, doc/crossings.rst). The 2 pF limit above leaves margin over that, and the sign-off checks the loop with 2 pF at each of its corners.

## Results by corner

The table gives every judged figure at the five corners of the specification (tt at 1.8 V and 27 C, ss_cold and ss_hot at 1.7 V with high resistors and MIM, ff_cold and ff_hot at 1.9 V with low ones, at -20 and 85 C), and the worst over the ten further corners of the sign-off with the corner where it falls. Those ten are points of the grid where a row of either mode comes, or came in an earlier grid run, within 2% of its limit (doc/crossings.rst, where every grid point is given). The table holds the slow mode, with `fast` low, and section Fast mode the fast mode. "extracted" means the transistor channel with the drawn core csa_core simulated from its extracted layout (capacitance only) and the other blocks from their schematics with estimated wire loads. "model" means the Verilog-A model with its parameters fitted at that corner. The baseline is the mean plus 3 sigma of 30 mismatch samples and is run at the five corners of the specification only, and power is judged at tt. The figures come from `bash .ci/run` in a clean clone of commit c4dc324 on 2026-12-25 (`signoff run signoff/nephos.toml`), and the table is printed from that run's values.csv by `python -m nephos.results_table`.

| figure | unit | source | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst of the other corners |
|---|---|---|---|---|---|---|---|---|
| output peak, 20 fC | mV | extracted | 395.7 | 350.7 | 352.8 | 446.5 | 445.8 | 446.1 (fs_low_cold_1v9) |
| conversion gain | mV/fC | extracted | 19.78 | 17.53 | 17.64 | 22.32 | 22.29 | 22.31 (fs_low_cold_1v9) |
| peaking time | us | extracted | 1.938 | 2.432 | 2.529 | 1.443 | 1.508 | 2.564 (ff_high_hot_1v7) |
| nonlinearity, 8 charges | % FS | extracted | 0.027 | 0.026 | 0.031 | 0.021 | 0.033 | 0.042 (ss_rlow_chigh_cold_1v9) |
| ENC at 10 pF | e- rms | extracted | 341.8 | 333.2 | 389.8 | 300.4 | 351.6 | 387.5 (sf_high_hot_1v7) |
| undershoot | % of peak | extracted | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (ss_low_cold_1v9) |
| largest stage swing | mV | extracted | 395.7 | 350.7 | 352.8 | 446.5 | 445.8 | 446.1 (fs_low_cold_1v9) |
| idle power | mW | extracted | 1.239 |  |  |  |  |  |
| baseline, mean and 3 sigma | mV | extracted | 63.1 | 70.5 | 63.3 | 62.7 | 55.1 |  |
| CSA phase margin | deg | extracted | 71.7 | 70.0 | 72.7 | 70.9 | 74.3 | 69.2 (sf_rlow_chigh_cold_1v9) |
| CSA phase margin, 2 pF detector | deg | extracted | 50.5 | 48.3 | 51.6 | 49.7 | 54.0 | 47.9 (sf_rlow_chigh_cold_1v9) |
| CSA open-loop gain | dB | extracted | 81.2 | 79.0 | 78.6 | 82.4 | 81.3 | 76.7 (ss_low_cold_1v7) |
| dummy phase margin | deg | extracted | 55.7 | 53.4 | 60.3 | 50.7 | 58.3 | 49.0 (ss_low_cold_1v7) |
| integrator phase margin | deg | extracted | 78.3 | 85.5 | 83.5 | 72.6 | 71.8 | 70.5 (fs_low_cold_1v9) |
| bias after power-up | uA | extracted | 5.15 | 3.81 | 4.94 | 5.62 | 7.36 | 4.83 (ff_high_hot_1v7) |
| settling after power-up, 1 ms supply ramp | us | extracted | 146 | 247 | 238 | 56 | 72 | 263 (sf_high_hot_1v7) |
| model peak error | % | model | 1.11 | 1.32 | 1.87 | 0.57 | 0.83 | 1.77 (ff_high_hot_1v7) |
| model nonlinearity, 64 charges | % FS | model | 0.024 | 0.029 | 0.066 | 0.019 | 0.046 | 0.069 (sf_high_hot_1v7) |
| output sink over its demand, worst stage | % | extracted | 95.7 | 75.4 | 147.5 | 57.5 | 124.8 | 56.3 (ss_low_cold_1v7) |

The limits are those of the specification: gain 17 to 23 mV/fC (peak 340 to 460 mV), peaking time 1.4 to 2.6 us, nonlinearity at most 1% of full scale, ENC at most 400 e-, undershoot below 1%, baseline within 80 mV, power at most 1.4 mW, and a model peak within 3% of the transistors'. The CSA open-loop gain goal of 80 dB goes beyond the specification and is not met at five of the fifteen corners. It sets the charge deficit, which the gain figures already include, and at 76.7 dB the deficit Ctot/(A0 Cf) is about 0.7% of the signal. The CSA loop also keeps 45 degrees with a 2 pF detector at every corner of the sign-off and at every point of the grid (doc/crossings.rst).

![Output for 20 fC at the five corners](pulse_corners.png)

## Noise

The noise is the output noise from .noise through the whole channel, divided by the gain of a 20 fC pulse at the same detector capacitance. Series noise grows with the detector capacitance, so the ENC rises by about 7.5 e- for each pF.

| detector | tt | ss_hot | tt, fast mode | ss_hot, fast mode |
|---|---|---|---|---|
| 5 pF | 313.8 e- | 363.3 e- | 287.3 e- | 330.2 e- |
| 10 pF | 342.5 e- | 390.6 e- | 335.4 e- | 375.7 e- |
| 15 pF | 382.0 e- | 428.9 e- | 397.0 e- | 435.4 e- |
| 20 pF | 429.1 e- | 475.2 e- | 466.4 e- | 504.1 e- |
| slope of the best line | 7.71 e-/pF | 7.48 e-/pF | 11.98 e-/pF | 11.63 e-/pF |

The points bend upwards, so the line's intercept (271 and 321 e- in the slow mode) is not the noise at 0 pF. At ss_hot the 400 e- limit is reached near 11 pF, so for strips above 10 pF you should budget about 7.5 e- per pF on top of the 10 pF figure. The fast mode has less parallel noise and more series noise, so it is quieter on small strips and rises by about 12 e- per pF. It stays within its 450 e- up to about 16 pF at ss_hot. The values at 10 pF lie about 1 e- above those of the sign-off's noise testbench (results table), because that testbench takes its gain from a 2 fC pulse. These figures come from the transistor channel with the core as extracted (`make datasheet-runs`, the enc_cdet testbench of benches/datasheet.toml, runs of 2026-12-25 on the design of commit c4dc324).

![ENC against detector capacitance](enc_cdet.png)

At ss_hot, the grid's worst noise point, the feedback resistor dominates. Its 8 MOhm gives 307 e-, the input transistor 131 e-, the folding sinks 98 e-, the first integrator's Ri and transistors 63 and 61 e-, and the second integrator's transistors and Rin 49 and 48 e-. The rest comes from the divider strings, the sink-gate filter and many smaller sources, and all add in quadrature to 390.0 e- (extracted core, `make noise-breakdown CORNER=ss_hot`, run of 2026-12-25 on the design of commit 88ed5ce). Only a larger Rf lowers the largest term, and Rf cannot grow much past 8 MOhm without breaking the pole-zero cancellation. A smaller Cf would shrink every term after the CSA, but it needs a new unit for Cf and Cpz in the drawn core.

![Noise by source at ss_hot](noise_sources.png)

## Dynamic range

The output stays linear well past full scale. With charges from 0.4 fC upward (transistor channel with the core as extracted, the range testbench of benches/datasheet.toml, `make datasheet-runs`, runs of 2026-12-25 on the design of commit 88ed5ce), the nonlinearity stays within 1% of the fitted full scale up to 33 fC at tt (0.25%, 654 mV at the output) and up to 40 fC at ss_hot (0.07%, 705 mV), where the lower gain leaves more room. One step further (34 fC at tt, 45 fC at ss_hot) the output reaches its upper limit and the nonlinearity jumps to 1.9% at tt and 4.8% at ss_hot. At 33 fC at tt the stages swing 119 mV (`csa`), 112 mV (`o1`), 186 mV (`o2`) and 343 mV (`o3`).

The model runs 64 charges from 0.4 to 20 fC in one transient at each corner of the sign-off. Its nonlinearity stays below 0.1% of full scale at every corner, in line with the transistors' at the eight amplitudes of the linearity testbench. The table below holds the slow mode, from the model testbench in the same run as the results table, and is printed by `python -m nephos.results_table --model` (section Fast mode has the fast mode's). `make model-sweep CORNER=tt FAST=1` runs the sweep at any corner in either mode and writes its table into build/model, and `make datasheet-plots` draws the plot below from the tt run of `make model-sweep CORNER=tt`.

| corner | transistors' peak (mV) | model's peak (mV) | difference (%) | transistors' peaking (us) | model's peaking (us) | model, 64 charges (% FS) |
|---|---|---|---|---|---|---|
| tt | 395.7 | 391.3 | -1.11 | 1.938 | 1.944 | 0.024 |
| ss_cold | 350.7 | 346.1 | -1.32 | 2.432 | 2.443 | 0.029 |
| ss_hot | 352.8 | 346.2 | -1.87 | 2.529 | 2.548 | 0.066 |
| ff_cold | 446.5 | 443.9 | -0.57 | 1.443 | 1.450 | 0.019 |
| ff_hot | 445.8 | 442.1 | -0.83 | 1.508 | 1.523 | 0.046 |
| ss_low_cold_1v7 | 438.6 | 436.8 | -0.42 | 1.430 | 1.432 | 0.063 |
| ss_low_cold_1v9 | 443.1 | 440.4 | -0.61 | 1.422 | 1.424 | 0.059 |
| fs_low_cold_1v9 | 446.1 | 443.2 | -0.65 | 1.425 | 1.435 | 0.017 |
| ff_high_hot_1v7 | 353.8 | 347.5 | -1.77 | 2.564 | 2.616 | 0.023 |
| ff_high_hot_1v9 | 355.9 | 350.4 | -1.52 | 2.555 | 2.571 | 0.029 |
| sf_high_hot_1v7 | 352.8 | 346.8 | -1.69 | 2.557 | 2.578 | 0.069 |
| tt_low_cold_1v9 | 445.1 | 442.6 | -0.55 | 1.432 | 1.432 | 0.031 |
| tt_rlow_chigh_cold_1v9 | 355.5 | 353.3 | -0.61 | 1.813 | 1.819 | 0.024 |
| ss_rlow_chigh_cold_1v9 | 354.2 | 351.9 | -0.65 | 1.801 | 1.807 | 0.046 |
| sf_rlow_chigh_cold_1v9 | 354.0 | 352.0 | -0.57 | 1.824 | 1.830 | 0.052 |

![Model linearity at tt, 64 charges](model_linearity.png)

## Overload recovery

After a charge of 200 fC (ten times full scale) the output swings to +890 mV at tt (+840 mV at ss_hot), and it is back within 4 mV (1% of full scale) of its baseline 9.4 us after the charge at tt and 10.0 us at ss_hot. A 20 fC pulse that follows the overload keeps its own height to within 0.04% at tt and 0.05% at ss_hot, even 5 us later. At that time it still sits on the tail of the large pulse, so a readout that samples against a fixed baseline reads 7.5% high at tt and 20% high at ss_hot. From 10 us on the tail is gone (transistor channel with the core as extracted, recovery testbench of benches/datasheet.toml, `make datasheet-runs`, runs of 2026-12-25 on the design of commit 88ed5ce).

## Leakage current

The chain is DC-coupled from the CSA through Rf, the follower and Rpz, so strip leakage current shifts the output baseline. A current flowing into `in` lowers the baseline by 44.7 mV per nA at tt and 51.3 mV per nA at ss_hot, and a current out of `in` raises it by the same amount, linear to within 0.05 mV up to 5 nA. The 20 fC peak moves by at most 0.1% over that range (transistor channel with the core as extracted, leakage testbench of benches/datasheet.toml, `make datasheet-runs`, runs of 2026-12-25 on the design of commit 88ed5ce). A shift towards the output's upper limit costs headroom. As an estimate from the dynamic range above, a 20 fC pulse on top of a raised baseline still fits below the limit up to about 5 nA at tt, but the linear range above 20 fC shrinks with every nA. If your strips leak more than a few nA, couple them through a capacitor or compensate the leakage at the input.

## Supply and power

The input transistor's source is the `vdd` pin, so a supply step looks like charge. A 1 mV step on `vdd` reads as 10.45 fC at the input at tt, and 10.40 to 10.49 fC over the fifteen corners of the sign-off (startup testbench, transistor channel with the core as extracted, in the clean-clone run named in the results section). Each uV of supply noise in the shaper's band therefore adds about 65 e-, so `vdd` must be filtered to a few uV rms in that band. With the startup testbench's 1 ms supply ramp from zero, the bias comes up and the output settles within 10 mV of its baseline 146 us after the end of the ramp at tt, and within 263 us at every corner (results table). A faster ramp settles later. With a 1 us ramp the output takes longer than 500 us to settle at tt and at several corners. The channel draws 1.239 mW (688 uA) from 1.8 V at tt (power testbench, same run).

## Fast mode

With `fast` high the channel peaks about 0.97 us after the charge at tt, at the same gain. Each integrator then runs with Rin 14.8 kOhm, Ri 34.5 kOhm (g = 2.33) and Ci 5.2 pF (tau = 0.179 us), half of its Miller capacitor, and a second output sink, because the lower resistances draw up to twice the current on stage 3's negative swing. The CSA, the pole-zero network and the drawn core are the same in both modes, and the reference divider switches twins of its strings with the same pin, so the output idles at `vref` in both modes. The design is described in doc/design_changes.rst, section Shaping-time select.

![20 fC in both modes at tt](pulse_modes.png)

The pulses come from the pulse runs at tt of the sign-off named below, drawn by `make plots`.

The table gives the fast mode's figures at the specification's five corners, and the worst over its three further corners, the grid points where a fast row comes within 2% of its limit (doc/crossings.rst). The fast rows are project rows with the specification's limits, except ENC (at most 450 e-), judged through the same testbenches with `fast` high. The baseline and power are judged at tt. The figures come from `bash .ci/run` in a clean clone of commit c4dc324 on 2026-12-25, printed by `python -m nephos.results_table --fast`.

| figure | unit | source | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst of the other corners |
|---|---|---|---|---|---|---|---|---|
| conversion gain | mV/fC | extracted | 19.88 | 17.60 | 17.75 | 22.45 | 22.49 | 22.55 (fs_low_cold_1v9) |
| peaking time | us | extracted | 0.963 | 1.219 | 1.258 | 0.717 | 0.746 | 0.711 (fs_low_cold_1v9) |
| nonlinearity, 8 charges | % FS | extracted | 0.021 | 0.036 | 0.042 | 0.032 | 0.037 | 0.029 (tt_low_cold_1v9) |
| ENC at 10 pF | e- rms | extracted | 334.9 | 320.7 | 375.3 | 300.6 | 351.1 | 303.4 (ss_low_cold_1v9) |
| undershoot | % of peak | extracted | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (ss_low_cold_1v9) |
| largest stage swing | mV | extracted | 397.5 | 351.9 | 355.0 | 449.0 | 449.8 | 451.1 (fs_low_cold_1v9) |
| output sink over its demand, worst stage | % | extracted | 81.4 | 64.7 | 128.8 | 46.5 | 105.2 | 45.9 (ss_low_cold_1v9) |
| idle power | mW | extracted | 1.385 |  |  |  |  |  |
| baseline, mean and 3 sigma | mV | extracted | 65.9 |  |  |  |  |  |
| integrator phase margin | deg | extracted | 71.0 | 78.1 | 74.7 | 65.9 | 64.8 | 63.9 (fs_low_cold_1v9) |
| model peak error | % | model | 0.86 | 0.88 | 1.48 | 0.49 | 0.54 | 0.62 (ss_low_cold_1v9) |
| model nonlinearity, 64 charges | % FS | model | 0.037 | 0.036 | 0.080 | 0.026 | 0.050 | 0.071 (ss_low_cold_1v9) |

The peaking time spans 0.711 to 1.266 us over the grid (doc/crossings.rst), inside 0.7 to 1.3 us with 1.5% to spare at the short end. The linearity testbench at sf_rlow_chigh_hot_1v7, the grid point where the slow mode's gain has the least margin, gave 0.031% FS and 17.41 mV/fC in the slow mode and 0.052% FS and 17.42 mV/fC in the fast mode (`signoff sim benches/crossings.toml linearity --corner sf_rlow_chigh_hot_1v7 --at fast=0,1`, on the design of commit c4dc324).

The fast mode draws 1.385 mW at tt, 0.147 mW more than the slow mode, because each integrator's output stage carries the second sink's current. The ENC at 10 pF is a little lower than in the slow mode (334.9 against 341.8 e- at tt), because the shorter shaping passes less of the feedback resistor's parallel noise. Its dependence on the detector capacitance is in the plot of section Noise.

Each capacitor switch carries its capacitor with an on-resistance below a hundredth of its mode's tau. At ss_low_cold_1v7, with the kit's largest MIM density, the fast Ci's switch reaches 67% of that bound (747 Ohm on 1.61 pF) and the Miller half's switch 61% (666 Ohm on 3.39 pF).

The model agrees with the transistors within 1.5% on the 20 fC peak in the fast mode. Its integrators are fitted only up to 3 MHz there, because they do not follow the fast cell above (note `model-fast-fit-band`).

| corner | transistors' peak (mV) | model's peak (mV) | difference (%) | transistors' peaking (us) | model's peaking (us) | model, 64 charges (% FS) |
|---|---|---|---|---|---|---|
| tt | 397.5 | 394.1 | -0.86 | 0.963 | 0.971 | 0.037 |
| ss_cold | 351.9 | 348.8 | -0.88 | 1.219 | 1.217 | 0.036 |
| ss_hot | 355.0 | 349.7 | -1.48 | 1.258 | 1.279 | 0.080 |
| ff_cold | 449.0 | 446.8 | -0.49 | 0.717 | 0.719 | 0.026 |
| ff_hot | 449.8 | 447.3 | -0.54 | 0.746 | 0.753 | 0.050 |
| ss_low_cold_1v9 | 449.1 | 446.3 | -0.62 | 0.711 | 0.710 | 0.071 |
| fs_low_cold_1v9 | 451.1 | 448.8 | -0.51 | 0.711 | 0.714 | 0.024 |
| tt_low_cold_1v9 | 449.3 | 446.7 | -0.59 | 0.713 | 0.716 | 0.039 |

### Changing the mode

Change `fast` only while the channel idles. The mode-change testbench drives the pin through 1 kOhm with 10 ns edges and holds each state for 60 us. At tt the output swings by up to 387 mV when the pin rises and 480 mV when it falls, because each integrator's summing node takes a step as its legs switch. It is back within 4 mV of its new baseline 2.5 us after the pin rises and 5.5 us after it falls, and within 0.4 mV after 2.8 and 6.6 us. Over the grid the settling takes at most 7.5 us to 4 mV and 9.0 us to 0.4 mV (sf_high_hot_1v9, doc/crossings.rst). The baseline of the fast mode lies 9.5 mV above the slow mode's at tt (6.7 to 14.1 mV over the grid), mostly from the last integrator, whose systematic offset changes when its second sink joins. A readout that subtracts a pedestal must therefore take it again after a mode change, once the output has settled.

![The idle output while the pin toggles](mode_change.png)

The plot shows 30 mV either side of the slow mode's baseline, so the switching steps run off its scale. It is drawn by `make plots` from the mode_change run of the same sign-off.

## Verilog-A model

The model in model/ is for system simulation. It runs the 20 fC pulse through the whole channel in about 0.1 s, where the transistor channel takes 8 s, and the 1.3 ms of the 64-charge sweep in about 10 s (tt, one thread). model/csa_pz.va holds the CSA as a transconductance with its poles, Cf, Rf as an eight-section RC line, the follower as a gain with a fitted output resistance and its curvature, the pole-zero network and the stray capacitance at `pz`. model/integrator.va holds one integrator with its input resistor, Ri and Ci, a two-stage amplifier with a Miller capacitor and zero resistor, and hard output limits with a short knee and a fitted in-range curvature. model/channel_model.spice joins one CSA and four integrators with the same ports as the transistor channel. `make model` compiles both modules with OpenVAF into build/model.

The model's parameters are fitted from block simulations at the corner in use, except for a few that are set. The set ones are the detector capacitance of the CSA block run (10 pF, as in the channel testbenches), the 15 fF wire estimate on each integrator output, the 0.02 V knee of the CSA's follower limit, the integrator's sourcing limit of four times the largest current of its DC sweep, a 2 mV floor on the knee fitted to each integrator, the Miller capacitor held at its drawn ratio to Ci in each mode (the slow mode's 6.1 pF against 3.76 pF, the fast mode's 3.05 pF against 5.2 pF), the fitted band of the integrator's AC run (up to 5 MHz in the slow mode and 3 MHz in the fast mode, note `model-fast-fit-band`), and the eight sections of the Rf line. The model testbench (`make model-bench CORNER=...`) runs the CSA and pole-zero block alone with its real bias and load (a charge step, a loop run and a leakage sweep) and one integrator alone (an AC run and a DC sweep), fits the modules, compares the model with the transistor channel on the 20 fC pulse, and runs the 64-charge sweep through the model. It runs in the mode that the run gives (`at = {fast = 1}` on a row, or `FAST=1` with make), and fits each mode from block runs in that mode. The transistors' own linearity comes from the linearity testbench, which the sign-off runs at the corners of its rows in both modes, so the model testbench does not run it again. Its fitted .model cards are in model_cards.spice of its run folder. In the slow mode the model's 20 fC peak lies 0.4 to 1.9% below the transistors' over the corners of the sign-off, and its peaking time within 0.06 us (table in section Dynamic range). It agreed within 0.11% before the Miller half's switch was enlarged, and the integrator's fit has followed the slow cell less closely since (note `model-slow-miller-switch`).

The model is exact only where it was fitted. Its CSA's DC open-loop gain is a fitted equivalent, not the transistors', and its integrators hold the drawn Miller capacitor but have no current limit in their first stage. Above full scale the model is optimistic. Its stages clip at the levels of their DC sweeps, while in the channel the last integrator's output stops near 1.56 V, so the transistors leave 1% nonlinearity at 34 fC at tt (section Dynamic range) and the model reads linear further. Its CSA does not clip at `x`, and the review of the model estimates that it recovers from a large overload faster than the transistors do. No committed testbench runs the model beyond 20 fC or through an overload. For charges beyond about 1.5 times full scale, for overload recovery and for a circuit with a weakened output stage, simulate the transistors.

## Layout

The CSA core is 395 by 279 um and passes the sign-off's DRC (KLayout and Magic) and LVS (signoff/csa_pz.toml), and the poly-contact rules licon.8 and licon.15 of the kit's full KLayout deck, which `make test` runs. That deck marks four other rules on the core (licon.12 at the sink row among them), listed in the README's known issues. The transistor rows run along the bottom, with the Rf serpentine and its centred Rpz legs at the left and the MIM array with its dummy ring at the right. The input row sits in an n-well of its own, with an n+ ring on `vdd` inside it and a p+ ring on `vss` around it, and the loads and current sources share a second n-well. The extracted wiring adds 106 fF at `in`, 81 fF at `x`, 68 fF at the folding node and 6.5 fF at the dummy's folding node (`make extract`, run of 2026-12-25).

![The drawn core](csa_core_layout.png)
