# Open-loop gain, attempt 3: longer cascodes

After attempt 2 (78.5 dB at ss_cold) longer cascodes were tried, 8/4, 4/6, 4/8 and 2/8 um, sized from an operating point with the per-unit gm and gds. The csa_loop testbench gave 76.6 to 77.2 dB at ss_cold with 4/6 and 4/8 um, and 64 to 76 dB at ss_hot and ff_hot. A longer or narrower cascode needs more VGS, which pushed the sink toward triode at the hot corners, where its VDSAT reaches 0.39 to 0.46 V. The 4/2 um cascode was kept, and the row stayed open.
