Crossings
=========

The specification's ranges allow every transistor corner (tt, ss, ff, sf and fs)
with resistors and MIM each low, typical or high, at 1.7 and 1.9 V and at -20 and
85 C. The grid below covers five transistor corners, five passive pairs (both
typical, both low, both high, resistors low with MIM high, and the reverse), both
supplies and both temperatures, 100 points in all. A point is named by those four
choices, so ``ss_low_cold_1v9`` is ss transistors with low resistors and MIM at
-20 C and 1.9 V.

Every point is run in both shaping modes. The slow mode (fast pin low) is the
specification's 2 us peaking time, and the fast mode (fast pin high) peaks at
about 1 us. Each mode has its own rows in the sign-off, and a row carrying
``at = {fast = 1}`` is a fast row. A slow row is judged on slow-mode figures only
and a fast row on fast-mode figures only.

Running the grid
----------------

``make crossings`` writes benches/crossings.toml from the axes in
nephos/crossings.py. That file includes signoff/nephos.toml, so it carries the
sign-off's rows of both modes, and a grid point that is also a corner of the
sign-off must agree with it. The target then runs the pulse, noise, baseline,
csa_loop, dummy_loop, integrator_loop, startup and mode_change testbenches at
every point through ``signoff sim``, with the drawn core as extracted, in two
calls:

- The first call runs every testbench in the slow mode and, for the testbenches
  that a fast row reads (pulse, noise and integrator_loop), in the fast mode too.
  The sign-off judges each row here in its own mode.
- The second call runs the remaining testbenches with ``--at fast=1``, so that
  the fast mode's grid has every column. Its verdicts are on fast-mode figures of
  slow rows and are not used.

The baseline is taken without mismatch, so its column is the nominal offset and
no row is judged on it. The target writes the tables below for each mode, and it
fails when its count of points outside a row differs from the count that the
sign-off prints for that row in its own mode. The mode_change testbench drives
the pin itself, so it runs once, in the first call. The grid is not part of CI.
``python -m nephos.crossings --reuse`` writes the tables again from the logs
that the last run left in build/crossings, for a change of the sign-off's
corners that leaves the design alone, and ``--resume`` runs again, at every
point, a testbench that lost a run.

The tables below come from one grid run on the circuits of commit dc769d1, which
are those of commit 6e75bfe. Its fast-mode integrator_loop runs lost six points
to the machine's memory while a sign-off ran beside them, so ``--resume`` ran
that column again at every point. Part of that second column ran after the
testbench went from 20 to 10 frequencies a decade, which moves the phase
margins by less than 0.1 degree (78.29 against 78.37 degrees at tt).

To try a change on a few points, give the points and another document, so that
the committed tables stay as they are::

    build/venv/bin/python -m nephos.crossings --points ss_low_cold_1v9,ff_high_hot_1v7 \
        -j 2 --out build/crossings_subset --document build/crossings_subset.rst

Worst points
------------

The margin is the distance to the nearer limit, in % of that limit, or in degrees
for a phase margin. A row held at typical only, a stretch row and the mismatch
rows are not listed.

Slow mode
~~~~~~~~~

.. begin worst extracted

Made by ``make crossings`` at commit dc769d1-dirty on 2026-12-25, extracted core, slow mode.

============================ ================================ =================== ====================== ======== ======== ==============
row                          figure                           limit               worst point            value    margin   points outside
============================ ================================ =================== ====================== ======== ======== ==============
function_corners             pulse.peak_mv                    340 to 460 mV       sf_rlow_chigh_hot_1v7  348.1    2.37 %   0
conversion_gain              pulse.gain_mv_per_fc             17 to 23 mV/fC      sf_rlow_chigh_hot_1v7  17.4     2.37 %   0
peaking_time                 pulse.peaking_us                 1.4 to 2.6 us       ff_high_hot_1v7        2.564    1.38 %   0
noise                        noise.enc_e                      at most 400 e- rms  ss_high_hot_1v7        389.8    2.54 %   0
undershoot                   pulse.undershoot_pct             at most 1 % of peak sf_low_hot_1v9         0.009485 99.05 %  0
stage_swing                  pulse.max_stage_swing_mv         at most 500 mV      ff_low_cold_1v9        446.5    10.70 %  0
csa_stability                csa_loop.phase_margin_deg        at least 45 deg     sf_rlow_chigh_cold_1v9 69.24    24.2 deg 0
dummy_stability              dummy_loop.phase_margin_deg      at least 45 deg     sf_rhigh_clow_cold_1v7 48.65    3.6 deg  0
integrator_stability         integrator_loop.phase_margin_deg at least 45 deg     fs_low_hot_1v7         70.24    25.2 deg 0
bias_startup                 startup.bias_ua                  at least 1 uA       ff_high_cold_1v7       3.716    271.60 % 0
channel_startup              startup.settle_us                at most 500 us      sf_high_cold_1v7       271.9    45.61 %  0
csa_open_loop_gain           csa_loop.loop_gain_csa_db        at least 80 dB      sf_low_hot_1v7         67.77    -15.29 % 49
csa_stability_small_detector csa_loop.phase_margin_cdet2p_deg at least 45 deg     sf_rlow_chigh_cold_1v9 47.88    2.9 deg  0
sink_margin                  pulse.sink_margin_pct            at least 20 %       sf_rhigh_clow_cold_1v7 31       55.01 %  0
mode_change                  mode_change.settle_4mv_us        at most 20 us       sf_high_hot_1v9        7.521    62.39 %  0
============================ ================================ =================== ====================== ======== ======== ==============

The smallest detector that keeps 45 degrees of CSA phase margin is largest at sf_rlow_chigh_cold_1v9, 1.46 pF. The nominal baseline, without mismatch, is largest at sf_rhigh_clow_cold_1v9, 17.9 mV.

.. end worst extracted

Against the plan's goals for the grid, the peaking time and the conversion gain
keep more than 1% of their windows at both ends, and the CSA and dummy loops
stay above 45 degrees. The noise goal of 380 e- is not reached, with the worst
point in the table above. It needs a smaller Cf, which means a new unit for Cf
and for the 46 Cpz units of the drawn core, and that was not tried. The CSA
open-loop gain row stays open with its three recorded attempts
(signoff/pending).

Fast mode
~~~~~~~~~

.. begin worst fast extracted

Made by ``make crossings`` at commit dc769d1-dirty on 2026-12-25, extracted core, fast mode.

