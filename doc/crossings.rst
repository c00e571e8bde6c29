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

================= ======= ===== ==== =================
crossing          process vdd   temp resistors and MIM
================= ======= ===== ==== =================
ss_cold_1v9       ss      1.9 V -20  high
ff_hot_1v7        ff      1.7 V 85   low
ss_rclow_cold     ss      1.7 V -20  low
ss_rclow_hot      ss      1.7 V 85   low
ff_rchigh_cold    ff      1.9 V -20  high
ff_rchigh_hot     ff      1.9 V 85   high
ff_rchigh_hot_1v7 ff      1.7 V 85   high
sf_cold           sf      1.8 V -20  typical
sf_hot            sf      1.8 V 85   typical
fs_cold           fs      1.8 V -20  typical
fs_hot            fs      1.8 V 85   typical
================= ======= ===== ==== =================

Schematic
---------

The drawn leaf's schematic has no wire loads, because LVS refuses them, so this view
is the channel without the core's wiring. Its only miss is the peaking time at
ss_rclow_cold, 1.392 us against 1.4 us. With the core as extracted the same crossing
gives 1.410 us, and ss_rclow_cold is now a corner of the channel's own sign-off
(signoff/nephos.toml), so every row is held there in CI.

.. begin schematic

Made by ``make crossings VIEW=schematic`` on 2026-12-25.

================= ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ============
crossing          peak (mV) peaking (us) undershoot (%) swing (mV) INL (% FS) ENC (e-) baseline (mV) power (mW) CSA PM (deg) CSA A0 (dB) dummy PM (deg) int. PM (deg) bias (uA) settle (us) rows missed
================= ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ============
ss_cold_1v9       360.6     2.353        0.00           360.6      0.015      325.9    63.8          0.973      75.2         82.3        68.3           90.9          3.90      205         none
ff_hot_1v7        444.1     1.519        0.00           444.1      0.036      380.4    -43.2         1.562      68.5         67.3        46.2           76.0          7.21      95          none
ss_rclow_cold     446.1     1.392        0.00           446.1      0.043      300.8    55.1          1.251      73.4         74.3        52.0           80.8          5.74      131         peaking_time
ss_rclow_hot      443.2     1.456        0.00           443.2      0.098      360.9    47.0          1.656      66.5         70.0        45.5           79.0          7.59      121         none
ff_rchigh_cold    361.1     2.442        0.00           361.1      0.009      322.8    48.6          0.940      73.3         86.6        67.8           87.2          3.74      226         none
ff_rchigh_hot     360.3     2.541        0.00           360.3      0.056      379.5    41.0          1.244      69.9         85.1        63.7           86.0          4.85      195         none
ff_rchigh_hot_1v7 355.6     2.558        0.00           355.6      0.104      385.8    -43.1         1.086      62.7         75.3        50.6           85.8          4.79      249         none
sf_cold           394.1     1.903        0.00           394.1      0.233      314.3    61.9          1.033      89.2         63.0        68.6           86.6          4.48      183         none
sf_hot            400.6     1.967        0.00           400.6      0.036      366.8    53.3          1.381      73.3         78.0        61.9           84.8          5.86      169         none
fs_cold           400.0     1.864        0.00           400.0      0.149      311.3    41.4          1.087      62.8         84.3        51.0           80.9          4.55      138         none
fs_hot            397.0     1.956        0.00           397.0      0.107      374.7    -41.9         1.419      63.4         73.9        47.5           80.4          5.94      75          none
================= ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ============

.. end schematic

Extracted core
--------------

No row is missed with the drawn core as extracted. The thinnest margins are the
peaking time at both ends (1.410 us at ss_rclow_cold and 2.585 us at
ff_rchigh_hot_1v7), where the spread of the resistors and MIM over the crossings uses
almost the whole window, and the dummy's phase margin at ss_rclow_hot and ff_hot_1v7.
Both peaking crossings are corners of the channel's sign-off, so CI holds every row
there. The noise at ff_rchigh_hot_1v7 (389.5 e-) is close to that of ss_hot. The idle power exceeds 1.4 mW at the
hot crossings with a high supply or fast transistors, and the specification gives
power at typical only.

.. begin extracted

Made by ``make crossings`` on 2026-12-25.

================= ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ===========
crossing          peak (mV) peaking (us) undershoot (%) swing (mV) INL (% FS) ENC (e-) baseline (mV) power (mW) CSA PM (deg) CSA A0 (dB) dummy PM (deg) int. PM (deg) bias (uA) settle (us) rows missed
================= ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ===========
ss_cold_1v9       356.5     2.377        0.00           356.5      0.015      329.0    68.7          0.972      74.9         82.3        67.7           90.9          3.90      207         none
ff_hot_1v7        438.3     1.539        0.00           438.3      0.034      384.2    -61.2         1.563      69.6         67.3        46.7           76.0          7.21      97          none
ss_rclow_cold     440.2     1.410        0.00           440.2      0.033      304.0    60.6          1.250      73.6         74.3        51.9           80.8          5.74      133         none
ss_rclow_hot      437.5     1.475        0.00           437.5      0.088      364.8    53.2          1.655      67.4         70.0        45.9           79.0          7.59      123         none
ff_rchigh_cold    357.0     2.467        0.00           357.0      0.008      325.9    53.8          0.941      73.1         86.6        67.3           87.2          3.74      228         none
ff_rchigh_hot     356.3     2.567        0.00           356.3      0.051      383.1    -55.1         1.245      69.9         85.1        63.3           86.0          4.85      198         none
ff_rchigh_hot_1v7 351.9     2.585        0.00           351.9      0.094      389.5    -61.1         1.086      63.8         75.3        50.9           85.8          4.79      252         none
sf_cold           388.9     1.925        0.00           388.9      0.241      317.5    66.9          1.034      89.0         63.0        67.9           86.6          4.48      186         none
sf_hot            395.8     1.990        0.00           395.8      0.031      370.4    59.0          1.382      73.2         78.0        61.5           84.8          5.86      172         none
fs_cold           395.5     1.886        0.00           395.5      0.130      314.4    -53.1         1.086      63.6         84.4        51.1           80.9          4.55      141         none
fs_hot            392.3     1.979        0.00           392.3      0.101      378.5    -59.6         1.419      64.5         74.0        47.9           80.4          5.94      79          none
================= ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ===========

.. end extracted
