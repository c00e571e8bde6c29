# First run of the full grid

The first `make crossings` over the 100-point grid (extracted core, commit e224582, 2026-12-25) found five locked rows missed at points that the earlier eleven crossings never ran, because the skewed transistor corners had been run at 1.8 V with typical passives only.

| row | worst point | figure | limit | points outside |
|---|---|---|---|---|
| conversion gain and output peak | sf_rlow_chigh_cold_1v7 | 16.77 mV/fC, 335.4 mV | 17 mV/fC, 340 mV | 1 |
| peaking time | ss_low_cold_1v9 | 1.3998 us | 1.4 us | 1 |
| noise | fs_rlow_chigh_hot_1v7 | 438.9 e- | 400 e- | 5 |
| dummy stability | fs_low_cold_1v7 | 40.9 deg | 45 deg | 5 |
| CSA open-loop gain (project row) | sf_low_cold_1v7 | 55.5 dB | 80 dB | 54 |

The noise misses are all at 85 C and 1.7 V with fast NMOS (fs and ff), where the folding sinks leave saturation, and the gain miss is at sf, -20 C and 1.7 V, where the cascode does, so the CSA's open-loop gain falls to 55 dB and its charge deficit reaches about 9%. Both follow from `vcn`, which tracked the dummy's `x` and not the sink. The dummy's margin is lowest at -20 C and 1.7 V with fast NMOS. The fixes are described in the notes on the cascode bias, the peaking-time spread and the dummy's compensation, and doc/crossings.rst holds the grid as it stands after them.