========================= ================================ =================== ====================== ======== ======== ==============
row                       figure                           limit               worst point            value    margin   points outside
========================= ================================ =================== ====================== ======== ======== ==============
conversion_gain_fast      pulse.gain_mv_per_fc             17 to 23 mV/fC      fs_low_cold_1v9        22.55    1.94 %   0
peaking_time_fast         pulse.peaking_us                 0.7 to 1.3 us       fs_low_cold_1v9        0.7108   1.54 %   0
undershoot_fast           pulse.undershoot_pct             at most 1 % of peak sf_low_hot_1v7         0.003763 99.62 %  0
stage_swing_fast          pulse.max_stage_swing_mv         at most 500 mV      fs_low_cold_1v9        451.1    9.79 %   0
sink_margin_fast          pulse.sink_margin_pct            at least 20 %       sf_rhigh_clow_cold_1v7 23.42    17.11 %  0
noise_fast                noise.enc_e                      at most 450 e- rms  ss_high_hot_1v7        375.3    16.60 %  0
integrator_stability_fast integrator_loop.phase_margin_deg at least 45 deg     fs_low_hot_1v9         63.49    18.5 deg 0
========================= ================================ =================== ====================== ======== ======== ==============

The smallest detector that keeps 45 degrees of CSA phase margin is largest at sf_rlow_chigh_cold_1v9, 1.40 pF. The nominal baseline, without mismatch, is largest at sf_rlow_chigh_cold_1v9, 26.0 mV.

.. end worst fast extracted

Thin points
-----------

Each grid point where a row comes within 2% of its limit (3 degrees for a phase
margin) must be a corner of the sign-off, so that CI judges the row there. The
slow rows run at every corner of the sign-off. The fast rows run at the
specification's five corners and at the fast mode's own thin points, which
their lists of corners in signoff/nephos.toml name, because the slow mode's
thin points are not thin in the fast mode. The tables give the corner of
signoff/nephos.toml or of its includes that matches each point and that every
thin row there is judged at.

Slow mode
~~~~~~~~~

.. begin thin extracted

====================== ============================ ======================
point                  rows within 2 % (3 deg)      sign-off corner
====================== ============================ ======================
tt_rlow_chigh_cold_1v9 csa_stability_small_detector tt_rlow_chigh_cold_1v9
ss_low_cold_1v9        peaking_time                 ss_low_cold_1v9
ss_rlow_chigh_cold_1v9 csa_stability_small_detector ss_rlow_chigh_cold_1v9
ff_high_hot_1v7        peaking_time                 ff_high_hot_1v7
ff_high_hot_1v9        peaking_time                 ff_high_hot_1v9
sf_high_hot_1v7        peaking_time                 sf_high_hot_1v7
sf_rlow_chigh_cold_1v9 csa_stability_small_detector sf_rlow_chigh_cold_1v9
fs_low_cold_1v9        peaking_time                 fs_low_cold_1v9
====================== ============================ ======================

Open rows of signoff/pending, not counted here: array_function_corners, array_function_typical, csa_open_loop_gain, logic_bench, logic_hold_slack, logic_reset, logic_route, logic_setup_slack, peak_hold_stability, readout_stability.

.. end thin extracted

Fast mode
~~~~~~~~~

.. begin thin fast extracted

=============== ======================================= ===============
point           rows within 2 % (3 deg)                 sign-off corner
=============== ======================================= ===============
tt_low_cold_1v9 peaking_time_fast                       tt_low_cold_1v9
ss_low_cold_1v9 peaking_time_fast                       ss_low_cold_1v9
fs_low_cold_1v9 conversion_gain_fast, peaking_time_fast fs_low_cold_1v9
=============== ======================================= ===============

Open rows of signoff/pending, not counted here: array_function_corners, array_function_typical, csa_open_loop_gain, logic_bench, logic_hold_slack, logic_reset, logic_route, logic_setup_slack, peak_hold_stability, readout_stability.

.. end thin fast extracted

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

``make spread`` gives the same terms for the fast mode at its own ends, against
its own window of 0.7 to 1.3 us. It takes each mode's shortest and longest
peaking time from the last grid run, because the two modes do not end at the
same points.

Slow mode
~~~~~~~~~

.. begin spread extracted

Made by ``make spread`` at commit dc769d1-dirty on 2026-12-25, extracted core, slow mode, ratio 1.8032 against 1.8571.

==================================================================================== ============================ ============================
term                                                                                 short end                    long end
==================================================================================== ============================ ============================
span                                                                                 1.4220 us at ss_low_cold_1v9 2.5642 us at ff_high_hot_1v7
margin to the window                                                                 1.57 %                       1.38 %
supply, 1.7 against 1.9 V                                                            +0.58 %                      +0.38 %
transistor corner with the leg width, against tt                                     +0.68 %                      +0.72 %
integrator crossover delay, sum of 1/(2 pi f)                                        113.4 ns                     183.5 ns
CSA 10 to 90 % rise                                                                  17.9 ns                      21.8 ns
res_high_po width offset at w 0.35 um (Rf), kit formula                              -3.26 % of R at ss           +3.49 % at ff
res_high_po width offset at w 0.69 um (Rpz, Rz), kit formula                         -1.57 % of R at ss           +1.62 % at ff
res_high_po width offset at w 2.85 um (Rin, Ri, divider, bias resistor), kit formula -0.38 % of R at ss           +0.39 % at ff
==================================================================================== ============================ ============================

.. end spread extracted

Fast mode
~~~~~~~~~

.. begin spread fast extracted

Made by ``make spread`` at commit dc769d1-dirty on 2026-12-25, extracted core, fast mode, ratio 1.7808 against 1.8571.

==================================================================================== ============================ ============================
term                                                                                 short end                    long end
==================================================================================== ============================ ============================
span                                                                                 0.7108 us at fs_low_cold_1v9 1.2658 us at sf_high_hot_1v7
margin to the window                                                                 1.54 %                       2.63 %
supply, 1.7 against 1.9 V                                                            +1.02 %                      +0.61 %
transistor corner with the leg width, against tt                                     +0.32 %                      +0.38 %
integrator crossover delay, sum of 1/(2 pi f)                                        69.9 ns                      95.8 ns
CSA 10 to 90 % rise                                                                  18.5 ns                      25.4 ns
res_high_po width offset at w 0.35 um (Rf), kit formula                              -3.26 % of R at ss           +3.49 % at ff
res_high_po width offset at w 0.69 um (Rpz, Rz), kit formula                         -1.57 % of R at ss           +1.62 % at ff
res_high_po width offset at w 2.85 um (Rin, Ri, divider, bias resistor), kit formula -0.38 % of R at ss           +0.39 % at ff
==================================================================================== ============================ ============================

.. end spread fast extracted

Grid
----

Slow mode
~~~~~~~~~

.. begin grid extracted

