# Mode switches too weak at ss, -20 C and 1.7 V

The switches testbench (benches/switches.spice) reads each capacitor switch's on-resistance from the operating point and multiplies it by the capacitor that it carries, taken at the kit's highest MIM density. Its first run at ss_low_cold_1v7 (`signoff sim signoff/nephos.toml switches --corner ss_low_cold_1v7`) found both capacitor switches of the integrator over a hundredth of their mode's tau:

| switch | mode | on-resistance | capacitor | against tau/100 |
|---|---|---|---|---|
| fast Ci gate (w 4 and 8 um) | fast | 1.97 kOhm, integrator 1 | 1.61 pF | 139% |
| Miller half, pfet_01v8 w 8 um | slow | 31.8 kOhm, integrator 4 | 3.39 pF | 2300% |

The Miller half's switch is a lone PMOS at `y`, which idles near 1.1 V at ss_cold because it is one source-gate drop below the supply. A standard-threshold PMOS with its gate at ground has only about 0.15 V of overdrive there, where its comment had assumed about 0.6 kOhm. The fast Ci's gate sits at `vm`, which idles at `ref1` in integrator 1, about 0.13 V above the other three.

The Miller half's switch is now a pfet_01v8_lvt of w 24 um and l 0.35 um, and the fast Ci's gate has the size of the fast Rin's (w 10 and 20 um). The same run then gave 747 Ohm and 67% for the fast Ci's gate, and 666 Ohm and 61% for the Miller half's. The rows switch_time_constant_fast and switch_time_constant_slow hold both at ss_low_cold_1v7. The 20 fC pulse at tt moved from 395.37 mV and 1.9381 us to 395.66 mV and 1.9386 us in the slow mode, and the worst integrator phase margin at ss_low_cold_1v9 from 78.0 to 76.4 degrees in the slow mode (66.0 degrees in the fast mode).
