Crossings
=========

The specification's ranges allow every transistor corner (tt, ss, ff, sf and fs)
with resistors and MIM each low, typical or high, at 1.7 and 1.9 V and at -20 and
85 C. The grid below covers five transistor corners, five passive pairs (both
typical, both low, both high, resistors low with MIM high, and the reverse), both
supplies and both temperatures, 100 points in all. A point is named by those four
choices, so ``ss_low_cold_1v9`` is ss transistors with low resistors and MIM at
-20 C and 1.9 V.

``make crossings`` writes benches/crossings.toml from the axes in
nephos/crossings.py and runs the pulse, noise, baseline, csa_loop, dummy_loop,
integrator_loop and startup testbenches at every point through ``signoff sim``,
with the drawn core as extracted. The baseline is taken without mismatch, so its
column is the nominal offset and no row is judged on it. The target writes the
three tables below, and it fails when its count of points outside a row differs
from the count that the sign-off prints. The grid is not part of CI.

Worst points
------------

The margin is the distance to the nearer limit, in % of that limit, or in degrees
for a phase margin. A row held at typical only, a stretch row and the mismatch
rows are not listed.

.. begin worst extracted

Made by ``make crossings`` on 2026-12-25, extracted core.

==================== ================================ =================== ====================== ======= ======== ==============
row                  figure                           limit               worst point            value   margin   points outside
==================== ================================ =================== ====================== ======= ======== ==============
function_corners     pulse.peak_mv                    340 to 460 mV       sf_rlow_chigh_cold_1v7 335.4   -1.35 %  1
conversion_gain      pulse.gain_mv_per_fc             17 to 23 mV/fC      sf_rlow_chigh_cold_1v7 16.77   -1.35 %  1
peaking_time         pulse.peaking_us                 1.4 to 2.6 us       ss_low_cold_1v9        1.4     -0.01 %  1
noise                noise.enc_e                      at most 400 e- rms  fs_rlow_chigh_hot_1v7  438.9   -9.72 %  5
undershoot           pulse.undershoot_pct             at most 1 % of peak sf_low_hot_1v9         0.00769 99.23 %  0
stage_swing          pulse.max_stage_swing_mv         at most 500 mV      ff_low_cold_1v9        448.7   10.26 %  0
csa_stability        csa_loop.phase_margin_deg        at least 45 deg     fs_high_cold_1v7       60.59   15.6 deg 0
dummy_stability      dummy_loop.phase_margin_deg      at least 45 deg     fs_low_cold_1v7        40.89   -4.1 deg 5
integrator_stability integrator_loop.phase_margin_deg at least 45 deg     fs_low_hot_1v7         75.05   30.0 deg 0
bias_startup         startup.bias_ua                  at least 1 uA       ff_high_cold_1v7       3.68    268.03 % 0
channel_startup      startup.settle_us                at most 500 us      sf_high_cold_1v7       297.6   40.48 %  0
csa_open_loop_gain   csa_loop.loop_gain_csa_db        at least 80 dB      sf_low_cold_1v7        55.46   -30.67 % 54
==================== ================================ =================== ====================== ======= ======== ==============

.. end worst extracted

Thin points
-----------

Each grid point where a row comes within 2% of its limit (3 degrees for a phase
margin) must be a corner of the sign-off, so that CI judges the row there.

.. begin thin extracted

