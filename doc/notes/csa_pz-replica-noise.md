# Cascode-gate replica noise at x

With 1 MOhm and 5 pF between the replica and the cascode gates, the noise at ss_hot rose from 388.7 to 396.7 e- (noise bench). The per-source breakdown (`make noise-breakdown CORNER=ss_hot`) put the replica's four devices and the filter's resistors between 31 and 41 e- each, 78 e- together. The cascode gates reach `x` through the folding node's conductance, which is larger than the earlier estimate because the sinks now run close to VDSAT.

The filter is now 2 MOhm (ten legs of 200 kOhm) with 10 pF of MIM, a corner near 8 kHz. The noise bench then reads 389.2 e- at ss_hot, and no replica device is among the breakdown's largest sources. Its time constant is 20 us, and the startup testbench settles in 247 us at ss_cold (273 us before).
