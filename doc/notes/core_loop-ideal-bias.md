# Core stability judged at one bias current

The drawn core's own loop testbench fed the core from two ideal 5 uA sinks, so core_stability was taken at the typical bias current at every corner, while the bias cell gives 3.8 to 7.3 uA over the corners. The CSA's gm, and with it the loop's crossover, follows that current.

The testbench now instantiates the bias cell in each copy of the broken loop, with the integrators' bias diodes on its other outputs, so the core sees the real current at each corner. At tt, ss_cold and ff_hot the figure is within 0.2 degrees of the CSA loop in the whole channel (`signoff sim signoff/csa_pz.toml core_loop --corner tt,ss_cold,ff_hot`, 68.8, 73.4 and 66.3 degrees).
