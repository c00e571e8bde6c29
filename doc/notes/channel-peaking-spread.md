# Peaking-time spread over the grid

Over the 100-point grid the channel peaked from 1.3998 us at ss_low_cold_1v9 (ss transistors, resistors and MIM low, -20 C, 1.9 V) to 2.585 us at ff_high_hot_1v7, a ratio of 1.847 against the window's 1.857. The short end missed the 1.4 us limit. The passives and temperature alone take 1.763, so the terms that follow the transistors and the supply must leave at least 1% of the window at each end (1.414 to 2.574 us, a ratio of 1.820).

## Terms

`build/venv/bin/python -m nephos.spread` runs the pulse testbench at both ends and at the points beside them, and the integrator loop testbench at both ends, all on the extracted core. It prints each term as the distance of an end from its neighbour in %, positive where the term widens the spread. The width offsets come from the kit's res_high_po model (the width moves by +0.011 um at ss and -0.011 um at ff).

| term | before, short end | before, long end | after, short end | after, long end |
|---|---|---|---|---|
| supply, 1.7 against 1.9 V | +0.76 % | +0.69 % | +0.75 % | +0.70 % |
| transistor corner with the leg width, ss or ff against tt | +1.89 % | +2.02 % | +1.00 % | +1.12 % |
| width offset, w 0.35 (Rf) | -3.26 % of R | +3.49 % of R | unchanged | unchanged |
| width offset, w 0.69 (Rpz, and Rin, Ri and divider before) | -1.57 % of R | +1.62 % of R | Rpz only | Rpz only |
| width offset, w 2.85 (Rin, Ri and divider after) | | | -0.38 % of R | +0.39 % of R |
| integrator crossover delay, sum of 1/(2 pi f) | 105.6 ns | 175.7 ns | 110.4 ns | 186.6 ns |
| CSA 10 to 90 % rise | 16.8 ns | 26.6 ns | 16.8 ns | 26.6 ns |
| span | 1.3998 us | 2.5850 us | 1.4159 us | 2.5715 us |

Most of the supply term is the integrators' gain-bandwidth. Their loop crossovers at ss_low_cold rise by 4 to 6% from 1.7 to 1.9 V (`signoff sim benches/crossings.toml integrator_loop --corner ss_low_cold_1v7,ss_low_cold_1v9 -j 2`).

## The integrator opamps

The opamps delay the peak far more than their crossover suggests. With the Miller capacitor cut from 6.1 to 4.0 pF for one trial, the crossovers rose by about 33% and the peaking time fell by 80 ns at ss_low_cold_1v9 and by 144 ns at ff_high_hot_1v7, about three times the change in the sum of 1/(2 pi f). The delay is therefore near a fifth of the peaking time at both ends. It is longer at the long end by only 1.66 times, against 1.85 for the span, so it narrows the spread. The faster opamps widened the ratio from 1.8467 to 1.8498 and raised the gain by 3.5%, so faster integrators at the same power do not help this row, and the Miller capacitor was left at 6.1 pF.

## Attempts

1. Rin, Ri and the trim leg of the integrator are drawn 2.85 um wide (three and six legs of 130.43 um, trim 70.55 um), and the reference divider's strings use the same legs behind their Rpz part, which stays at 0.69 um as drawn in the core. The first integrator's input leg in the core's loop testbench is the same. The width term fell from about 1.6% to 0.4% of R, and the span went to 1.4059 to 2.5534 us (ratio 1.8162) with g and Ci as before. The gain then rose by 0.9% at tt. The trim leg and Ci (3.75 pF, tau 0.368 us) were then set to recentre the range and hold the gain. The result is 1.4159 to 2.5715 us, with 1.14% of margin at the short end and 1.10% at the long end, and 19.82 mV/fC at tt.

Note that g moves the channel gain four times, once per integrator, so about 1% of channel gain needs about 9 um of trim leg at w 2.85.

## Checks of attempt 1

| check | command | result |
|---|---|---|
| grid extremes (every ss_low and ff_high point, sf and fs at both ends, ff_low_cold_1v9, ss_high_hot_1v7, ff_rlow_chigh_hot_1v7, tt_low_cold_1v9, tt_high_hot_1v7) | `build/venv/bin/python -m nephos.crossings --points ... -j 2` | peaking 1.4159 us (ss_low_cold_1v9) to 2.5715 us (ff_high_hot_1v7), gain 17.48 to 22.41 mV/fC, swing at most 448.1 mV, integrator margin at least 74.7 deg |
| noise, ss_high_hot_1v7 | same run | 389.21 e- (388.74 before) |
| noise, ff_rlow_chigh_hot_1v7 | same run | 404.93 e- (405.85 before), over the limit before and after |
| noise, fs_high_hot_1v7 | same run | 407.85 e- (408.12 before), over the limit before and after |
| linearity, tt | `signoff sim signoff/nephos.toml linearity --corner tt` | 0.055 % FS |
| linearity, ff_low_cold_1v9 | `signoff sim benches/crossings.toml linearity --corner ff_low_cold_1v9` | 0.017 % FS |
| baseline with mismatch, tt | `signoff sim signoff/nephos.toml baseline --corner tt -j 2` | 51.9 mV (53.6 before) |
| power, tt | `signoff sim signoff/nephos.toml power --corner tt` | 1.219 mW |
| core loop | `signoff sim signoff/csa_pz.toml core_loop --corner tt,ss_hot -j 2` | 68.9 and 65.5 deg |

The two noise points over 400 e- are the folding-sink bias fault at fast hot 1.7 V, which the replica cascode bias is to remove. The wider legs change neither resistor value, so the shaper's thermal noise is unchanged, and the 0.5 e- at ss_high_hot_1v7 comes from the slightly longer tau.