====================== ========= ============ ============ ============== ========== =============== ======== ============= ============ =========== ============== =============== ============= ========= =========== ================ ==================
point                  peak (mV) gain (mV/fC) peaking (us) undershoot (%) swing (mV) sink margin (%) ENC (e-) baseline (mV) CSA PM (deg) CSA A0 (dB) dummy PM (deg) least Cdet (pF) int. PM (deg) bias (uA) settle (us) mode change (us) rows missed
====================== ========= ============ ============ ============== ========== =============== ======== ============= ============ =========== ============== =============== ============= ========= =========== ================ ==================
tt_typ_cold_1v7        393.1     19.66        1.914        0.00           393.1      65.3            317.0    2.7           70.6         79.3        51.6           1.3             79.5          4.49      181         5.3              csa_open_loop_gain
tt_typ_cold_1v9        396.2     19.81        1.903        0.00           396.2      66.4            315.6    10.0          70.2         82.3        52.2           1.3             79.7          4.55      115         5.4              none
tt_typ_hot_1v7         394.6     19.73        1.994        0.00           394.6      134.1           370.8    -4.0          73.7         77.8        59.0           1.0             77.9          5.85      184         5.6              csa_open_loop_gain
tt_typ_hot_1v9         397.4     19.87        1.986        0.00           397.4      134.5           369.5    2.6           73.2         82.0        59.5           1.0             78.0          5.92      120         5.7              none
tt_low_cold_1v7        441.0     22.05        1.440        0.00           441.0      56.4            304.0    2.6           71.5         78.0        49.4           1.1             74.4          5.62      120         4.0              csa_open_loop_gain
tt_low_cold_1v9        445.1     22.25        1.432        0.00           445.1      57.3            302.6    9.9           70.6         82.3        50.0           1.2             74.5          5.70      51          4.1              none
tt_low_hot_1v7         440.1     22.00        1.504        0.00           440.1      124.8           356.1    -4.5          75.8         73.2        57.0           1.0             73.0          7.39      137         4.1              csa_open_loop_gain
tt_low_hot_1v9         445.3     22.26        1.497        0.00           445.3      124.1           354.3    2.2           73.9         81.0        57.6           1.0             73.1          7.47      69          4.3              none
tt_high_cold_1v7       351.9     17.59        2.447        0.00           351.9      77.3            330.6    2.7           70.0         79.7        53.8           1.4             84.0          3.76      256         6.8              csa_open_loop_gain
tt_high_cold_1v9       354.5     17.72        2.433        0.00           354.5      78.4            329.2    10.0          69.8         82.2        54.4           1.4             84.3          3.82      195         7.0              none
tt_high_hot_1v7        353.9     17.69        2.546        0.00           353.9      149.5           386.6    -3.7          72.9         79.4        60.9           1.0             82.4          4.88      244         7.1              csa_open_loop_gain
tt_high_hot_1v9        356.0     17.80        2.536        0.00           356.0      149.9           385.5    2.8           72.7         82.3        61.4           1.0             82.5          4.94      186         7.3              none
tt_rlow_chigh_cold_1v7 352.5     17.62        1.823        0.00           352.5      98.7            326.9    2.6           70.0         78.0        54.1           1.3             82.4          5.62      152         5.1              csa_open_loop_gain
tt_rlow_chigh_cold_1v9 355.5     17.77        1.813        0.00           355.5      99.5            325.6    9.9           69.3         82.3        54.8           1.4             82.5          5.70      82          5.2              none
tt_rlow_chigh_hot_1v7  352.2     17.61        1.905        0.00           352.2      185.2           384.6    -4.5          74.4         73.2        61.6           1.0             81.0          7.39      165         5.3              csa_open_loop_gain
tt_rlow_chigh_hot_1v9  355.8     17.79        1.897        0.00           355.8      184.2           383.0    2.2           73.0         81.0        62.3           1.0             81.0          7.47      97          5.5              none
tt_rhigh_clow_cold_1v7 440.4     22.02        1.934        0.00           440.4      39.4            308.7    2.7           71.6         79.7        49.1           1.1             76.1          3.76      209         5.3              csa_open_loop_gain
tt_rhigh_clow_cold_1v9 443.9     22.19        1.922        0.00           443.9      40.6            307.1    10.0          71.2         82.2        49.7           1.2             76.4          3.82      147         5.5              none
tt_rhigh_clow_hot_1v7  442.7     22.13        2.010        0.00           442.7      96.3            359.0    -3.7          74.0         79.4        56.2           1.0             74.4          4.88      204         5.6              csa_open_loop_gain
tt_rhigh_clow_hot_1v9  445.5     22.27        2.001        0.00           445.5      97.1            357.7    2.8           73.7         82.3        56.7           1.0             74.6          4.94      144         5.7              none
ss_typ_cold_1v7        391.6     19.58        1.901        0.00           391.6      64.3            319.5    8.9           70.6         78.4        51.2           1.3             81.3          4.55      175         5.4              csa_open_loop_gain
ss_typ_cold_1v9        394.8     19.74        1.891        0.00           394.8      65.4            318.1    16.3          70.3         81.2        52.1           1.3             81.3          4.61      108         5.5              none
ss_typ_hot_1v7         392.9     19.64        1.980        0.00           392.8      133.4           373.8    1.7           73.7         76.6        58.4           1.0             79.1          5.93      181         5.7              csa_open_loop_gain
ss_typ_hot_1v9         395.8     19.79        1.973        0.00           395.8      133.6           372.6    8.4           73.2         80.9        59.2           1.0             79.2          5.99      115         5.8              none
ss_low_cold_1v7        438.6     21.93        1.430        0.00           438.6      56.3            306.4    8.8           71.7         76.7        49.0           1.1             76.5          5.70      118         4.1              csa_open_loop_gain
ss_low_cold_1v9        443.1     22.16        1.422        0.00           443.1      57.1            304.9    16.1          70.7         81.2        49.9           1.2             76.3          5.78      48          4.1              none
ss_low_hot_1v7         436.2     21.81        1.494        0.01           436.2      126.0           359.3    1.3           76.5         70.8        56.5           1.0             74.3          7.50      137         4.3              csa_open_loop_gain
ss_low_hot_1v9         442.6     22.13        1.486        0.01           442.6      124.7           357.2    8.0           73.9         79.6        57.2           1.0             74.3          7.58      68          4.3              csa_open_loop_gain
ss_high_cold_1v7       350.7     17.53        2.432        0.00           350.7      75.4            333.2    9.0           70.0         79.0        53.4           1.4             85.6          3.81      247         6.9              csa_open_loop_gain
ss_high_cold_1v9       353.3     17.67        2.418        0.00           353.3      76.5            331.9    16.4          70.0         81.1        54.3           1.4             85.8          3.87      184         7.1              none
ss_high_hot_1v7        352.8     17.64        2.529        0.00           352.8      147.5           389.8    2.0           72.7         78.6        60.3           1.0             83.5          4.94      238         7.3              csa_open_loop_gain
ss_high_hot_1v9        354.9     17.75        2.520        0.00           354.9      147.8           388.7    8.7           72.6         81.4        61.1           1.0             83.6          5.00      178         7.4              none
ss_rlow_chigh_cold_1v7 351.0     17.55        1.811        0.00           351.0      97.9            329.6    8.8           70.0         76.7        53.7           1.3             84.4          5.70      148         5.2              csa_open_loop_gain
ss_rlow_chigh_cold_1v9 354.2     17.71        1.801        0.00           354.2      98.6            328.2    16.1          69.4         81.2        54.6           1.4             84.3          5.78      77          5.3              none
ss_rlow_chigh_hot_1v7  349.6     17.48        1.892        0.00           349.6      185.6           388.2    1.3           74.9         70.8        61.1           1.0             82.3          7.50      164         5.4              csa_open_loop_gain
ss_rlow_chigh_hot_1v9  354.0     17.70        1.884        0.00           354.0      183.9           386.3    8.0           72.9         79.6        61.9           1.0             82.3          7.58      94          5.5              csa_open_loop_gain
ss_rhigh_clow_cold_1v7 438.7     21.93        1.922        0.00           438.7      38.4            311.0    9.0           71.6         79.0        48.7           1.1             77.7          3.81      200         5.5              csa_open_loop_gain
ss_rhigh_clow_cold_1v9 442.1     22.11        1.910        0.00           442.1      39.6            309.5    16.4          71.4         81.1        49.7           1.1             77.8          3.87      137         5.6              none
ss_rhigh_clow_hot_1v7  441.0     22.05        1.997        0.01           441.0      95.4            361.7    2.0           73.9         78.6        55.7           1.0             75.6          4.94      199         5.7              csa_open_loop_gain
ss_rhigh_clow_hot_1v9  443.9     22.20        1.988        0.01           443.9      96.1            360.5    8.7           73.7         81.4        56.4           1.0             75.7          5.00      137         5.8              none
ff_typ_cold_1v7        394.3     19.71        1.927        0.00           394.3      66.3            314.6    -3.4          70.8         79.6        52.2           1.2             77.6          4.43      188         5.1              csa_open_loop_gain
ff_typ_cold_1v9        397.3     19.86        1.917        0.00           397.3      67.4            313.2    3.8           70.5         82.4        52.9           1.2             77.9          4.49      124         5.3              none
ff_typ_hot_1v7         394.8     19.74        2.009        0.00           394.8      135.9           367.8    -9.9          74.0         78.4        59.7           1.0             76.7          5.78      190         5.3              csa_open_loop_gain
ff_typ_hot_1v9         397.4     19.87        2.001        0.00           397.4      136.3           366.6    -3.4          73.6         82.1        60.2           1.0             76.9          5.84      127         5.6              none
ff_low_cold_1v7        442.7     22.13        1.451        0.00           442.7      56.6            301.8    -3.5          71.6         78.6        50.1           1.0             72.4          5.54      123         3.8              csa_open_loop_gain
ff_low_cold_1v9        446.5     22.32        1.443        0.00           446.5      57.5            300.4    3.7           70.9         82.4        50.7           1.1             72.6          5.62      56          4.0              none
ff_low_hot_1v7         441.3     22.07        1.515        0.00           441.3      125.0           353.1    -10.4         75.6         74.7        57.7           1.0             71.7          7.28      139         4.0              csa_open_loop_gain
ff_low_hot_1v9         445.8     22.29        1.508        0.00           445.8      124.8           351.6    -3.8          74.3         81.3        58.3           1.0             71.9          7.36      72          4.2              none
ff_high_cold_1v7       352.7     17.64        2.464        0.00           352.7      79.0            327.9    -3.4          70.3         80.0        54.4           1.3             82.3          3.72      265         6.6              csa_open_loop_gain
ff_high_cold_1v9       355.3     17.77        2.450        0.00           355.3      80.1            326.6    3.8           70.2         82.3        55.1           1.3             82.6          3.77      206         6.8              none
ff_high_hot_1v7        353.8     17.69        2.564        0.00           353.8      152.4           383.4    -9.5          73.2         79.7        61.5           1.0             81.2          4.83      252         6.8              csa_open_loop_gain
ff_high_hot_1v9        355.9     17.79        2.555        0.00           355.9      152.8           382.4    -3.1          73.1         82.3        62.0           1.0             81.4          4.88      196         7.1              none
ff_rlow_chigh_cold_1v7 353.6     17.68        1.837        0.00           353.6      99.5            324.2    -3.5          70.1         78.6        54.8           1.3             80.3          5.54      156         4.9              csa_open_loop_gain
ff_rlow_chigh_cold_1v9 356.4     17.82        1.827        0.00           356.4      100.3           323.0    3.7           69.7         82.4        55.4           1.4             80.6          5.62      88          5.1              none
ff_rlow_chigh_hot_1v7  352.9     17.64        1.919        0.00           352.9      186.6           381.2    -10.4         74.3         74.7        62.2           1.0             79.6          7.28      168         5.1              csa_open_loop_gain
ff_rlow_chigh_hot_1v9  356.0     17.80        1.911        0.00           356.0      185.9           379.8    -3.8          73.4         81.3        62.9           1.0             79.8          7.36      101         5.3              none
ff_rhigh_clow_cold_1v7 441.8     22.09        1.947        0.00           441.8      40.3            306.5    -3.4          71.8         80.0        49.8           1.0             74.4          3.72      218         5.2              csa_open_loop_gain
ff_rhigh_clow_cold_1v9 445.2     22.26        1.935        0.00           445.2      41.5            304.9    3.8           71.5         82.3        50.4           1.1             74.7          3.77      157         5.3              none
ff_rhigh_clow_hot_1v7  442.8     22.14        2.024        0.00           442.8      98.1            356.2    -9.5          74.3         79.7        56.9           1.0             73.3          4.83      212         5.4              csa_open_loop_gain
ff_rhigh_clow_hot_1v9  445.5     22.28        2.016        0.00           445.5      98.9            355.0    -3.1          74.1         82.3        57.4           1.0             73.5          4.88      153         5.6              none
sf_typ_cold_1v7        390.9     19.55        1.928        0.00           390.9      55.8            318.0    10.6          70.8         77.7        51.2           1.2             82.9          4.45      200         5.5              csa_open_loop_gain
sf_typ_cold_1v9        394.7     19.74        1.916        0.00           394.7      56.7            316.4    17.8          70.1         81.6        51.8           1.3             82.6          4.51      131         5.6              none
sf_typ_hot_1v7         392.6     19.63        2.002        0.00           392.6      123.9           371.8    3.3           74.3         75.4        58.7           1.0             80.4          5.81      205         5.7              csa_open_loop_gain
sf_typ_hot_1v9         396.2     19.81        1.994        0.00           396.2      123.8           370.3    9.9           73.2         81.0        59.2           1.0             80.4          5.88      137         5.9              none
sf_low_cold_1v7        437.4     21.87        1.450        0.00           437.4      48.5            305.2    10.5          72.5         75.2        49.1           1.0             78.4          5.57      139         4.1              csa_open_loop_gain
sf_low_cold_1v9        443.2     22.16        1.441        0.00           443.2      48.9            303.4    17.7          70.6         81.4        49.6           1.2             77.8          5.65      66          4.2              none
sf_low_hot_1v7         433.9     21.69        1.510        0.01           433.9      117.8           358.1    3.0           78.5         67.8        57.1           1.0             75.6          7.34      158         4.3              csa_open_loop_gain
sf_low_hot_1v9         442.9     22.14        1.502        0.01           442.8      115.3           355.1    9.5           74.0         79.6        57.4           1.0             75.6          7.42      86          4.4              csa_open_loop_gain
sf_high_cold_1v7       350.2     17.51        2.467        0.00           350.2      66.2            331.6    10.7          70.1         78.5        53.3           1.3             86.9          3.73      272         7.1              csa_open_loop_gain
sf_high_cold_1v9       353.2     17.66        2.452        0.00           353.2      67.2            330.1    17.9          69.7         81.6        53.9           1.4             86.8          3.79      210         7.2              none
sf_high_hot_1v7        352.8     17.64        2.557        0.00           352.8      137.2           387.5    3.5           73.0         77.9        60.5           1.0             84.7          4.85      263         7.4              csa_open_loop_gain
sf_high_hot_1v9        355.2     17.76        2.547        0.00           355.2      137.5           386.2    10.1          72.6         81.6        61.0           1.0             84.8          4.91      203         7.5              none
sf_rlow_chigh_cold_1v7 350.0     17.50        1.835        0.00           350.0      87.9            328.1    10.5          70.7         75.2        53.8           1.2             86.2          5.57      171         5.2              csa_open_loop_gain
sf_rlow_chigh_cold_1v9 354.0     17.70        1.824        0.00           354.0      88.3            326.4    17.7          69.2         81.4        54.3           1.5             85.7          5.65      98          5.3              none
sf_rlow_chigh_hot_1v7  348.1     17.40        1.913        0.00           348.1      174.9           386.6    3.0           76.6         67.8        61.7           1.0             83.6          7.34      186         5.5              csa_open_loop_gain
sf_rlow_chigh_hot_1v9  354.2     17.71        1.903        0.00           354.2      172.0           383.8    9.5           73.0         79.6        62.0           1.0             83.5          7.42      114         5.6              csa_open_loop_gain
sf_rhigh_clow_cold_1v7 438.4     21.92        1.951        0.00           438.4      31.0            309.7    10.7          71.7         78.5        48.6           1.1             79.2          3.73      226         5.6              csa_open_loop_gain
sf_rhigh_clow_cold_1v9 442.4     22.12        1.938        0.00           442.4      32.1            308.0    17.9          71.1         81.6        49.3           1.2             79.0          3.79      162         5.7              none
sf_rhigh_clow_hot_1v7  441.1     22.05        2.019        0.01           441.1      87.4            359.9    3.5           74.2         77.9        55.9           1.0             76.8          4.85      224         5.8              csa_open_loop_gain
sf_rhigh_clow_hot_1v9  444.5     22.22        2.010        0.01           444.5      87.9            358.5    10.1          73.6         81.6        56.4           1.0             76.9          4.91      161         5.9              none
fs_typ_cold_1v7        394.4     19.72        1.903        0.00           394.4      75.1            316.1    -5.7          70.5         80.3        52.0           1.3             75.7          4.52      162         5.0              none
fs_typ_cold_1v9        397.1     19.86        1.893        0.00           397.1      76.2            314.8    1.6           70.3         82.8        52.7           1.3             76.0          4.59      100         5.2              none
fs_typ_hot_1v7         392.3     19.62        1.990        0.00           392.3      148.0           370.0    -12.5         73.6         79.0        59.2           1.0             75.3          5.89      168         5.2              csa_open_loop_gain
fs_typ_hot_1v9         394.6     19.73        1.983        0.00           394.6      148.5           368.9    -5.9          73.4         82.2        59.9           1.0             75.5          5.95      107         5.5              none
fs_low_cold_1v7        442.8     22.14        1.433        0.00           442.8      64.7            303.1    -5.8          71.2         79.6        49.8           1.1             70.3          5.67      101         3.7              csa_open_loop_gain
fs_low_cold_1v9        446.1     22.31        1.425        0.00           446.1      65.8            301.8    1.5           70.7         82.8        50.5           1.2             70.5          5.75      38          3.9              none
fs_low_hot_1v7         438.9     21.95        1.501        0.00           438.9      136.3           355.0    -13.1         74.7         76.0        56.9           1.0             70.2          7.44      119         3.9              csa_open_loop_gain
fs_low_hot_1v9         442.6     22.13        1.495        0.00           442.6      136.4           353.7    -6.4          74.1         81.4        58.0           1.0             70.4          7.52      56          4.1              none
fs_high_cold_1v7       352.9     17.64        2.432        0.00           352.9      88.6            329.6    -5.6          70.1         80.5        54.2           1.3             80.5          3.79      238         6.4              none
fs_high_cold_1v9       355.2     17.76        2.419        0.00           355.2      89.7            328.4    1.6           70.0         82.6        54.9           1.4             80.8          3.85      179         6.7              none
fs_high_hot_1v7        351.5     17.57        2.540        0.00           351.5      165.5           385.9    -12.1         73.0         80.1        61.2           1.0             80.0          4.92      230         6.7              none
fs_high_hot_1v9        353.3     17.67        2.531        0.00           353.3      165.9           384.9    -5.6          72.9         82.5        61.8           1.0             80.1          4.97      173         7.0              none
fs_rlow_chigh_cold_1v7 353.8     17.69        1.815        0.00           353.8      110.0           326.0    -5.8          69.7         79.6        54.5           1.4             78.2          5.67      132         4.8              csa_open_loop_gain
fs_rlow_chigh_cold_1v9 356.3     17.81        1.806        0.00           356.3      110.9           324.8    1.5           69.5         82.8        55.2           1.4             78.5          5.75      66          5.0              none
fs_rlow_chigh_hot_1v7  351.1     17.55        1.902        0.00           351.1      201.2           383.5    -13.1         73.5         76.0        61.5           1.0             78.2          7.44      147         5.0              csa_open_loop_gain
fs_rlow_chigh_hot_1v9  353.7     17.69        1.895        0.00           353.7      200.7           382.3    -6.4          73.1         81.4        62.6           1.0             78.3          7.52      82          5.2              none
fs_rhigh_clow_cold_1v7 441.7     22.08        1.921        0.00           441.7      47.8            307.7    -5.6          71.5         80.5        49.6           1.1             72.6          3.79      191         5.0              none
fs_rhigh_clow_cold_1v9 444.8     22.24        1.910        0.00           444.8      49.1            306.3    1.6           71.3         82.6        50.2           1.1             72.9          3.85      131         5.2              none
fs_rhigh_clow_hot_1v7  439.5     21.98        2.005        0.00           439.5      108.3           358.2    -12.1         74.1         80.1        56.6           1.0             72.0          4.92      191         5.2              none
fs_rhigh_clow_hot_1v9  442.0     22.10        1.998        0.00           442.0      109.2           357.1    -5.6          73.9         82.5        57.1           1.0             72.2          4.97      133         5.4              none
====================== ========= ============ ============ ============== ========== =============== ======== ============= ============ =========== ============== =============== ============= ========= =========== ================ ==================

