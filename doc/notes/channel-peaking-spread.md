# Peaking-time spread over the grid

Over the 100-point grid the channel peaked from 1.3998 us at ss_low_cold_1v9 (ss transistors, resistors and MIM low, -20 C, 1.9 V) to 2.585 us at ff_high_hot_1v7, a ratio of 1.847 against the window's 1.857. The short end missed the 1.4 us limit. The passives and temperature alone take 1.763, so the terms that follow the transistors and the supply must leave at least 1% of the window at each end (1.414 to 2.574 us, a ratio of 1.820).

## Terms

`make spread` (`build/venv/bin/python -m nephos.spread`) runs the pulse testbench at both ends and at the points beside them, and the integrator loop testbench at both ends, all on the extracted core. It prints each term as the distance of an end from its neighbour in %, positive where the term widens the spread. The width offsets come from the kit's res_high_po model, in which the width moves by +0.011 um at ss and -0.011 um at ff.

| term | before | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| supply, 1.7 against 1.9 V, short and long end | +0.76, +0.69 % | +0.75, +0.70 % | +0.68, +0.64 % | +0.68, +0.64 % |
| transistor corner with the leg width, ss or ff against tt | +1.89, +2.02 % | +1.00, +1.12 % | +0.84, +0.99 % | +0.69, +0.86 % |
| integrator crossover delay, sum of 1/(2 pi f) | 105.6, 175.7 ns | 110.4, 186.6 ns | 110.6, 182.1 ns | 111.9, 180.1 ns |
| CSA 10 to 90 % rise | 16.8, 26.6 ns | 16.8, 26.6 ns | 16.8, 26.6 ns | 16.9, 26.6 ns |
| span | 1.3998 to 2.5850 us | 1.4159 to 2.5715 us | 1.4172 to 2.5685 us | 1.4188 to 2.5660 us |
| ratio | 1.8467 | 1.8162 | 1.8124 | 1.8086 |
| margin, short and long end | -0.01, 0.58 % | 1.14, 1.10 % | 1.23, 1.21 % | 1.34, 1.31 % |

| legs | width | width offset at ss, ff |
|---|---|---|
| Rf | 0.35 um | -3.26, +3.49 % of R |
| Rpz (drawn), Rz, and before attempt 1 Rin, Ri and the divider | 0.69 um | -1.57, +1.62 % of R |
| Rin, Ri and the divider's Rin and Ri parts, from attempt 1, and the bias resistor from attempt 3 | 2.85 um | -0.38, +0.39 % of R |
| bias resistor before attempt 3 | 1 um | -1.09, +1.11 % of R |

## The integrator opamps

The opamps delay the peak far more than their loop crossover suggests. With the Miller capacitor cut from 6.1 to 4.0 pF for one trial (`signoff sim benches/crossings.toml pulse` and `integrator_loop` at ss_low_cold_1v9 and ff_high_hot_1v7, with cells/integrator.spice edited and then restored), the crossovers rose by about 33%. The peaking time fell by 80 ns at ss_low_cold_1v9 and by 144 ns at ff_high_hot_1v7, about three times the change in the sum of 1/(2 pi f). The delay is therefore near a fifth of the peaking time at both ends. It is longer at the long end by only about 1.66 times, against 1.85 for the span, so it narrows the spread. The faster opamps widened the ratio from 1.8467 to 1.8498 and raised the gain by 3.5%. Faster integrators at the same power therefore do not help this row, and the Miller capacitor stays at 6.1 pF.

What does help is an opamp delay that moves less with the supply and the transistor corner. From 1.7 to 1.9 V at ss_low_cold the integrator's tail current rose by 3.4% and its input gm by 2.9%, against 1.5% for the bias input (an operating point of integrator 2 from a scratch deck). The tail's share came from the channel-length modulation of its L 2 um mirror, whose VDS follows `vref`.

## Attempts

