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
corners that leaves the design alone.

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

Made by ``make crossings`` at commit ee15018 on 2026-12-25, extracted core.

============================ ================================ =================== ====================== ======== ======== ==============
row                          figure                           limit               worst point            value    margin   points outside
============================ ================================ =================== ====================== ======== ======== ==============
function_corners             pulse.peak_mv                    340 to 460 mV       sf_rlow_chigh_hot_1v7  348.1    2.38 %   0
conversion_gain              pulse.gain_mv_per_fc             17 to 23 mV/fC      sf_rlow_chigh_hot_1v7  17.4     2.38 %   0
peaking_time                 pulse.peaking_us                 1.4 to 2.6 us       ff_high_hot_1v7        2.562    1.48 %   0
noise                        noise.enc_e                      at most 400 e- rms  ss_high_hot_1v7        390      2.50 %   0
undershoot                   pulse.undershoot_pct             at most 1 % of peak sf_low_hot_1v9         0.009416 99.06 %  0
stage_swing                  pulse.max_stage_swing_mv         at most 500 mV      ff_low_cold_1v9        446      10.79 %  0
csa_stability                csa_loop.phase_margin_deg        at least 45 deg     sf_rlow_chigh_cold_1v9 69.33    24.3 deg 0
dummy_stability              dummy_loop.phase_margin_deg      at least 45 deg     sf_rhigh_clow_cold_1v7 48.65    3.6 deg  0
integrator_stability         integrator_loop.phase_margin_deg at least 45 deg     fs_low_cold_1v7        73.38    28.4 deg 0
bias_startup                 startup.bias_ua                  at least 1 uA       ff_high_cold_1v7       3.716    271.60 % 0
channel_startup              startup.settle_us                at most 500 us      sf_high_cold_1v7       271.8    45.64 %  0
csa_open_loop_gain           csa_loop.loop_gain_csa_db        at least 80 dB      sf_low_hot_1v7         67.77    -15.29 % 49
csa_stability_small_detector csa_loop.phase_margin_cdet2p_deg at least 45 deg     sf_rlow_chigh_cold_1v9 48.02    3.0 deg  0
============================ ================================ =================== ====================== ======== ======== ==============

The smallest detector that keeps 45 degrees of CSA phase margin is largest at sf_rlow_chigh_cold_1v9, 1.43 pF. The nominal baseline, without mismatch, is largest at sf_rhigh_clow_cold_1v9, 17.9 mV.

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

The fast mode has not been run over the grid yet.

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

=============== ======================= ===============
point           rows within 2 % (3 deg) sign-off corner
=============== ======================= ===============
ss_low_cold_1v9 peaking_time            ss_low_cold_1v9
ff_high_hot_1v7 peaking_time            ff_high_hot_1v7
ff_high_hot_1v9 peaking_time            ff_high_hot_1v9
sf_high_hot_1v7 peaking_time            sf_high_hot_1v7
fs_low_cold_1v9 peaking_time            fs_low_cold_1v9
=============== ======================= ===============

Open rows of signoff/pending, not counted here: csa_open_loop_gain.

.. end thin extracted

Fast mode
~~~~~~~~~

.. begin thin fast extracted

The fast mode has not been run over the grid yet.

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

Made by ``make spread`` at commit d8fc75e on 2026-12-25, extracted core, ratio 1.8019 against 1.8571.

==================================================================================== ============================ ============================
term                                                                                 short end                    long end
==================================================================================== ============================ ============================
span                                                                                 1.4216 us at ss_low_cold_1v9 2.5616 us at ff_high_hot_1v7
margin to the window                                                                 1.54 %                       1.48 %
supply, 1.7 against 1.9 V                                                            +0.58 %                      +0.37 %
transistor corner with the leg width, against tt                                     +0.70 %                      +0.72 %
integrator crossover delay, sum of 1/(2 pi f)                                        111.9 ns                     180.1 ns
CSA 10 to 90 % rise                                                                  17.9 ns                      21.6 ns
res_high_po width offset at w 0.35 um (Rf), kit formula                              -3.26 % of R at ss           +3.49 % at ff
res_high_po width offset at w 0.69 um (Rpz, Rz), kit formula                         -1.57 % of R at ss           +1.62 % at ff
res_high_po width offset at w 2.85 um (Rin, Ri, divider, bias resistor), kit formula -0.38 % of R at ss           +0.39 % at ff
==================================================================================== ============================ ============================

