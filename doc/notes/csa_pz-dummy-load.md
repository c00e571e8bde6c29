# Dummy phase margin without the cascode-gate follower

The old cascode-gate follower (pfet_01v8_lvt, 32/1 um) had its gate on the dummy's `x`, and the dummy's compensation had been set with that load in place. With the replica bias the load was gone, and the dummy's phase margin (dummy_loop testbench, core extracted) fell to 44.3 degrees at ss_low_cold_1v7 and 44.4 degrees at sf_low_cold_1v7, under the 45-degree limit.

A 0.5 pF MIM capacitor from `xdf` to vss in csa_bias now stands in for the gate. Over 18 grid points the dummy keeps 49.0 to 62.2 degrees, the least at ss_low_cold_1v7, and the sign-off corners give 49.0 to 61.5 degrees. A trial with 0.3 pF gave about 2.7 degrees more than none at each of four points.
