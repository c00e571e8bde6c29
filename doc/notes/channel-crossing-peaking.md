# Peaking time at the crossings of passives against transistors

At ss_rclow_cold (ss transistors, resistors and MIM low, 1.7 V, -20 C) the schematic channel peaked at 1.398 us, under the 1.4 us limit (`make crossings VIEW=schematic`). The resistor and MIM corners set tau, and the res_high_po width moves with the transistor corner, so pairing the passives against the transistors widens the spread. With the core as extracted, ss_rclow_cold gave 1.416 us, and ff transistors with high passives at 85 C and 1.7 V (ff_rchigh_hot_1v7) gave 2.596 us, 0.15% inside the 2.6 us limit. The spread alone uses almost the whole window, so no retune can widen both margins much.

Ci was reduced from 43.06 to 42.91 um square (tau 0.364 us), which balances the two ends at 1.410 us and 2.585 us with the core as extracted. The drawn leaf's schematic has no wiring and still peaks at 1.392 us at ss_rclow_cold. Both crossings are kept as corners of the channel's sign-off, where every row is judged in CI on the extracted core. Making the shaper's legs wider (w 1.41 um), which would halve the width term, was not tried.
