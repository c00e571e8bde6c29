# Open-loop gain falls short at ss_cold

With a cascode of L 1 um and a sink of L 2 um the gain at `x` was 74.8 dB at tt and 70.9 dB at ss_cold. The output resistance at `x` is set by the NMOS side, that is the cascode's gm*ro times the folding-node resistance. At ss_cold only about 0.16 V was left across the cascode, so its gds rose fourfold.

The cascode is now L 2 um and the sink L 4 um (7.2 um per unit, gm 0.32 of the input gm). The cascode gate follower was resized so that the headroom at ss_cold is split between sink and cascode. The gain is now 81.6 dB at tt and 82.1 dB at ff_hot, but still only 75.8 dB at ss_cold. The 0.59 V at `x` cannot hold both devices 100 mV above VDSAT there, so you should expect a gain deficit of about 0.8% at ss_cold against 0.4% at tt (about 12 pF at the input, Cf 250 fF).

## Later attempts

The row csa_open_loop_gain (80 dB) is still missed. The second and third attempts have a record each (notes `csa_pz-open-loop-gain-attempt-2` and `csa_pz-open-loop-gain-attempt-3`), as has the fourth (`csa_pz-open-loop-gain-attempt-4`), and the row's `out_of_reach` list names those three.

The output resistance at `x` is set by the NMOS side at every corner, and within that by the input device's own gds (L 0.5 um), which the cascode's gm*ro must multiply. At ss_cold the cascode has 0.16 V, and at the hot corners the sink has 0.41 to 0.45 V for 0.39 to 0.46 V of VDSAT. The same 0.6 V cannot serve both, so the row stays open. At 78.5 dB the charge deficit is about 0.6% of the signal (12.5 pF at the input over A0 times Cf), and the pulse bench at ss_cold includes it.