1. Rin, Ri and the trim leg of the integrator are drawn 2.85 um wide (three and six legs of 130.43 um, trim 70.55 um). The reference divider's strings use the same legs behind their Rpz part, which stays at 0.69 um as drawn in the core, so the divider ratio tracks the chain over the resistor corners. The first integrator's input leg in the core's loop testbench is the same. With g and Ci as before the span was 1.4059 to 2.5534 us (ratio 1.8162), and the gain rose by 0.9% at tt. The trim leg and Ci (3.75 pF) were then set to hold the gain and recentre the range: 1.4159 to 2.5715 us and 19.82 mV/fC at tt.
2. The integrator's NMOS mirror (reference, tail and output sink) went from L 2 to L 4 um at twice the width, so that currents and VDSAT stay as they were. The supply term fell to 0.68 and 0.64%, the transistor term to 0.84 and 0.99%, and the ratio to 1.8124. Ci was set to 3.76 pF (tau 0.370 us), which gives 1.4172 to 2.5685 us and 19.82 mV/fC at tt. The planted fault on the output sink keeps a quarter of the new width.
3. The bias block's degeneration resistor went from w 1 to w 2.85 um (three legs of 38.96 um, the same 13.7 kOhm at tt). Its width offset moved every bias current with the transistor corner, so that the integrators were fastest at the short end and slowest at the long end. The transistor term fell to 0.69 and 0.86%, the ratio to 1.8086, and the range to 1.4188 to 2.5660 us with no change of Ci, with 19.82 mV/fC and 1.220 mW at tt. The bias current at ss is now a little lower, which costs 0.4 e- at ss_high_hot_1v7.

Note that g moves the channel gain four times, once per integrator, so 1% of channel gain needs about 9 um of trim leg at w 2.85.

## Checks

The figures are those of attempt 3, with attempt 2 in parentheses where it was run.

| check | command | result |
|---|---|---|
| grid extremes (every ss_low and ff_high point, sf and fs at both ends, ff_low_cold_1v9, ss_high_hot_1v7, ff_rlow_chigh_hot_1v7, tt_low_cold_1v9, tt_high_hot_1v7) | `build/venv/bin/python -m nephos.crossings --points ... -j 2` | peaking 1.4188 us (ss_low_cold_1v9) to 2.5660 us (ff_high_hot_1v7), gain 17.44 to 22.44 mV/fC, swing at most 448.7 mV, integrator margin at least 73.7 deg, dummy margin at least 45.9 deg (ss_low_hot_1v7, 45.88 before), bias at least 3.72 uA |
| noise, ss_high_hot_1v7 | same run | 389.44 e- (389.04, and 388.74 before) |
| noise, ff_rlow_chigh_hot_1v7 | same run | 404.75 e- (404.49, and 405.85 before), over the limit before and after |
| noise, fs_high_hot_1v7 | same run | 407.57 e- (407.63, and 408.12 before), over the limit before and after |
| linearity, tt | `signoff sim signoff/nephos.toml linearity --corner tt` | 0.054 % FS (0.054) |
| linearity, ff_low_cold_1v9 | `signoff sim benches/crossings.toml linearity --corner ff_low_cold_1v9` | 0.017 % FS (0.015) |
| baseline with mismatch, tt | `signoff sim signoff/nephos.toml baseline --corner tt -j 2` | 51.9 mV (51.9, and 53.6 before) |
| power, tt | `signoff sim signoff/nephos.toml power --corner tt` | 1.220 mW (1.220, and 1.219 before) |
| core loop | `signoff sim signoff/csa_pz.toml core_loop --corner tt,ss_hot -j 2` | 68.9 and 65.5 deg (attempt 1) |
| model, tt | `signoff sim signoff/nephos.toml model --corner tt` | peak error 0.13 % (0.13), 64-charge nonlinearity 0.024 % FS (0.024) |
| the sign-off's seven corners | `signoff sim signoff/nephos.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_rclow_cold,ff_rchigh_hot_1v7 -j 2` for pulse, noise, integrator_loop, csa_loop, dummy_loop and startup | peaking 1.4284 (ss_rclow_cold) to 2.5660 us, gain 17.60 to 22.44 mV/fC, noise at most 389.44 e- (ss_hot), integrator margin at least 75.1 deg, CSA 63.7 deg, dummy 50.8 deg, bias at least 3.81 uA, settling at most 273 us; the CSA open-loop gain row stays open at 74.4 dB (ss_rclow_cold) |
| planted fault on the output sink, tt | the fault's patch applied, then the same model run | attempt 2 only: 64-charge nonlinearity 15.9 % FS, row missed |
| planted start-up fault, tt and ss_cold | the fault's patch applied, then `signoff sim signoff/nephos.toml startup --corner tt,ss_cold -j 2` | bias 1.5e-6 and 2.2e-8 uA, row missed |

The two noise points over 400 e- are the folding-sink bias fault at fast hot 1.7 V, which the replica cascode bias is to remove. The wider legs keep every resistor value, so the shaper's thermal noise is unchanged, and the 0.3 e- at ss_high_hot_1v7 comes from the slightly longer tau.

The short end, ss_low_cold_1v9, is not one of the sign-off's corners (its project corner ss_rclow_cold is at 1.7 V and peaks at 1.4284 us), so CI does not see the 1.34% margin there.
