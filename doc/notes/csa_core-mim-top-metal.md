# Top metal over the MIM units

With met4 covering each unit's whole top plate, Magic's extraction gave 11 fF between `in` and `xf`, because it counts met4 over the met3 bottom plate as wiring capacitance although the top plate lies between them. That is 4.4% on Cf, enough to push the extracted gain out of its window at ss_cold.

Each unit now reaches its top plate through four 1 um met4 pads at the middles of its sides, joined by met4 straps in the gaps. The extraction gives 1.6 fF between `in` and `xf`.
