# Open-loop gain, attempt 2: larger sink units

The first attempt (cascode at L 2 um, sink at L 4 um, note `csa_pz-ss-cold-gain`) gave 75.8 dB at ss_cold against the 80 dB of the row csa_open_loop_gain.

The sink units were grown to 28.8/16 um for noise, and the cascode-gate follower was resized so that `fold` sits 0.17 V under `x` at ss_cold. The csa_loop testbench gave 78.5 dB at ss_cold, 79.1 dB at ss_hot and 83.7 dB at tt, so the row was still missed at both slow corners. The larger sink left its VDSAT as it was, and the cascode kept only about 0.16 V at ss_cold, where its gds is about four times its saturated value.