.. end spread extracted

Fast mode
~~~~~~~~~

.. begin spread fast extracted

The fast mode's spread has not been run yet.

.. end spread fast extracted

Grid
----

Slow mode
~~~~~~~~~

.. begin grid extracted

====================== ========= ============ ============ ============== ========== ======== ============= ============ =========== ============== =============== ============= ========= =========== ==================
point                  peak (mV) gain (mV/fC) peaking (us) undershoot (%) swing (mV) ENC (e-) baseline (mV) CSA PM (deg) CSA A0 (dB) dummy PM (deg) least Cdet (pF) int. PM (deg) bias (uA) settle (us) rows missed
====================== ========= ============ ============ ============== ========== ======== ============= ============ =========== ============== =============== ============= ========= =========== ==================
tt_typ_cold_1v7        392.9     19.64        1.913        0.00           392.9      317.1    2.7           70.6         79.3        51.6           1.2             82.3          4.49      181         csa_open_loop_gain
tt_typ_cold_1v9        395.9     19.80        1.902        0.00           395.9      315.7    10.0          70.3         82.3        52.2           1.3             82.7          4.55      115         none
tt_typ_hot_1v7         394.4     19.72        1.992        0.00           394.4      370.9    -4.0          73.8         77.8        59.0           1.0             81.0          5.85      184         csa_open_loop_gain
tt_typ_hot_1v9         397.2     19.86        1.985        0.00           397.2      369.7    2.6           73.3         82.0        59.5           1.0             81.3          5.92      120         none
tt_low_cold_1v7        440.6     22.03        1.440        0.00           440.6      304.1    2.6           71.6         78.0        49.4           1.0             77.3          5.62      120         csa_open_loop_gain
tt_low_cold_1v9        444.6     22.23        1.431        0.00           444.6      302.7    9.9           70.7         82.3        50.0           1.2             77.6          5.70      51          none
tt_low_hot_1v7         439.8     21.99        1.503        0.00           439.8      356.2    -4.5          75.9         73.2        57.0           1.0             76.2          7.39      137         csa_open_loop_gain
tt_low_hot_1v9         445.0     22.25        1.496        0.00           445.0      354.5    2.2           74.0         81.0        57.6           1.0             76.4          7.47      69          none
tt_high_cold_1v7       351.7     17.58        2.445        0.00           351.7      330.7    2.7           70.1         79.7        53.8           1.3             86.7          3.76      256         csa_open_loop_gain
tt_high_cold_1v9       354.3     17.71        2.431        0.00           354.3      329.3    10.0          69.9         82.2        54.4           1.4             87.2          3.82      195         none
tt_high_hot_1v7        353.8     17.69        2.543        0.00           353.8      386.8    -3.7          73.0         79.4        60.9           1.0             85.5          4.88      244         csa_open_loop_gain
tt_high_hot_1v9        355.9     17.80        2.534        0.00           355.9      385.7    2.8           72.8         82.3        61.3           1.0             85.7          4.94      186         none
tt_rlow_chigh_cold_1v7 352.4     17.62        1.821        0.00           352.4      327.0    2.6           70.0         78.0        54.1           1.3             85.1          5.62      152         csa_open_loop_gain
tt_rlow_chigh_cold_1v9 355.4     17.77        1.812        0.00           355.4      325.7    9.9           69.4         82.3        54.8           1.4             85.4          5.70      82          none
tt_rlow_chigh_hot_1v7  352.2     17.61        1.903        0.00           352.2      384.8    -4.5          74.5         73.2        61.6           1.0             84.0          7.39      165         csa_open_loop_gain
tt_rlow_chigh_hot_1v9  355.8     17.79        1.895        0.00           355.8      383.2    2.2           73.1         81.0        62.3           1.0             84.1          7.47      97          none
tt_rhigh_clow_cold_1v7 439.8     21.99        1.933        0.00           439.8      308.8    2.7           71.6         79.7        49.1           1.1             79.0          3.76      209         csa_open_loop_gain
tt_rhigh_clow_cold_1v9 443.3     22.16        1.922        0.00           443.3      307.2    10.0          71.3         82.2        49.7           1.1             79.5          3.82      147         none
tt_rhigh_clow_hot_1v7  442.3     22.12        2.009        0.00           442.3      359.1    -3.7          74.1         79.4        56.2           1.0             77.7          4.88      204         csa_open_loop_gain
tt_rhigh_clow_hot_1v9  445.2     22.26        2.001        0.00           445.1      357.9    2.8           73.8         82.3        56.7           1.0             78.0          4.94      144         none
ss_typ_cold_1v7        391.4     19.57        1.900        0.00           391.4      319.6    8.9           70.6         78.4        51.2           1.2             83.9          4.55      174         csa_open_loop_gain
ss_typ_cold_1v9        394.5     19.73        1.889        0.00           394.5      318.2    16.3          70.4         81.2        52.1           1.3             84.3          4.61      108         none
ss_typ_hot_1v7         392.7     19.64        1.979        0.00           392.7      374.0    1.7           73.8         76.6        58.4           1.0             82.2          5.93      181         csa_open_loop_gain
ss_typ_hot_1v9         395.7     19.78        1.971        0.00           395.7      372.7    8.4           73.3         80.9        59.2           1.0             82.5          5.99      115         none
ss_low_cold_1v7        438.3     21.91        1.430        0.00           438.3      306.4    8.8           71.8         76.7        49.0           1.0             79.0          5.70      118         csa_open_loop_gain
ss_low_cold_1v9        442.7     22.14        1.422        0.00           442.7      305.0    16.1          70.8         81.2        49.9           1.2             79.3          5.78      48          none
ss_low_hot_1v7         435.9     21.80        1.493        0.01           435.9      359.4    1.3           76.6         70.8        56.5           1.0             77.5          7.50      137         csa_open_loop_gain
ss_low_hot_1v9         442.3     22.11        1.486        0.01           442.3      357.3    8.0           74.0         79.6        57.2           1.0             77.7          7.58      68          csa_open_loop_gain
ss_high_cold_1v7       350.5     17.53        2.430        0.00           350.5      333.3    9.0           70.0         79.0        53.4           1.4             88.1          3.81      247         csa_open_loop_gain
ss_high_cold_1v9       353.1     17.66        2.416        0.00           353.1      332.0    16.4          70.0         81.1        54.3           1.3             88.6          3.87      184         none
ss_high_hot_1v7        352.7     17.64        2.527        0.00           352.7      390.0    2.0           72.8         78.6        60.3           1.0             86.6          4.94      238         csa_open_loop_gain
ss_high_hot_1v9        354.9     17.74        2.517        0.00           354.9      388.9    8.7           72.7         81.4        61.1           1.0             86.8          5.00      178         none
ss_rlow_chigh_cold_1v7 351.0     17.55        1.809        0.00           350.9      329.7    8.8           70.1         76.7        53.7           1.3             86.8          5.70      148         csa_open_loop_gain
ss_rlow_chigh_cold_1v9 354.1     17.71        1.799        0.00           354.1      328.4    16.1          69.5         81.2        54.6           1.4             87.1          5.78      77          none
ss_rlow_chigh_hot_1v7  349.6     17.48        1.890        0.00           349.6      388.4    1.3           75.0         70.8        61.1           1.0             85.3          7.50      164         csa_open_loop_gain
ss_rlow_chigh_hot_1v9  354.0     17.70        1.882        0.00           354.0      386.5    8.0           73.0         79.6        61.9           1.0             85.4          7.58      94          csa_open_loop_gain
ss_rhigh_clow_cold_1v7 438.1     21.91        1.921        0.00           438.1      311.1    9.0           71.6         79.0        48.7           1.1             80.4          3.81      200         csa_open_loop_gain
ss_rhigh_clow_cold_1v9 441.6     22.08        1.910        0.00           441.6      309.6    16.4          71.4         81.1        49.7           1.1             80.9          3.87      137         none
ss_rhigh_clow_hot_1v7  440.6     22.03        1.996        0.00           440.6      361.9    2.0           74.0         78.6        55.6           1.0             78.8          4.94      199         csa_open_loop_gain
ss_rhigh_clow_hot_1v9  443.5     22.18        1.988        0.01           443.5      360.7    8.7           73.8         81.4        56.4           1.0             79.0          5.00      137         none
ff_typ_cold_1v7        394.0     19.70        1.926        0.00           394.0      314.6    -3.4          70.9         79.6        52.2           1.2             80.5          4.43      188         csa_open_loop_gain
ff_typ_cold_1v9        397.0     19.85        1.915        0.00           397.0      313.3    3.8           70.6         82.4        52.9           1.2             81.0          4.49      124         none
ff_typ_hot_1v7         394.7     19.73        2.007        0.00           394.7      367.9    -9.9          74.1         78.4        59.6           1.0             79.8          5.78      190         csa_open_loop_gain
ff_typ_hot_1v9         397.3     19.86        2.000        0.00           397.3      366.8    -3.4          73.7         82.1        60.2           1.0             80.1          5.84      127         none
ff_low_cold_1v7        442.2     22.11        1.451        0.00           442.2      301.9    -3.5          71.7         78.6        50.1           1.0             75.4          5.54      123         csa_open_loop_gain
ff_low_cold_1v9        446.0     22.30        1.442        0.00           446.0      300.5    3.7           71.0         82.4        50.7           1.1             75.7          5.62      56          none
ff_low_hot_1v7         441.1     22.05        1.515        0.00           441.1      353.3    -10.4         75.6         74.7        57.7           1.0             74.9          7.28      139         csa_open_loop_gain
ff_low_hot_1v9         445.5     22.28        1.508        0.00           445.5      351.7    -3.8          74.4         81.3        58.3           1.0             75.1          7.36      72          none
ff_high_cold_1v7       352.5     17.63        2.461        0.00           352.5      328.1    -3.4          70.4         80.0        54.4           1.3             85.1          3.72      265         csa_open_loop_gain
ff_high_cold_1v9       355.1     17.76        2.447        0.00           355.1      326.7    3.8           70.3         82.3        55.1           1.3             85.6          3.77      206         none
ff_high_hot_1v7        353.7     17.69        2.562        0.00           353.7      383.6    -9.5          73.3         79.7        61.5           1.0             84.3          4.83      252         csa_open_loop_gain
ff_high_hot_1v9        355.8     17.79        2.552        0.00           355.8      382.6    -3.1          73.2         82.3        62.0           1.0             84.6          4.88      196         none
ff_rlow_chigh_cold_1v7 353.4     17.67        1.835        0.00           353.4      324.3    -3.5          70.2         78.6        54.8           1.2             83.1          5.54      156         csa_open_loop_gain
ff_rlow_chigh_cold_1v9 356.3     17.81        1.825        0.00           356.3      323.1    3.7           69.8         82.4        55.4           1.3             83.5          5.62      88          none
ff_rlow_chigh_hot_1v7  352.9     17.64        1.917        0.00           352.9      381.4    -10.4         74.4         74.7        62.2           1.0             82.7          7.28      168         csa_open_loop_gain
ff_rlow_chigh_hot_1v9  356.0     17.80        1.910        0.00           356.0      380.0    -3.8          73.5         81.3        62.9           1.0             82.8          7.36      101         none
ff_rhigh_clow_cold_1v7 441.2     22.06        1.947        0.00           441.2      306.6    -3.4          71.9         80.0        49.8           1.0             77.4          3.72      218         csa_open_loop_gain
ff_rhigh_clow_cold_1v9 444.6     22.23        1.935        0.00           444.6      305.0    3.8           71.6         82.3        50.4           1.0             77.9          3.77      157         none
ff_rhigh_clow_hot_1v7  442.4     22.12        2.024        0.00           442.4      356.4    -9.5          74.4         79.7        56.9           1.0             76.6          4.83      212         csa_open_loop_gain
ff_rhigh_clow_hot_1v9  445.2     22.26        2.016        0.00           445.2      355.2    -3.1          74.2         82.3        57.4           1.0             76.9          4.88      153         none
sf_typ_cold_1v7        390.8     19.54        1.927        0.00           390.8      318.1    10.6          70.9         77.7        51.2           1.2             84.8          4.45      200         csa_open_loop_gain
sf_typ_cold_1v9        394.4     19.72        1.915        0.00           394.4      316.5    17.9          70.2         81.6        51.8           1.3             85.3          4.51      131         none
sf_typ_hot_1v7         392.4     19.62        2.001        0.00           392.4      371.9    3.3           74.3         75.4        58.7           1.0             83.3          5.81      205         csa_open_loop_gain
sf_typ_hot_1v9         396.0     19.80        1.992        0.00           396.0      370.4    9.9           73.3         81.0        59.2           1.0             83.5          5.88      137         none
sf_low_cold_1v7        437.3     21.86        1.450        0.00           437.2      305.2    10.5          72.6         75.2        49.1           1.0             80.2          5.57      139         csa_open_loop_gain
sf_low_cold_1v9        442.8     22.14        1.440        0.00           442.8      303.4    17.7          70.7         81.4        49.6           1.2             80.5          5.65      66          none
sf_low_hot_1v7         433.7     21.68        1.510        0.01           433.7      358.2    3.0           78.6         67.8        57.1           1.0             78.6          7.34      158         csa_open_loop_gain
sf_low_hot_1v9         442.6     22.13        1.502        0.01           442.6      355.3    9.5           74.1         79.6        57.4           1.0             78.8          7.42      86          csa_open_loop_gain
sf_high_cold_1v7       350.1     17.50        2.465        0.00           350.1      331.6    10.7          70.2         78.5        53.3           1.3             88.8          3.73      272         csa_open_loop_gain
sf_high_cold_1v9       353.0     17.65        2.450        0.00           353.0      330.2    17.9          69.8         81.6        53.9           1.4             89.4          3.79      210         none
sf_high_hot_1v7        352.7     17.64        2.555        0.00           352.7      387.7    3.5           73.1         77.9        60.5           1.0             87.6          4.85      263         csa_open_loop_gain
sf_high_hot_1v9        355.2     17.76        2.544        0.00           355.2      386.4    10.1          72.7         81.6        61.0           1.0             87.8          4.91      203         none
sf_rlow_chigh_cold_1v7 350.1     17.50        1.833        0.00           350.1      328.1    10.5          70.8         75.2        53.8           1.2             87.9          5.57      171         csa_open_loop_gain
sf_rlow_chigh_cold_1v9 354.0     17.70        1.823        0.00           354.0      326.5    17.7          69.3         81.4        54.3           1.4             88.3          5.65      98          none
sf_rlow_chigh_hot_1v7  348.1     17.40        1.911        0.00           348.1      386.7    3.0           76.6         67.8        61.7           1.0             86.4          7.34      186         csa_open_loop_gain
sf_rlow_chigh_hot_1v9  354.2     17.71        1.901        0.00           354.2      384.0    9.5           73.1         79.6        62.0           1.0             86.5          7.42      114         csa_open_loop_gain
sf_rhigh_clow_cold_1v7 437.9     21.89        1.950        0.00           437.8      309.8    10.7          71.8         78.5        48.6           1.1             81.2          3.73      226         csa_open_loop_gain
sf_rhigh_clow_cold_1v9 441.8     22.09        1.938        0.00           441.8      308.1    17.9          71.2         81.6        49.3           1.1             81.8          3.79      162         none
sf_rhigh_clow_hot_1v7  440.8     22.04        2.018        0.01           440.8      360.0    3.5           74.3         77.9        55.9           1.0             79.8          4.85      224         csa_open_loop_gain
sf_rhigh_clow_hot_1v9  444.1     22.20        2.010        0.01           444.1      358.6    10.1          73.7         81.6        56.4           1.0             80.1          4.91      161         none
fs_typ_cold_1v7        394.1     19.70        1.902        0.00           394.1      316.2    -5.7          70.6         80.3        52.0           1.2             78.7          4.52      162         none
fs_typ_cold_1v9        396.8     19.84        1.892        0.00           396.8      314.9    1.6           70.4         82.8        52.7           1.3             79.1          4.59      100         none
fs_typ_hot_1v7         392.2     19.61        1.989        0.00           392.2      370.2    -12.4         73.7         79.0        59.2           1.0             78.6          5.89      168         csa_open_loop_gain
fs_typ_hot_1v9         394.5     19.73        1.981        0.00           394.5      369.1    -5.9          73.5         82.2        59.9           1.0             78.8          5.95      107         none
fs_low_cold_1v7        442.4     22.12        1.433        0.00           442.4      303.2    -5.8          71.3         79.6        49.8           1.1             73.4          5.67      101         csa_open_loop_gain
fs_low_cold_1v9        445.7     22.29        1.425        0.00           445.7      301.9    1.5           70.8         82.8        50.4           1.2             73.7          5.75      38          none
fs_low_hot_1v7         438.7     21.94        1.501        0.00           438.7      355.1    -13.1         74.8         76.0        56.9           1.0             73.5          7.44      119         csa_open_loop_gain
fs_low_hot_1v9         442.4     22.12        1.495        0.00           442.4      353.9    -6.4          74.2         81.4        58.0           1.0             73.8          7.52      56          none
fs_high_cold_1v7       352.7     17.64        2.429        0.00           352.7      329.7    -5.6          70.2         80.5        54.2           1.3             83.5          3.79      238         none
fs_high_cold_1v9       355.1     17.75        2.416        0.00           355.1      328.5    1.6           70.1         82.6        54.9           1.3             83.9          3.85      179         none
fs_high_hot_1v7        351.5     17.57        2.537        0.00           351.5      386.1    -12.1         73.1         80.1        61.2           1.0             83.1          4.92      230         none
fs_high_hot_1v9        353.4     17.67        2.528        0.00           353.4      385.1    -5.6          73.0         82.5        61.7           1.0             83.4          4.97      173         none
fs_rlow_chigh_cold_1v7 353.7     17.68        1.813        0.00           353.7      326.1    -5.8          69.8         79.6        54.5           1.3             81.2          5.67      132         csa_open_loop_gain
fs_rlow_chigh_cold_1v9 356.2     17.81        1.804        0.00           356.2      325.0    1.5           69.6         82.8        55.2           1.4             81.5          5.75      66          none
fs_rlow_chigh_hot_1v7  351.1     17.55        1.900        0.00           351.1      383.7    -13.1         73.6         76.0        61.5           1.0             81.3          7.44      147         csa_open_loop_gain
fs_rlow_chigh_hot_1v9  353.7     17.69        1.893        0.00           353.7      382.6    -6.4          73.3         81.4        62.6           1.0             81.5          7.52      82          none
fs_rhigh_clow_cold_1v7 441.1     22.06        1.921        0.00           441.1      307.8    -5.6          71.6         80.5        49.6           1.1             75.7          3.79      191         none
fs_rhigh_clow_cold_1v9 444.2     22.21        1.910        0.00           444.2      306.4    1.6           71.4         82.6        50.2           1.1             76.2          3.85      131         none
fs_rhigh_clow_hot_1v7  439.3     21.96        2.005        0.00           439.3      358.4    -12.1         74.2         80.1        56.6           1.0             75.4          4.92      191         none
fs_rhigh_clow_hot_1v9  441.8     22.09        1.997        0.00           441.8      357.2    -5.6          74.0         82.5        57.1           1.0             75.7          4.97      133         none
====================== ========= ============ ============ ============== ========== ======== ============= ============ =========== ============== =============== ============= ========= =========== ==================

.. end grid extracted

Fast mode
~~~~~~~~~

.. begin grid fast extracted

The fast mode has not been run over the grid yet.

.. end grid fast extracted