====================== ===================================================== =======================
point                  rows within 2 % (3 deg)                               sign-off corner
====================== ===================================================== =======================
tt_typ_cold_1v7        csa_open_loop_gain                                    not run by the sign-off
tt_typ_hot_1v7         csa_open_loop_gain                                    not run by the sign-off
tt_low_cold_1v7        csa_open_loop_gain, dummy_stability                   not run by the sign-off
tt_low_cold_1v9        peaking_time                                          not run by the sign-off
tt_low_hot_1v7         csa_open_loop_gain, dummy_stability                   not run by the sign-off
tt_high_hot_1v7        csa_open_loop_gain                                    not run by the sign-off
tt_rlow_chigh_cold_1v7 csa_open_loop_gain                                    not run by the sign-off
tt_rlow_chigh_hot_1v7  csa_open_loop_gain, noise                             not run by the sign-off
tt_rhigh_clow_hot_1v7  csa_open_loop_gain                                    not run by the sign-off
ss_typ_cold_1v7        csa_open_loop_gain                                    not run by the sign-off
ss_typ_cold_1v9        csa_open_loop_gain                                    not run by the sign-off
ss_typ_hot_1v7         csa_open_loop_gain                                    not run by the sign-off
ss_low_cold_1v7        csa_open_loop_gain, peaking_time                      ss_rclow_cold
ss_low_cold_1v9        csa_open_loop_gain, peaking_time                      not run by the sign-off
ss_low_hot_1v7         csa_open_loop_gain, dummy_stability                   not run by the sign-off
ss_low_hot_1v9         csa_open_loop_gain                                    not run by the sign-off
ss_high_cold_1v7       csa_open_loop_gain                                    ss_cold
ss_high_hot_1v7        csa_open_loop_gain                                    ss_hot
ss_rlow_chigh_cold_1v7 csa_open_loop_gain                                    not run by the sign-off
ss_rlow_chigh_cold_1v9 csa_open_loop_gain                                    not run by the sign-off
ss_rlow_chigh_hot_1v7  csa_open_loop_gain, noise                             not run by the sign-off
ss_rlow_chigh_hot_1v9  csa_open_loop_gain                                    not run by the sign-off
ss_rhigh_clow_cold_1v7 csa_open_loop_gain                                    not run by the sign-off
ss_rhigh_clow_hot_1v7  csa_open_loop_gain                                    not run by the sign-off
ff_typ_cold_1v7        csa_open_loop_gain                                    not run by the sign-off
ff_typ_hot_1v7         csa_open_loop_gain                                    not run by the sign-off
ff_low_cold_1v7        csa_open_loop_gain, dummy_stability                   not run by the sign-off
ff_low_hot_1v7         csa_open_loop_gain, dummy_stability                   not run by the sign-off
ff_low_hot_1v9         csa_open_loop_gain                                    ff_hot
ff_high_hot_1v7        csa_open_loop_gain, peaking_time                      ff_rchigh_hot_1v7
ff_high_hot_1v9        peaking_time                                          not run by the sign-off
ff_rlow_chigh_cold_1v7 csa_open_loop_gain, dummy_stability                   not run by the sign-off
ff_rlow_chigh_hot_1v7  csa_open_loop_gain, noise                             not run by the sign-off
ff_rlow_chigh_hot_1v9  csa_open_loop_gain                                    not run by the sign-off
ff_rhigh_clow_hot_1v7  csa_open_loop_gain, dummy_stability                   not run by the sign-off
sf_typ_cold_1v7        csa_open_loop_gain                                    not run by the sign-off
sf_typ_cold_1v9        csa_open_loop_gain                                    not run by the sign-off
sf_typ_hot_1v7         csa_open_loop_gain                                    not run by the sign-off
sf_typ_hot_1v9         csa_open_loop_gain                                    not run by the sign-off
sf_low_cold_1v7        csa_open_loop_gain                                    not run by the sign-off
sf_low_cold_1v9        csa_open_loop_gain                                    not run by the sign-off
sf_low_hot_1v7         csa_open_loop_gain                                    not run by the sign-off
sf_low_hot_1v9         csa_open_loop_gain                                    not run by the sign-off
sf_high_cold_1v7       conversion_gain, csa_open_loop_gain, function_corners not run by the sign-off
sf_high_cold_1v9       csa_open_loop_gain                                    not run by the sign-off
sf_high_hot_1v7        csa_open_loop_gain, peaking_time                      not run by the sign-off
sf_high_hot_1v9        csa_open_loop_gain                                    not run by the sign-off
sf_rlow_chigh_cold_1v7 conversion_gain, csa_open_loop_gain, function_corners not run by the sign-off
sf_rlow_chigh_cold_1v9 csa_open_loop_gain                                    not run by the sign-off
sf_rlow_chigh_hot_1v7  csa_open_loop_gain                                    not run by the sign-off
sf_rlow_chigh_hot_1v9  csa_open_loop_gain                                    not run by the sign-off
sf_rhigh_clow_cold_1v7 csa_open_loop_gain                                    not run by the sign-off
sf_rhigh_clow_cold_1v9 csa_open_loop_gain                                    not run by the sign-off
sf_rhigh_clow_hot_1v7  csa_open_loop_gain                                    not run by the sign-off
sf_rhigh_clow_hot_1v9  csa_open_loop_gain                                    not run by the sign-off
fs_typ_cold_1v7        csa_open_loop_gain, dummy_stability                   not run by the sign-off
fs_typ_hot_1v7         csa_open_loop_gain, noise                             not run by the sign-off
fs_typ_hot_1v9         csa_open_loop_gain                                    not run by the sign-off
fs_low_cold_1v7        csa_open_loop_gain, dummy_stability                   not run by the sign-off
fs_low_cold_1v9        peaking_time                                          not run by the sign-off
fs_low_hot_1v7         csa_open_loop_gain, noise                             not run by the sign-off
fs_low_hot_1v9         csa_open_loop_gain, dummy_stability                   not run by the sign-off
fs_high_cold_1v7       csa_open_loop_gain, dummy_stability                   not run by the sign-off
fs_high_hot_1v7        csa_open_loop_gain, noise                             not run by the sign-off
fs_rlow_chigh_cold_1v7 csa_open_loop_gain, dummy_stability                   not run by the sign-off
fs_rlow_chigh_hot_1v7  csa_open_loop_gain, noise                             not run by the sign-off
fs_rlow_chigh_hot_1v9  csa_open_loop_gain                                    not run by the sign-off
fs_rhigh_clow_cold_1v7 csa_open_loop_gain, dummy_stability                   not run by the sign-off
fs_rhigh_clow_hot_1v7  csa_open_loop_gain, dummy_stability                   not run by the sign-off
====================== ===================================================== =======================

