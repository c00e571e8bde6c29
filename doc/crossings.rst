Crossings
=========

The sign-off judges the channel at the five corners of the specification, where the
resistors and capacitors follow the transistors. The crossings below are the other
combinations that the specification's ranges allow. Each channel testbench is run once
at each crossing by ``make crossings``, which calls ``signoff sim`` with the
configuration benches/crossings.toml and collects the figures and the verdicts that it
prints. The baseline is the mean plus 3 sigma of 30 mismatch samples. Stretch rows are
not listed as misses. These runs are not part of CI.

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

.. begin schematic

Made by ``make crossings VIEW=schematic`` on 2026-12-24.

============== ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ===================================================
crossing       peak (mV) peaking (us) undershoot (%) swing (mV) INL (% FS) ENC (e-) baseline (mV) power (mW) CSA PM (deg) CSA A0 (dB) dummy PM (deg) int. PM (deg) bias (uA) settle (us) rows missed
============== ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ===================================================
ss_cold_1v9    348.6     2.378        0.00           348.6      0.013      327.2    no figure     no figure  75.2         82.3        68.3           90.6          3.90      203         baseline (mV) not measured, power (mW) not measured
ff_hot_1v7     429.2     1.536        0.00           429.2      0.036      381.4    no figure     no figure  68.5         67.3        46.2           75.7          7.21      93          baseline (mV) not measured, power (mW) not measured
ss_rclow_cold  431.1     1.408        0.00           431.0      0.046      301.9    no figure     no figure  73.4         74.3        52.0           80.6          5.74      130         baseline (mV) not measured, power (mW) not measured
ss_rclow_hot   428.3     1.473        0.00           428.3      0.098      362.2    no figure     no figure  66.5         70.0        45.5           78.8          7.59      119         baseline (mV) not measured, power (mW) not measured
ff_rchigh_cold 349.1     2.469        0.00           349.0      0.010      324.2    no figure     no figure  73.3         86.6        67.8           87.0          3.74      223         baseline (mV) not measured, power (mW) not measured
ff_rchigh_hot  348.3     2.570        0.00           348.3      0.056      381.2    no figure     no figure  69.9         85.1        63.7           85.8          4.85      193         baseline (mV) not measured, power (mW) not measured
sf_cold        381.0     1.924        0.00           381.0      0.228      315.6    no figure     no figure  89.2         63.0        68.6           86.3          4.48      181         baseline (mV) not measured, power (mW) not measured
sf_hot         387.2     1.989        0.00           387.2      0.036      368.3    no figure     no figure  73.3         78.0        61.9           84.6          5.86      167         baseline (mV) not measured, power (mW) not measured
fs_cold        386.6     1.885        0.00           386.6      0.151      312.5    no figure     no figure  62.8         84.3        51.0           80.7          4.55      136         baseline (mV) not measured, power (mW) not measured
fs_hot         383.7     1.978        0.00           383.7      0.106      376.2    no figure     no figure  63.4         73.9        47.5           80.1          5.94      73          baseline (mV) not measured, power (mW) not measured
============== ========= ============ ============== ========== ========== ======== ============= ========== ============ =========== ============== ============= ========= =========== ===================================================

.. end schematic

Extracted core
--------------

.. begin extracted
.. end extracted
