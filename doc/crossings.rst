Crossings
=========

The sign-off judges the channel at the five corners of the specification, where the
resistors and capacitors follow the transistors. The crossings below are the other
combinations that the specification's ranges allow. Each channel testbench is run once
at each crossing by ``make crossings``, which calls ``signoff sim`` with the
configuration benches/crossings.toml and collects the figures and the verdicts that it
prints. The baseline is the mean plus 3 sigma of 30 mismatch samples. The rows that
the specification gives at typical only (power and the typical output peak) and the
stretch rows are not listed as misses, but their figures are printed. These runs are
not part of CI.

=============== ======= ===== ==== =================
crossing        process vdd   temp resistors and MIM
=============== ======= ===== ==== =================
ss_cold_1v9     ss      1.9 V -20  high
ff_hot_1v7      ff      1.7 V 85   low
ss_rclow_cold   ss      1.7 V -20  low
ss_rclow_hot    ss      1.7 V 85   low
ff_rchigh_cold  ff      1.9 V -20  high
ff_rchigh_hot   ff      1.9 V 85   high
sf_cold         sf      1.8 V -20  typical
sf_hot          sf      1.8 V 85   typical
fs_cold         fs      1.8 V -20  typical
fs_hot          fs      1.8 V 85   typical
=============== ======= ===== ==== =================

Schematic
---------

The drawn leaf's schematic has no wire loads, because LVS refuses them, so this view
is the channel without the core's wiring. Its only miss is the peaking time at
ss_rclow_cold, 1.398 us against 1.4 us. With the core as extracted the same crossing
gives 1.416 us, and ss_rclow_cold is now a corner of the channel's own sign-off
(signoff/nephos.toml), so every row is held there in CI.

.. begin schematic

Made by ``make crossings VIEW=schematic`` on 2026-12-25.

============== ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ============
crossing       peak (mV) peaking (us) undershoot (%) swing (mV) INL (% FS) ENC (e-) baseline (mV) power (mW) CSA PM (deg) CSA A0 (dB) dummy PM (deg) int. PM (deg) bias (uA) settle (us) rows missed
============== ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ============
ss_cold_1v9    359.0     2.362        0.00           358.9      0.014      326.2    63.8          0.973      75.2         82.3        68.3           90.8          3.90      205         none
ff_hot_1v7     442.0     1.525        0.00           442.0      0.036      380.6    -43.2         1.562      68.5         67.3        46.2           75.9          7.21      95          none
ss_rclow_cold  444.0     1.398        0.00           443.9      0.044      301.1    55.1          1.251      73.4         74.3        52.0           80.8          5.74      131         peaking_time
ss_rclow_hot   441.1     1.462        0.00           441.1      0.098      361.3    47.0          1.656      66.5         70.0        45.5           79.0          7.59      121         none
ff_rchigh_cold 359.4     2.452        0.00           359.4      0.009      323.2    48.6          0.940      73.3         86.6        67.8           87.2          3.74      226         none
ff_rchigh_hot  358.6     2.552        0.00           358.6      0.056      380.0    41.0          1.244      69.9         85.1        63.7           86.0          4.85      195         none
sf_cold        392.3     1.911        0.00           392.3      0.232      314.6    61.9          1.033      89.2         63.0        68.6           86.5          4.48      184         none
sf_hot         398.8     1.976        0.00           398.8      0.036      367.2    53.3          1.381      73.3         78.0        61.9           84.8          5.86      169         none
fs_cold        398.1     1.872        0.00           398.1      0.149      311.6    41.4          1.087      62.8         84.3        51.0           80.9          4.55      139         none
fs_hot         395.1     1.964        0.00           395.1      0.107      375.1    -41.9         1.419      63.4         73.9        47.5           80.3          5.94      75          none
============== ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ============

.. end schematic

Extracted core
--------------

No row is missed with the drawn core as extracted. The thinnest margins are the
peaking time at both ends (ss_rclow_cold and ff_rchigh_hot), where the spread of the
resistors and MIM over the crossings uses almost the whole window, and the dummy's
phase margin at ss_rclow_hot and ff_hot_1v7. The idle power exceeds 1.4 mW at the
hot crossings with a high supply or fast transistors, and the specification gives
power at typical only.

.. begin extracted

Made by ``make crossings`` on 2026-12-25.

============== ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ===========
crossing       peak (mV) peaking (us) undershoot (%) swing (mV) INL (% FS) ENC (e-) baseline (mV) power (mW) CSA PM (deg) CSA A0 (dB) dummy PM (deg) int. PM (deg) bias (uA) settle (us) rows missed
============== ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ===========
ss_cold_1v9    354.9     2.387        0.00           354.9      0.014      329.4    68.7          0.972      74.9         82.3        67.7           90.8          3.90      207         none
ff_hot_1v7     436.3     1.546        0.00           436.3      0.034      384.4    -61.2         1.563      69.6         67.3        46.7           75.9          7.21      97          none
ss_rclow_cold  438.2     1.416        0.00           438.2      0.034      304.3    60.6          1.250      73.6         74.3        51.9           80.8          5.74      133         none
ss_rclow_hot   435.5     1.482        0.00           435.5      0.088      365.1    53.2          1.655      67.4         70.0        45.9           79.0          7.59      123         none
ff_rchigh_cold 355.4     2.478        0.00           355.4      0.008      326.2    53.8          0.941      73.1         86.6        67.3           87.2          3.74      228         none
ff_rchigh_hot  354.7     2.578        0.00           354.7      0.051      383.6    -55.1         1.245      69.9         85.1        63.3           86.0          4.85      198         none
sf_cold        387.1     1.933        0.00           387.1      0.240      317.8    66.9          1.034      89.0         63.0        67.9           86.5          4.48      186         none
sf_hot         393.9     1.999        0.00           393.9      0.032      370.9    59.0          1.382      73.2         78.0        61.5           84.8          5.86      172         none
fs_cold        393.7     1.894        0.00           393.7      0.130      314.8    -53.1         1.086      63.6         84.4        51.1           80.9          4.55      141         none
fs_hot         390.5     1.988        0.00           390.5      0.100      378.9    -59.6         1.419      64.5         74.0        47.9           80.3          5.94      79          none
============== ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ===========

.. end extracted
