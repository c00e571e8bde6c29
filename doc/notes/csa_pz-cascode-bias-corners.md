# Folding sinks out of saturation at ff, 85 C, 1.7 V

The cascode gate `vcn` was the dummy's `x` plus one pfet_01v8_lvt VSG, so the folding node sat one cascode VGS under a level that follows `x` and the PMOS threshold. The sinks' VDSAT follows the NMOS overdrive instead, and it grows from 0.24 V (cold, high resistors) to 0.47 V (hot, low resistors). At ff, 85 C and 1.7 V with low resistors (`make oppoint`, schematic) the sinks sat 79 mV under VDSAT (VDS 0.383 V, VDSAT 0.462 V), and with the core extracted the open-loop gain at ff_rlow_chigh_hot_1v7 fell to 67.3 dB and its noise rose to 405.85 e-. At sf, -20 C and 1.7 V the same bias put the cascode 7 to 16 mV under its VDSAT.

`vcn` now comes from a replica of the sink in csa_bias. A quarter sink unit (7.2/16 um) with its gate on `vbn` draws a reference current, and a pfet_01v8_lvt mirror copies 0.90 of it into a second quarter unit. That unit cannot carry the current of its own saturation, so it settles in triode at 0.73 to 0.83 of its VDSAT. A diode in the cascodes' size bin (3.2/3.8 um) stacked on it runs denser than a cascode unit, and its extra VGS lifts the folding node to 60 to 75 mV above the sinks' VDSAT at 1.7 V and 66 to 87 mV at 1.9 V. Whatever `x` has left goes to the cascode, which keeps at least 60 mV (sf, low passives, 85 C, 1.7 V). `make oppoint` prints both margins at the grid's extreme points.

Three choices set the tracking, and each was found by a replica that missed:
- Every replica device must share a size bin with the device that it copies, because the kit moves each W and L bin by its own amount at the corners. A first replica with a 3.6 um wide sink and a 0.56 um wide diode spread the sink's margin over 78 to 164 mV.
- The feed ratio must not follow the drain voltages. A feed taken from the `pg` mirror against the sink diode's own feed (both L 2 um) moved by 3% between the resistor corners, which moved the margin by about 20 mV, so the replica makes its own reference current through an L 7 um mirror.
- The reference diode must leave the reference sink in saturation. A pfet_01v8 diode took 1.36 V at ff, -20 C and left the reference sink only 94 mV above VDSAT at 1.7 V, so the mirror is a wide pfet_01v8_lvt (42/7 um).

The feed ratio also sets how far mismatch moves the folding node, because the replica sink sits near the knee of its triode curve. With a 24/4 um mirror, 30 mismatch samples (`signoff sim benches/crossings.toml oppoint --samples 30 --schematic`) moved the sink's margin by 8.5 to 10.6 mV rms at sf_low_hot_1v7 and ss_high_cold_1v7. The 42/7 um mirror brings that to 5.2 and 6.0 mV. The cascode's margin varies by 11.6 mV rms at sf_low_hot_1v7, and its least of the 30 samples is 39.7 mV there.

The supply current at tt rises by 10.4 uA, and the idle power is 1.238 mW (1.219 mW before). The replica's noise reaches `x` through the folding node, so `vcn` sits behind 2 MOhm and 10 pF (note `csa_pz-replica-noise`). The dummy's `x` lost the old follower's gate and keeps 0.5 pF in its place (note `csa_pz-dummy-load`).

Note that the mismatch baseline (mean and 3 sigma of 30 samples) reads 67.7 mV at tt and 67.3 to 75.3 mV at the other four corners, the most at ss_cold, against 53.6 mV at tt and at most 60.9 mV before. The limit is 80 mV. The new devices change the order of the kit's mismatch draws, so every device after them in the netlist gets a different sample. With the same device list in both runs, the old follower driving `vcn` and the replica driving `vcn` both give 21.6 mV of sigma at tt, and the nominal baseline moves by less than 0.05 mV when the folding node is moved by 50 mV.
