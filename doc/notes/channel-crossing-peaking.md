# Peaking time at the fast-passive crossing

At ss_rclow_cold (ss transistors, resistors and MIM low, 1.7 V, -20 C) the schematic channel peaked at 1.398 us, under the 1.4 us limit (`make crossings VIEW=schematic`). The resistor and MIM corners set tau, and over the crossings they spread the peaking time from 1.40 to 2.55 us on the schematic, almost the whole window of 1.4 to 2.6 us. The drawn leaf's schematic also lacks the core's wiring, which lengthens the peak slightly.

With the core as extracted the crossing gives 1.416 us and ff_rchigh_hot 2.578 us, so no retune can widen both margins. The case is kept as the corner ss_rclow_cold of the channel's sign-off, where every row is judged in CI on the extracted core.