.. end grid extracted

Fast mode
~~~~~~~~~

.. begin grid fast extracted

====================== ========= ============ ============ ============== ========== =============== ======== ============= ============ =========== ============== =============== ============= ========= =========== ===========
point                  peak (mV) gain (mV/fC) peaking (us) undershoot (%) swing (mV) sink margin (%) ENC (e-) baseline (mV) CSA PM (deg) CSA A0 (dB) dummy PM (deg) least Cdet (pF) int. PM (deg) bias (uA) settle (us) rows missed
====================== ========= ============ ============ ============== ========== =============== ======== ============= ============ =========== ============== =============== ============= ========= =========== ===========
tt_typ_cold_1v7        394.2     19.71        0.955        0.00           394.2      54.5            310.7    11.1          70.8         79.3        51.6           1.2             72.5          4.49      118         none
tt_typ_cold_1v9        397.8     19.89        0.946        0.00           397.7      55.2            309.0    18.0          70.5         82.3        52.2           1.2             72.0          4.55      53          none
tt_typ_hot_1v7         396.8     19.84        0.989        0.00           396.8      115.7           363.1    7.2           74.0         77.8        59.0           1.0             70.1          5.85      116         none
tt_typ_hot_1v9         400.1     20.00        0.983        0.00           400.1      115.8           361.5    13.5          73.5         82.0        59.5           1.0             69.9          5.92      53          none
tt_low_cold_1v7        444.6     22.23        0.720        0.00           444.6      45.7            303.7    11.6          71.8         78.0        49.5           1.0             66.9          5.62      67          none
tt_low_cold_1v9        449.3     22.47        0.713        0.00           449.3      46.1            302.0    18.7          70.9         82.3        50.1           1.1             66.5          5.70      2           none
tt_low_hot_1v7         444.5     22.23        0.748        0.00           444.5      106.1           355.2    7.7           76.1         73.2        57.0           1.0             65.2          7.39      80          none
tt_low_hot_1v9         450.6     22.53        0.742        0.00           450.6      105.2           353.1    14.2          74.2         81.0        57.7           1.0             65.0          7.47      16          none
tt_high_cold_1v7       351.6     17.58        1.218        0.00           351.6      65.9            318.9    10.7          70.3         79.7        53.8           1.3             77.3          3.76      185         none
tt_high_cold_1v9       354.6     17.73        1.207        0.00           354.6      66.6            317.2    17.5          70.1         82.2        54.4           1.3             76.7          3.82      122         none
tt_high_hot_1v7        354.9     17.74        1.261        0.00           354.9      130.1           372.8    6.9           73.1         79.4        60.9           1.0             74.4          4.88      168         none
tt_high_hot_1v9        357.3     17.87        1.253        0.00           357.3      130.5           371.3    13.1          73.0         82.3        61.4           1.0             73.9          4.94      107         none
tt_rlow_chigh_cold_1v7 352.9     17.64        0.909        0.00           352.8      85.2            314.8    11.6          70.2         78.0        54.1           1.3             74.4          5.62      94          none
tt_rlow_chigh_cold_1v9 356.2     17.81        0.901        0.00           356.2      85.5            313.2    18.7          69.6         82.3        54.8           1.4             73.9          5.70      27          none
tt_rlow_chigh_hot_1v7  353.1     17.65        0.946        0.00           353.1      161.9           370.4    7.7           74.6         73.2        61.6           1.0             72.5          7.39      103         none
tt_rlow_chigh_hot_1v9  357.3     17.86        0.939        0.00           357.2      160.7           368.4    14.2          73.3         81.0        62.3           1.0             72.2          7.47      36          none
tt_rhigh_clow_cold_1v7 442.7     22.13        0.967        0.00           442.7      30.7            309.0    10.7          71.8         79.7        49.1           1.0             70.0          3.76      142         none
tt_rhigh_clow_cold_1v9 446.7     22.33        0.957        0.00           446.7      31.5            307.1    17.5          71.5         82.2        49.7           1.1             69.5          3.82      79          none
tt_rhigh_clow_hot_1v7  446.9     22.34        0.997        0.00           446.9      81.1            358.9    6.9           74.3         79.4        56.2           1.0             67.4          4.88      132         none
tt_rhigh_clow_hot_1v9  450.2     22.51        0.991        0.00           450.2      81.6            357.2    13.1          74.0         82.3        56.7           1.0             67.0          4.94      71          none
ss_typ_cold_1v7        394.3     19.72        0.955        0.00           394.3      54.1            312.2    16.9          70.8         78.4        51.2           1.2             73.2          4.55      114         none
ss_typ_cold_1v9        397.9     19.89        0.943        0.00           397.9      54.2            310.6    24.1          70.6         81.2        52.1           1.2             72.6          4.61      48          none
ss_typ_hot_1v7         396.3     19.82        0.987        0.00           396.3      115.4           365.4    12.5          74.0         76.6        58.4           1.0             70.5          5.93      115         none
ss_typ_hot_1v9         399.8     19.99        0.979        0.00           399.8      115.2           363.8    18.9          73.4         80.9        59.2           1.0             70.1          5.99      50          none
ss_low_cold_1v7        444.1     22.20        0.721        0.00           444.0      46.3            304.9    17.6          72.0         76.7        49.0           1.0             67.5          5.70      67          none
ss_low_cold_1v9        449.1     22.46        0.711        0.00           449.1      45.9            303.4    24.8          71.0         81.2        49.9           1.1             67.1          5.78      2           none
ss_low_hot_1v7         441.8     22.09        0.746        0.00           441.8      107.8           357.5    13.0          76.8         70.8        56.5           1.0             65.4          7.50      82          none
ss_low_hot_1v9         449.2     22.46        0.739        0.00           449.1      106.0           355.2    19.6          74.2         79.6        57.2           1.0             65.3          7.58      17          none
ss_high_cold_1v7       351.9     17.60        1.219        0.00           351.9      64.7            320.7    16.5          70.2         79.0        53.4           1.3             78.1          3.81      179         none
ss_high_cold_1v9       354.9     17.74        1.204        0.00           354.9      64.9            319.1    23.5          70.2         81.1        54.3           1.3             77.3          3.87      114         none
ss_high_hot_1v7        355.0     17.75        1.258        0.00           354.9      128.8           375.3    12.0          73.0         78.6        60.3           1.0             74.7          4.94      164         none
ss_high_hot_1v9        357.5     17.87        1.249        0.00           357.5      128.8           373.8    18.3          72.9         81.4        61.1           1.0             74.3          5.00      102         none
ss_rlow_chigh_cold_1v7 353.2     17.66        0.910        0.00           353.2      85.2            316.7    17.6          70.3         76.7        53.7           1.3             75.0          5.70      93          none
ss_rlow_chigh_cold_1v9 356.4     17.82        0.898        0.00           356.4      84.7            315.1    24.8          69.7         81.2        54.7           1.4             74.3          5.78      25          none
ss_rlow_chigh_hot_1v7  351.6     17.58        0.944        0.00           351.6      163.0           373.4    13.0          75.1         70.8        61.1           1.0             72.7          7.50      104         none
ss_rlow_chigh_hot_1v9  356.7     17.83        0.936        0.00           356.7      160.8           371.1    19.6          73.2         79.6        61.9           1.0             72.4          7.58      36          none
ss_rhigh_clow_cold_1v7 442.6     22.13        0.967        0.00           442.6      30.2            310.3    16.5          71.8         79.0        48.7           1.1             70.7          3.81      136         none
ss_rhigh_clow_cold_1v9 446.6     22.33        0.955        0.00           446.6      30.5            308.6    23.5          71.6         81.1        49.7           1.1             70.2          3.87      72          none
ss_rhigh_clow_hot_1v7  446.6     22.33        0.995        0.00           446.6      80.5            360.8    12.0          74.1         78.6        55.7           1.0             67.7          4.94      129         none
ss_rhigh_clow_hot_1v9  450.0     22.50        0.987        0.00           450.0      80.8            359.2    18.3          74.0         81.4        56.4           1.0             67.3          5.00      67          none
ff_typ_cold_1v7        393.8     19.69        0.958        0.00           393.8      55.4            309.0    5.4           71.1         79.6        52.3           1.1             71.8          4.43      123         none
ff_typ_cold_1v9        397.3     19.86        0.950        0.00           397.2      56.3            307.3    12.2          70.8         82.4        52.9           1.2             71.4          4.49      59          none
ff_typ_hot_1v7         396.1     19.81        0.993        0.00           396.1      116.3           360.9    2.2           74.2         78.4        59.7           1.0             69.8          5.78      120         none
ff_typ_hot_1v9         399.2     19.96        0.988        0.00           399.2      116.7           359.2    8.4           73.9         82.1        60.2           1.0             69.5          5.84      57          none
ff_low_cold_1v7        444.5     22.23        0.723        0.00           444.5      45.8            302.3    5.9           71.9         78.6        50.1           1.0             66.3          5.54      68          none
ff_low_cold_1v9        449.0     22.45        0.717        0.00           449.0      46.5            300.6    12.9          71.2         82.4        50.7           1.1             65.9          5.62      2           none
ff_low_hot_1v7         444.6     22.23        0.751        0.00           444.5      105.5           353.1    2.5           75.8         74.7        57.7           1.0             64.9          7.28      80          none
ff_low_hot_1v9         449.8     22.49        0.746        0.00           449.8      105.2           351.1    8.9           74.6         81.3        58.3           1.0             64.8          7.36      17          none
ff_high_cold_1v7       351.1     17.56        1.222        0.00           351.1      67.4            317.0    5.1           70.6         80.0        54.4           1.2             76.7          3.72      193         none
ff_high_cold_1v9       354.1     17.71        1.212        0.00           354.1      68.4            315.2    11.7          70.5         82.3        55.1           1.2             76.0          3.77      131         none
ff_high_hot_1v7        353.6     17.68        1.266        0.00           353.6      132.1           370.3    2.0           73.5         79.7        61.5           1.0             74.1          4.83      174         none
ff_high_hot_1v9        355.9     17.80        1.259        0.00           355.9      132.6           368.8    8.0           73.4         82.3        62.0           1.0             73.6          4.88      115         none
ff_rlow_chigh_cold_1v7 352.4     17.62        0.912        0.00           352.4      85.9            312.9    5.9           70.4         78.6        54.8           1.2             73.8          5.54      97          none
ff_rlow_chigh_cold_1v9 355.7     17.78        0.905        0.00           355.7      86.6            311.3    12.9          70.0         82.4        55.4           1.3             73.3          5.62      30          none
ff_rlow_chigh_hot_1v7  353.0     17.65        0.949        0.00           352.9      161.8           367.7    2.5           74.5         74.7        62.3           1.0             72.2          7.28      104         none
ff_rlow_chigh_hot_1v9  356.6     17.83        0.943        0.00           356.6      161.1           365.9    8.9           73.6         81.3        62.9           1.0             71.9          7.36      38          none
ff_rhigh_clow_cold_1v7 442.3     22.12        0.970        0.00           442.3      31.4            307.6    5.1           72.1         80.0        49.8           1.0             69.3          3.72      149         none
ff_rhigh_clow_cold_1v9 446.3     22.32        0.961        0.00           446.3      32.5            305.7    11.7          71.8         82.3        50.4           1.0             68.9          3.77      87          none
ff_rhigh_clow_hot_1v7  446.0     22.30        1.001        0.00           446.0      81.9            356.9    2.0           74.6         79.7        56.9           1.0             67.0          4.83      137         none
ff_rhigh_clow_hot_1v9  449.2     22.46        0.995        0.00           449.2      82.7            355.3    8.0           74.4         82.3        57.4           1.0             66.7          4.88      78          none
sf_typ_cold_1v7        391.4     19.57        0.962        0.00           391.4      46.1            311.9    18.2          71.1         77.7        51.2           1.1             75.4          4.45      137         none
sf_typ_cold_1v9        395.6     19.78        0.952        0.00           395.6      46.7            310.1    25.2          70.4         81.6        51.8           1.3             74.7          4.51      68          none
sf_typ_hot_1v7         394.2     19.71        0.993        0.00           394.2      107.1           364.5    13.5          74.5         75.4        58.8           1.0             72.0          5.81      137         none
sf_typ_hot_1v9         398.3     19.92        0.986        0.00           398.3      106.9           362.6    19.8          73.5         81.0        59.2           1.0             71.5          5.88      69          none
sf_low_cold_1v7        440.2     22.01        0.725        0.00           440.2      38.8            304.9    18.9          72.7         75.2        49.1           1.0             69.7          5.57      87          none
sf_low_cold_1v9        446.6     22.33        0.717        0.00           446.5      38.9            303.0    26.0          70.9         81.4        49.6           1.2             69.1          5.65      17          none
sf_low_hot_1v7         437.2     21.86        0.750        0.00           437.2      100.6           357.3    14.2          78.7         67.8        57.2           1.0             66.9          7.34      101         none
sf_low_hot_1v9         447.3     22.36        0.744        0.00           447.3      98.0            354.3    20.6          74.3         79.6        57.4           1.0             66.6          7.42      31          none
sf_high_cold_1v7       349.4     17.47        1.228        0.00           349.4      56.0            320.1    17.8          70.3         78.5        53.3           1.3             80.3          3.73      203         none
sf_high_cold_1v9       352.8     17.64        1.217        0.00           352.8      56.8            318.3    24.7          70.0         81.6        53.9           1.3             79.5          3.79      138         none
sf_high_hot_1v7        353.3     17.67        1.266        0.00           353.3      119.7           374.1    13.1          73.2         77.9        60.5           1.0             76.2          4.85      188         none
sf_high_hot_1v9        356.2     17.81        1.258        0.00           356.2      119.9           372.4    19.2          72.9         81.6        61.0           1.0             75.7          4.91      125         none
sf_rlow_chigh_cold_1v7 350.2     17.51        0.914        0.00           350.2      75.6            316.2    18.9          70.9         75.2        53.8           1.1             77.2          5.57      114         none
sf_rlow_chigh_cold_1v9 354.3     17.72        0.905        0.00           354.3      75.7            314.3    26.0          69.5         81.4        54.4           1.4             76.3          5.65      42          none
sf_rlow_chigh_hot_1v7  348.3     17.41        0.948        0.00           348.3      153.6           372.8    14.2          76.8         67.8        61.7           1.0             74.1          7.34      124         none
sf_rlow_chigh_hot_1v9  355.2     17.76        0.941        0.00           355.2      150.6           369.7    20.6          73.3         79.6        62.0           1.0             73.6          7.42      52          none
sf_rhigh_clow_cold_1v7 439.6     21.98        0.976        0.00           439.6      23.4            310.2    17.8          72.0         78.5        48.7           1.0             72.9          3.73      160         none
sf_rhigh_clow_cold_1v9 444.2     22.21        0.966        0.00           444.2      24.2            308.2    24.7          71.4         81.6        49.3           1.1             72.3          3.79      94          none
sf_rhigh_clow_hot_1v7  444.5     22.22        1.001        0.00           444.5      73.4            360.1    13.1          74.4         77.9        55.9           1.0             69.2          4.85      153         none
sf_rhigh_clow_hot_1v9  448.4     22.42        0.995        0.00           448.4      73.9            358.3    19.2          73.9         81.6        56.4           1.0             68.8          4.91      88          none
fs_typ_cold_1v7        395.9     19.79        0.951        0.00           395.8      63.2            309.5    3.7           70.8         80.3        52.0           1.2             69.7          4.52      99          none
fs_typ_cold_1v9        399.1     19.96        0.942        0.00           399.1      63.8            307.9    10.6          70.6         82.8        52.7           1.2             69.3          4.59      38          none
fs_typ_hot_1v7         396.6     19.83        0.988        0.00           396.6      126.2           361.9    0.8           73.9         79.0        59.3           1.0             68.4          5.89      100         none
fs_typ_hot_1v9         399.5     19.97        0.981        0.00           399.4      126.4           360.4    7.1           73.7         82.2        59.9           1.0             68.2          5.95      41          none
fs_low_cold_1v7        446.9     22.35        0.718        0.00           446.9      53.1            302.6    4.1           71.5         79.6        49.8           1.1             64.2          5.67      48          none
fs_low_cold_1v9        451.1     22.55        0.711        0.00           451.1      53.4            301.1    11.2          71.0         82.8        50.5           1.1             64.0          5.75      2           none
fs_low_hot_1v7         445.6     22.28        0.747        0.00           445.5      114.8           353.9    1.0           75.0         76.0        56.9           1.0             63.5          7.44      62          none
fs_low_hot_1v9         450.1     22.50        0.742        0.00           450.1      114.4           352.1    7.6           74.4         81.4        58.0           1.0             63.5          7.52      2           none
fs_high_cold_1v7       353.0     17.65        1.212        0.00           353.0      76.0            317.6    3.4           70.3         80.5        54.2           1.3             74.5          3.79      167         none
fs_high_cold_1v9       355.8     17.79        1.201        0.00           355.8      76.6            316.0    10.1          70.3         82.6        54.9           1.3             74.0          3.85      105         none
fs_high_hot_1v7        354.3     17.72        1.258        0.00           354.3      142.3           371.6    0.5           73.2         80.1        61.2           1.0             72.7          4.92      154         none
fs_high_hot_1v9        356.6     17.83        1.250        0.00           356.6      142.6           370.1    6.7           73.2         82.5        61.8           1.0             72.3          4.97      96          none
fs_rlow_chigh_cold_1v7 354.3     17.71        0.907        0.00           354.3      95.4            313.6    4.1           70.0         79.6        54.5           1.3             71.7          5.67      75          none
fs_rlow_chigh_cold_1v9 357.3     17.86        0.898        0.00           357.3      95.5            312.1    11.2          69.7         82.8        55.2           1.3             71.4          5.75      13          none
fs_rlow_chigh_hot_1v7  353.7     17.69        0.945        0.00           353.7      173.7           368.9    1.0           73.8         76.0        61.5           1.0             70.9          7.44      85          none
fs_rlow_chigh_hot_1v9  356.9     17.85        0.938        0.00           356.9      172.9           367.3    7.6           73.4         81.4        62.6           1.0             70.7          7.52      24          none
fs_rhigh_clow_cold_1v7 444.6     22.23        0.961        0.00           444.6      38.0            307.9    3.4           71.8         80.5        49.6           1.0             67.1          3.79      123         none
fs_rhigh_clow_cold_1v9 448.4     22.42        0.952        0.00           448.4      38.8            306.1    10.1          71.6         82.6        50.2           1.1             66.7          3.85      64          none
fs_rhigh_clow_hot_1v7  446.3     22.32        0.995        0.00           446.3      90.2            357.8    0.5           74.4         80.1        56.6           1.0             65.5          4.92      119         none
fs_rhigh_clow_hot_1v9  449.3     22.47        0.989        0.00           449.3      90.7            356.2    6.7           74.2         82.5        57.2           1.0             65.3          4.97      61          none
====================== ========= ============ ============ ============== ========== =============== ======== ============= ============ =========== ============== =============== ============= ========= =========== ===========

.. end grid fast extracted