.. end thin extracted

Peaking-time spread
-------------------

The resistors and MIM with temperature take a ratio of 1.763 of the window's
1.857 (2.6 over 1.4 us). The terms below are what the transistors and the supply
add at each end of the grid, each measured as the distance of the end point from
the grid point that differs from it in one axis only, and the opamps' and the
CSA's delays at both ends. The res_high_po width offset follows the transistor
corner, so it is part of the transistor term, and its size for each leg width
is given from the kit's model. The integrators' Rin and Ri are drawn 2.85 um wide
for that reason, and their NMOS mirror is L 4 um so that the opamps' delay moves
less with the supply (note ``channel-peaking-spread``, which also records the
attempts).

.. begin spread extracted

.. end spread extracted

Grid
----

.. begin grid extracted

====================== ========= ============ ============ ============== ========== ======== ============= ============ =========== ============== ============= ========= =========== =====================================================
point                  peak (mV) gain (mV/fC) peaking (us) undershoot (%) swing (mV) ENC (e-) baseline (mV) CSA PM (deg) CSA A0 (dB) dummy PM (deg) int. PM (deg) bias (uA) settle (us) rows missed
====================== ========= ============ ============ ============== ========== ======== ============= ============ =========== ============== ============= ========= =========== =====================================================
tt_typ_cold_1v7        393.4     19.67        1.907        0.00           393.4      315.4    2.6           67.6         81.3        54.1           84.1          4.48      205         none
tt_typ_cold_1v9        399.2     19.96        1.894        0.00           399.2      313.8    9.8           73.2         85.1        64.5           84.5          4.55      135         none
tt_typ_hot_1v7         393.4     19.67        1.988        0.00           393.4      375.6    -4.0          64.6         74.3        48.5           82.6          5.86      177         csa_open_loop_gain
tt_typ_hot_1v9         398.6     19.93        1.974        0.00           398.6      369.1    2.5           69.6         84.2        60.1           82.8          5.93      113         none
tt_low_cold_1v7        440.8     22.04        1.437        0.00           440.8      303.3    2.6           66.5         78.7        47.3           78.8          5.60      134         csa_open_loop_gain
tt_low_cold_1v9        448.5     22.42        1.426        0.00           448.5      300.9    9.8           72.6         84.4        60.6           79.1          5.68      59          none
tt_low_hot_1v7         439.3     21.96        1.505        0.00           439.3      371.5    -4.3          67.8         69.1        45.8           77.5          7.39      112         csa_open_loop_gain
tt_low_hot_1v9         446.1     22.30        1.489        0.00           446.1      354.3    2.1           67.7         81.8        54.0           77.7          7.47      43          none
tt_high_cold_1v7       352.4     17.62        2.437        0.00           352.4      328.7    2.7           68.7         82.6        59.5           88.7          3.76      281         none
tt_high_cold_1v9       357.0     17.85        2.421        0.00           357.0      327.4    9.8           73.6         85.5        67.5           89.2          3.82      218         none
tt_high_hot_1v7        352.9     17.64        2.534        0.00           352.9      388.1    -3.8          63.9         78.2        52.8           87.2          4.90      249         csa_open_loop_gain
tt_high_hot_1v9        357.3     17.87        2.519        0.00           357.3      385.0    2.7           70.7         85.2        64.3           87.3          4.95      191         none
tt_rlow_chigh_cold_1v7 351.6     17.58        1.819        0.00           351.6      326.8    2.6           64.2         78.7        51.5           86.9          5.60      169         csa_open_loop_gain
tt_rlow_chigh_cold_1v9 357.4     17.87        1.807        0.00           357.4      324.8    9.8           71.5         84.4        64.5           87.2          5.68      95          none
tt_rlow_chigh_hot_1v7  351.2     17.56        1.904        0.00           351.2      396.7    -4.3          65.4         69.1        50.1           85.6          7.39      147         csa_open_loop_gain
tt_rlow_chigh_hot_1v9  355.9     17.80        1.887        0.00           355.9      383.5    2.1           66.2         81.8        58.2           85.7          7.47      81          none
tt_rhigh_clow_cold_1v7 442.3     22.11        1.925        0.00           442.3      305.6    2.7           70.3         82.6        55.3           80.7          3.76      236         none
tt_rhigh_clow_cold_1v9 448.1     22.41        1.911        0.00           448.1      304.0    9.8           74.5         85.5        63.8           81.2          3.82      170         none
tt_rhigh_clow_hot_1v7  442.1     22.11        2.001        0.00           442.1      360.4    -3.8          65.9         78.2        48.5           79.2          4.90      205         csa_open_loop_gain
tt_rhigh_clow_hot_1v9  448.1     22.40        1.988        0.00           448.1      356.5    2.7           71.7         85.2        60.4           79.3          4.95      144         none
ss_typ_cold_1v7        393.5     19.67        1.872        0.00           393.5      316.6    8.8           73.5         76.9        58.2           86.0          4.59      199         csa_open_loop_gain
ss_typ_cold_1v9        398.5     19.92        1.859        0.00           398.5      315.3    16.0          75.0         81.6        65.0           86.3          4.65      128         none
ss_typ_hot_1v7         392.9     19.64        1.950        0.00           392.9      374.1    1.7           65.4         75.7        50.4           84.0          6.00      180         csa_open_loop_gain
ss_typ_hot_1v9         398.1     19.91        1.938        0.00           398.1      370.9    8.2           70.7         82.6        61.2           84.0          6.07      112         none
ss_low_cold_1v7        440.2     22.01        1.410        0.00           440.2      304.0    8.7           73.6         74.3        51.9           80.8          5.74      133         csa_open_loop_gain
ss_low_cold_1v9        447.3     22.36        1.400        0.00           447.3      302.3    15.9          75.1         80.3        61.5           81.0          5.82      58          peaking_time
ss_low_hot_1v7         437.5     21.88        1.475        0.00           437.5      364.8    1.5           67.4         70.0        45.9           79.0          7.59      123         csa_open_loop_gain
ss_low_hot_1v9         444.7     22.23        1.462        0.00           444.7      355.9    7.9           69.3         80.4        55.9           79.1          7.67      52          none
ss_high_cold_1v7       352.6     17.63        2.393        0.00           352.6      330.2    8.8           73.5         78.5        62.7           90.5          3.84      273         csa_open_loop_gain
ss_high_cold_1v9       356.5     17.82        2.377        0.00           356.5      329.0    16.1          74.9         82.3        67.7           90.9          3.90      207         none
ss_high_hot_1v7        353.1     17.65        2.487        0.00           353.1      388.7    1.9           65.7         79.1        55.7           88.5          5.01      246         csa_open_loop_gain
ss_high_hot_1v9        357.1     17.86        2.475        0.00           357.1      387.0    8.4           71.5         83.8        65.0           88.5          5.06      184         none
ss_rlow_chigh_cold_1v7 351.5     17.57        1.786        0.00           351.5      328.1    8.7           71.3         74.3        56.2           88.9          5.74      166         csa_open_loop_gain
ss_rlow_chigh_cold_1v9 356.8     17.84        1.773        0.00           356.8      326.5    15.9          73.9         80.3        65.3           89.1          5.82      91          none
ss_rlow_chigh_hot_1v7  350.0     17.50        1.867        0.00           350.0      392.3    1.5           64.9         70.0        50.2           87.0          7.59      154         csa_open_loop_gain
ss_rlow_chigh_hot_1v9  355.2     17.76        1.853        0.00           355.2      385.4    7.9           68.0         80.4        60.0           87.0          7.67      85          none
ss_rhigh_clow_cold_1v7 442.2     22.11        1.891        0.00           442.2      306.6    8.8           75.1         78.5        58.7           82.5          3.84      228         csa_open_loop_gain
ss_rhigh_clow_cold_1v9 447.2     22.36        1.877        0.00           447.2      305.4    16.1          76.0         82.3        64.1           82.8          3.90      161         none
ss_rhigh_clow_hot_1v7  442.1     22.11        1.964        0.00           442.1      360.2    1.9           67.5         79.1        51.4           80.5          5.01      204         csa_open_loop_gain
ss_rhigh_clow_hot_1v9  447.5     22.38        1.952        0.00           447.5      358.1    8.4           72.4         83.8        61.1           80.6          5.06      140         none
ff_typ_cold_1v7        392.6     19.63        1.946        0.00           392.6      314.9    -3.5          64.0         81.3        49.6           81.9          4.38      212         none
ff_typ_cold_1v9        399.3     19.96        1.931        0.00           399.3      312.4    3.7           72.4         86.3        64.0           82.4          4.45      142         none
ff_typ_hot_1v7         392.4     19.62        2.030        0.00           392.4      381.2    -9.8          65.9         71.6        48.1           81.1          5.73      172         csa_open_loop_gain
ff_typ_hot_1v9         397.6     19.88        2.012        0.00           397.6      367.5    -3.5          68.5         83.9        58.5           81.4          5.79      112         none
ff_low_cold_1v7        440.6     22.03        1.467        0.00           440.6      304.2    -3.6          63.4         78.1        43.2           76.5          5.47      134         csa_open_loop_gain, dummy_stability
ff_low_cold_1v9        448.7     22.43        1.455        0.00           448.7      299.6    3.6           71.3         85.7        59.6           76.9          5.55      60          none
ff_low_hot_1v7         438.3     21.92        1.539        0.00           438.3      384.2    -10.1         69.6         67.3        46.7           76.0          7.21      97          csa_open_loop_gain
ff_low_hot_1v9         445.2     22.26        1.519        0.00           445.1      353.4    -3.9          66.4         81.0        51.9           76.2          7.29      27          none
ff_high_cold_1v7       351.5     17.58        2.485        0.00           351.5      327.7    -3.5          65.3         83.0        55.4           86.7          3.68      290         none
ff_high_cold_1v9       357.0     17.85        2.467        0.00           357.0      325.9    3.7           73.1         86.6        67.3           87.2          3.74      228         none
ff_high_hot_1v7        351.9     17.60        2.585        0.00           351.9      389.5    -9.6          63.8         75.3        50.9           85.8          4.79      252         csa_open_loop_gain
ff_high_hot_1v9        356.3     17.82        2.567        0.00           356.3      383.1    -3.2          69.9         85.1        63.3           86.0          4.85      198         none
ff_rlow_chigh_cold_1v7 351.2     17.56        1.857        0.00           351.2      326.8    -3.6          60.9         78.1        47.4           84.6          5.47      172         csa_open_loop_gain
ff_rlow_chigh_cold_1v9 357.4     17.87        1.842        0.00           357.3      323.3    3.6           70.2         85.7        63.5           85.0          5.55      99          none
ff_rlow_chigh_hot_1v7  350.4     17.52        1.945        0.00           350.4      405.9    -10.1         67.2         67.3        51.0           84.1          7.21      138         csa_open_loop_gain, noise
ff_rlow_chigh_hot_1v9  355.0     17.75        1.924        0.00           355.0      382.0    -3.9          64.8         81.0        56.2           84.2          7.29      74          none
ff_rhigh_clow_cold_1v7 441.3     22.07        1.964        0.00           441.3      305.0    -3.5          67.1         83.0        51.0           78.6          3.68      245         none
ff_rhigh_clow_cold_1v9 448.5     22.42        1.949        0.00           448.4      302.8    3.7           73.9         86.6        63.6           79.2          3.74      179         none
ff_rhigh_clow_hot_1v7  440.9     22.05        2.043        0.00           440.9      363.3    -9.6          65.9         75.3        46.5           77.8          4.79      204         csa_open_loop_gain
ff_rhigh_clow_hot_1v9  446.9     22.35        2.026        0.00           446.9      354.9    -3.2          71.0         85.1        59.3           78.0          4.85      146         none
sf_typ_cold_1v7        380.1     19.01        1.935        0.00           380.1      320.9    10.5          93.8         57.9        66.1           86.2          4.44      224         csa_open_loop_gain
sf_typ_cold_1v9        393.5     19.68        1.917        0.00           393.5      315.9    17.7          85.6         67.6        68.4           86.8          4.51      152         csa_open_loop_gain
sf_typ_hot_1v7         392.8     19.64        1.996        0.00           392.8      371.6    3.2           71.7         74.3        56.4           84.7          5.83      208         csa_open_loop_gain
sf_typ_hot_1v9         397.6     19.88        1.985        0.00           397.6      369.9    9.7           74.2         79.9        64.1           84.9          5.89      139         csa_open_loop_gain
sf_low_cold_1v7        418.9     20.95        1.458        0.00           418.9      310.4    10.4          98.6         55.5        61.6           81.4          5.55      157         csa_open_loop_gain
sf_low_cold_1v9        440.2     22.01        1.443        0.00           440.2      303.3    17.6          88.0         65.1        65.8           81.8          5.63      80          csa_open_loop_gain
sf_low_hot_1v7         436.6     21.83        1.508        0.00           436.6      358.4    3.0           72.7         69.2        50.0           79.8          7.35      152         csa_open_loop_gain
sf_low_hot_1v9         444.4     22.22        1.497        0.01           444.4      354.8    9.4           74.0         77.8        60.0           80.0          7.43      79          csa_open_loop_gain
sf_high_cold_1v7       343.2     17.16        2.473        0.00           343.2      333.3    10.5          90.8         59.8        69.2           90.5          3.73      298         csa_open_loop_gain
sf_high_cold_1v9       352.7     17.64        2.451        0.00           352.7      329.3    17.7          84.0         69.5        70.5           91.2          3.79      233         csa_open_loop_gain
sf_high_hot_1v7        353.0     17.65        2.548        0.00           353.0      387.1    3.4           71.9         76.9        61.5           89.2          4.87      272         csa_open_loop_gain
sf_high_hot_1v9        356.5     17.83        2.535        0.00           356.5      385.9    9.8           74.2         81.1        67.1           89.3          4.92      211         none
sf_rlow_chigh_cold_1v7 335.4     16.77        1.845        0.00           335.4      334.6    10.4          94.5         55.5        65.4           89.5          5.55      190         conversion_gain, csa_open_loop_gain, function_corners
sf_rlow_chigh_cold_1v9 351.2     17.56        1.827        0.00           351.2      327.6    17.6          85.9         65.1        69.2           89.9          5.63      114         csa_open_loop_gain
sf_rlow_chigh_hot_1v7  349.1     17.46        1.908        0.00           349.1      387.1    3.0           70.1         69.2        54.3           87.9          7.35      183         csa_open_loop_gain
sf_rlow_chigh_hot_1v9  354.8     17.74        1.897        0.00           354.8      384.2    9.4           72.6         77.8        63.9           88.0          7.43      110         csa_open_loop_gain
sf_rhigh_clow_cold_1v7 430.2     21.51        1.955        0.00           430.2      309.5    10.5          93.7         59.8        65.7           82.6          3.73      254         csa_open_loop_gain
sf_rhigh_clow_cold_1v9 442.7     22.13        1.938        0.01           442.7      305.8    17.7          85.7         69.5        67.2           83.2          3.79      186         csa_open_loop_gain
sf_rhigh_clow_hot_1v7  442.3     22.11        2.012        0.00           442.3      358.7    3.4           73.5         76.9        57.4           81.1          4.87      232         csa_open_loop_gain
sf_rhigh_clow_hot_1v9  446.9     22.35        2.001        0.01           446.9      357.3    9.8           75.2         81.1        63.4           81.4          4.92      167         none
fs_typ_cold_1v7        393.0     19.65        1.897        0.00           393.0      321.3    -5.6          61.6         76.4        43.0           80.8          4.52      179         csa_open_loop_gain, dummy_stability
fs_typ_cold_1v9        399.2     19.96        1.879        0.00           399.2      313.1    1.5           69.0         87.2        59.6           81.1          4.59      110         none
fs_typ_hot_1v7         389.0     19.45        1.996        0.00           389.0      410.3    -12.0         70.1         66.6        50.0           80.3          5.90      116         csa_open_loop_gain, noise
fs_typ_hot_1v9         394.3     19.72        1.969        0.00           394.3      369.9    -5.9          64.5         81.3        52.4           80.5          5.97      54          none
fs_low_cold_1v7        441.2     22.06        1.434        0.00           441.2      317.9    -5.7          64.8         72.0        40.9           75.2          5.65      91          csa_open_loop_gain, dummy_stability
fs_low_cold_1v9        447.8     22.39        1.417        0.00           447.8      300.6    1.5           66.9         86.2        53.7           75.4          5.73      16          none
fs_low_hot_1v7         433.6     21.68        1.515        0.00           433.6      424.9    -12.3         73.8         63.9        49.5           75.0          7.44      38          csa_open_loop_gain, noise
fs_low_hot_1v9         441.6     22.08        1.489        0.00           441.6      358.8    -6.3          64.4         76.6        46.7           75.2          7.53      4           csa_open_loop_gain
fs_high_cold_1v7       351.6     17.58        2.419        0.00           351.6      331.2    -5.6          60.6         79.4        46.8           85.8          3.79      263         csa_open_loop_gain
fs_high_cold_1v9       357.4     17.87        2.399        0.00           357.4      326.6    1.5           70.3         87.6        63.9           86.1          3.85      200         none
fs_high_hot_1v7        349.6     17.48        2.537        0.00           349.6      408.1    -11.8         66.9         69.3        50.8           85.0          4.93      206         csa_open_loop_gain, noise
fs_high_hot_1v9        353.7     17.68        2.510        0.00           353.7      384.9    -5.6          66.0         83.7        57.9           85.1          4.98      157         none
fs_rlow_chigh_cold_1v7 352.3     17.61        1.814        0.00           352.3      337.5    -5.7          62.1         72.0        45.0           83.3          5.65      136         csa_open_loop_gain, dummy_stability
fs_rlow_chigh_cold_1v9 356.9     17.85        1.795        0.00           356.9      324.3    1.5           65.5         86.2        57.9           83.5          5.73      63          none
fs_rlow_chigh_hot_1v7  347.4     17.37        1.912        0.00           347.4      438.9    -12.3         71.4         63.9        53.8           83.1          7.44      87          csa_open_loop_gain, noise
fs_rlow_chigh_hot_1v9  352.6     17.63        1.886        0.00           352.6      386.7    -6.3          62.4         76.6        51.0           83.2          7.53      11          csa_open_loop_gain
fs_rhigh_clow_cold_1v7 440.9     22.04        1.912        0.00           440.9      309.4    -5.6          63.0         79.4        42.6           77.7          3.79      215         csa_open_loop_gain, dummy_stability
fs_rhigh_clow_cold_1v9 448.4     22.42        1.894        0.00           448.4      303.3    1.5           71.3         87.6        59.9           78.1          3.85      148         none
fs_rhigh_clow_hot_1v7  437.1     21.86        2.007        0.00           437.1      386.9    -11.8         69.3         69.3        46.5           77.0          4.93      147         csa_open_loop_gain
fs_rhigh_clow_hot_1v9  443.1     22.16        1.981        0.00           443.1      356.6    -5.6          67.4         83.7        53.7           77.2          4.98      93          none
====================== ========= ============ ============ ============== ========== ======== ============= ============ =========== ============== ============= ========= =========== =====================================================

.. end grid extracted
