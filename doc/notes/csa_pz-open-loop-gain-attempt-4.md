# Open-loop gain, attempt 4: cascode gate from a sink replica

The row csa_open_loop_gain (80 dB at every corner) was missed after the attempts of the notes `csa_pz-ss-cold-gain`, `csa_pz-open-loop-gain-attempt-2` and `csa_pz-open-loop-gain-attempt-3`. This attempt changed only the bias leaf csa_bias. The cascode gate `vcn` now comes from a replica of the folding sink, so the sinks keep VDSAT plus 60 to 87 mV at every grid point and the rest of `x` goes to the cascodes (note `csa_pz-cascode-bias-corners`). The drawn core is unchanged.

## Result

The figures are the csa_loop testbench's `loop_gain_csa_db` under `signoff sim signoff/nephos.toml csa_loop`, with the core as extracted. The feed ratio is the replica's mirror ratio (xmpcn over xmpm), which sets the sinks' margin. It was swept with a 24/4 um mirror, and the built design uses a 42/7 um mirror at 0.902 for its better match. The sinks' margin in the last row is from `make oppoint` on the schematic at the same corners.

| corner | before | 0.858 | 0.908 | 0.925 | 0.950 | built |
|---|---|---|---|---|---|---|
| tt | 83.7 | 78.3 | 81.5 | 82.4 | 83.4 | 81.2 |
| ss_cold | 78.5 | 76.0 | 79.2 | 80.1 | 81.3 | 78.9 |
| ss_hot | 79.1 | 76.1 | 78.6 | 79.1 | 79.4 | 78.5 |
| ff_hot | 81.0 | | 81.6 | | | 81.3 |
| ff_cold | 85.7 | 79.5 | 82.9 | 83.9 | 85.2 | 82.4 |
| ss_rclow_cold | 74.3 | 74.7 | 76.7 | 77.0 | 76.6 | 76.6 |
| ff_rchigh_hot_1v7 | 75.3 | 77.2 | 80.0 | 80.6 | 81.1 | 79.7 |
| sink margin (mV) | 15 to 218 | 32 to 42 | 63 to 93 | 75 to 114 | 99 to 151 | 60 to 86 |

The built design misses the row at ss_cold (78.9 dB), ss_hot (78.5 dB), ss_rclow_cold (76.6 dB) and ff_rchigh_hot_1v7 (79.7 dB). On the grid it gives 67.7 dB at sf_low_hot_1v7 and 70.4 dB at ss_low_hot_1v7, against 69.2 and 70.0 dB before.

## Why it falls short

The gain keeps rising with the sink's margin up to at least 150 mV, because the sink's output resistance approaches its saturated value only well above the VDSAT of the model. A higher feed ratio buys that margin at every corner at once, but the cascode must keep its own 50 mV at sf, low passives, 85 C and 1.7 V, where `x` leaves about 135 mV for both margins. The built ratio gives the cascode 60 mV there, and 0.925 with the 24/4 um mirror left it 42 mV. Even without that limit, ss_rclow_cold peaks at 77.0 dB (0.925) and falls beyond it, so no split of `x` reaches 80 dB there, and ss_hot gains only 0.3 dB from 0.925 to 0.950 and stays at 79.4 dB. The rest of the deficit lies in the drawn core's output resistance at `x` (the cascode at 2 uA and the input device at L 0.5 um), which the bias cannot change.
