# Gain margin spent by the extraction

With the drawn core simulated as extracted, the 20 fC peak fell from 394.8 mV (schematic with estimated wire loads) to 383.6 mV at tt, and to 340.96 mV at ss_cold, 0.3% inside the 340 mV limit (conversion gain 17.05 mV/fC against 17.0). The extraction adds about 1.6 fF of coupling from `in` to `xf` inside the Cf unit and 2.7 fF from `in` to the surrounding Cpz plates, which act as extra feedback capacitance, and its Rf line wiring (28.6 fF) is lighter than the 39 fF that the schematic's estimates had put on the line. Both lower the CSA step. Every wiring figure stays inside the architecture's extraction budget (`make extract`).

The integrators' trim leg was lengthened from 15.24 to 16.37 um (g from 2.172 to 2.183), and Ci was reduced from 43.44 to 43.06 um square (tau 0.367 us), so that the gain and the peaking time are centred in their windows again. The reference divider's Ri strings use the same trim leg, so the baseline still tracks. `make signoff` on the extracted core then gave 17.55 to 22.33 mV/fC, 351.0 to 446.7 mV, 1.461 to 2.499 us and 389.2 e- at ss_hot.

After the crossings were run, Ci was reduced again, to 42.91 um square (tau 0.364 us), to balance the peaking margins of the crossings (note `channel-crossing-peaking`).
