Design review
=============

The channel plan was reviewed before the first netlist, and the faults found
then are the rows D1 to D11 below. A second reading of the plan against the
specification added case S1. Each row names the testbench run or test that
shows the case on the transistor channel, with the figure it gave. Unless a
row says otherwise, the figures come from ``make signoff`` on 2026-12-24
(schematic netlists, five corners). Changes to the plan are described in
``design_changes.rst`` and were reviewed again in the last section.

Faults of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - D1
     - The input pfet_01v8 needs about 1.0 V of VSG, so the input gate idles
       near 0.6 V at ss_cold. A PMOS follower inside the loop would drive
       ``x`` below ground and cut off the cascode.
     - blocks every row
     - Rf and Cf run from ``x``, the lvt follower sits outside the loop, and
       the folding-node sink fits under the 0.6 V at ``x``.
     - Pulse testbench at ss_cold and ff_hot (``make pulse CORNER=ss_cold``).
       Its log prints every CSA and dummy node and each device's VDS less
       VDSAT. At ss_cold the cascode keeps 86 mV and the sink 197 mV. The
       eight series devices of the sink diode (xmnb2 to xmnb8) show negative
       margins, because together they form one long device.
   * - D2
     - The folding-node sink cannot keep a low gm and stay in saturation under
       the 0.6 V at ``x`` at ss_cold, so the CSA open-loop gain falls.
     - blocks the CSA at ss_cold
     - Sink gm about a third of the input gm. The project row
       csa_open_loop_gain (80 dB) is still missed and stays open.
     - csa_loop testbench at every corner, figure loop_gain_csa_db: 83.7 dB
       at tt, 78.5 dB at ss_cold, 79.1 dB at ss_hot. The attempts are in the
       note ``csa_pz-ss-cold-gain``.
   * - D3
     - The shaper's resistors reach the output without a differentiator, so
       high impedances add too much noise at ss_hot.
     - blocks noise
     - Rin 45 kOhm, Ri 98 kOhm, Rpz 128 kOhm, which is lower than the plan's
       75 kOhm because the channel still missed 400 e- at ss_hot.
     - Noise testbench at every corner (row noise): 387.8 e- at ss_hot.
       ``make noise-breakdown CORNER=ss_hot`` writes the per-source table.
       The shaper's resistors, Rpz included, give about 106 e- together and
       Rf 306 e-.
   * - D4
     - ``ref1`` reaches the output with a DC gain of about 18 and is not
       differentiated, so a high-impedance divider adds much noise.
     - blocks noise
     - The divider is four strings over four strings with a Thevenin
       resistance of 15.6 kOhm, and no capacitor on ``ref1``.
     - The same breakdown lists the divider strings (xrd, xrv) at about 50 e-
       together at ss_hot.
   * - D5
     - The Rf line makes the CSA step larger than Q/Cf, so a gain set from Cf
       overshoots the gain, peak and swing rows at the ff corners.
     - blocks four rows
     - g is set from the simulated step (2.172 with tau 0.371 us), for
       19.74 mV/fC at tt.
     - Pulse testbench at every corner: 19.74 mV/fC at tt, 22.43 mV/fC and a
       largest stage swing of 449 mV at ff_cold.
   * - D6
     - The Rf line and the amplifiers delay the peak, which pushes ss_hot past
       2.6 us.
     - blocks peaking_time
     - The RC tau was set from the simulated tt peak (1.94 us), to 0.371 us.
     - Pulse testbench at ss_hot and ff_cold: 2.502 us and 1.460 us.
   * - D7
     - The dummy preamplifier in unity feedback has far more loop gain than
       the CSA and oscillates as a plain scaled copy.
     - blocks the baseline
     - 2 pF of MIM at the dummy's ``x`` node, and the row dummy_stability.
     - dummy_loop testbench at every corner: 51.6 degrees at ff_hot.
   * - D8
     - A filter between ``vdum`` and the divider drops a DC voltage that the
       chain amplifies to the rail.
     - blocks the baseline
     - No filter; the divider strings start at ``vdum``.
     - Baseline testbench at every corner through the project row
       baseline_corners (30 samples a corner): worst 62.2 mV at ss_cold.
   * - D9
     - A single-pole CSA model misses the transistors by 2% to 20%.
     - blocks model_agreement
     - The CSA model (model/csa_pz.va) has a transconductance behind one
       pole and a pole pair, Cf, and Rf as an eight-section RC line, all
       fitted from block runs at the corner.
     - Model testbench at every corner (row model_agreement): the model's
       20 fC peak lies 0.04% below to 0.35% above the transistors' in the
       clean-clone CI at commit 77acce3.
   * - D10
     - The input's source is the vdd pin, so a supply step looks like charge.
     - degrades margin
     - No fix, because the input device needs its source at vdd. The figure
       is printed and given in the README.
     - Startup testbench, figure supply_step_fc: 10.2 to 10.3 fC for 1 mV
       over the five corners.
   * - D11
     - Parallel noise goes as T times C, so ss_hot, not ff_hot, is the noise
       corner.
     - budget error
     - The budget and the noise work were done at ss_hot.
     - Noise testbench at every corner: 387.8 e- at ss_hot, 351.8 e- at
       ff_hot.
   * - S1
     - The baseline row is judged only at tt under mismatch, but the dummy
       tracks the CSA only as far as its follower's current does. The divider
       current moves with the resistor and bias corners, and the mean output
       could shift by tens of mV at the ff and ss corners.
     - blocks the baseline at corners
     - The project row baseline_corners holds the mean plus 3 sigma within
       80 mV at every corner. Rpz and the divider now use the integrators'
       leg, so the divider ratio follows the chain over the resistor corners.
       The dummy follower has twelve units. Before the fix the row missed with
       84 mV at ss_cold and -86 mV at ff_hot (note
       ``channel-baseline-corners``).
     - Baseline testbench with 30 samples at each corner: 54 to 62 mV.

Review of the changed plan
--------------------------

The changed plan (the channel plan with ``design_changes.rst``) was reviewed
again, with only the specification and the changed plan as input. That review
worked by hand and with operating points of single kit devices, and simulated
no channel. Its cases, and what the transistor channel gave for each, are
below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - id
     - failing case
     - severity
     - outcome
     - test or run that covers it
   * - R1
     - The resistor temperature coefficient widens the tau spread to about
       1.86 over the corners, the width of the peaking window, so ss_hot or
       ff_cold could miss.
     - blocks peaking_time
     - The channel spreads 1.71 over the corners. The tt point was moved to
       1.94 us (tau 0.371 us) so that both ends keep about 4%.
     - Pulse testbench: 2.502 us at ss_hot, 1.460 us at ff_cold. Supply
       crossings of the corners are not corners of the specification and were
       not run.
   * - R2
     - The noise margin at ss_hot is under 3%, with the shaper's resistors and
       the ``ref1`` divider above their budget.
     - budget error
     - Still open as a margin. The divider accounts for about 50 e-, and
       halving it would save an estimated 2 e- at ss_hot, so it was not done.
     - Noise testbench at ss_hot (387.8 e-) and
       ``make noise-breakdown CORNER=ss_hot``.
   * - R3
     - The baseline figure might leave out the mean offset, the divider
       current through the reference's 1 kOhm and the integrators' finite
       gain.
     - degrades margin
     - The figure of both baseline rows is the mean plus and minus 3 sigma,
       taken from ``vrefsource``, ahead of the 1 kOhm. The terms listed are
       therefore inside it. Doubling the area of the integrators' input pair
       was tried and moved sigma at tt only from 18.1 to 17.4 mV, so it was
       not kept.
     - Baseline testbench with 30 samples at each corner: 54 to 62 mV.
   * - R4
     - The Rf line capacitance falls less than the MIM at the ff corners, so
       the gain could reach about 22.8 mV/fC.
     - degrades margin
     - Not seen. The channel gives 22.43 mV/fC at ff_cold.
     - Pulse testbench at ff_hot and ff_cold.
   * - R5
     - The dummy copies the larger sink, and its phase margin was not shown.
     - degrades margin
     - The dummy keeps 51.6 degrees at ff_hot with its own 2 pF.
     - dummy_loop testbench at every corner.
   * - R6
     - The sink-gate filter could still be settling when the startup
       testbench applies its test pulse and supply step.
     - no fault
     - The output settles 268 us after the ramp at ss_cold, before the test
       pulse (550 us) and the supply step (600 us).
     - Startup testbench at every corner.
   * - R7
     - The CSA open-loop gain misses 80 dB at ss_cold and ss_hot, although the
       gain and linearity rows hold.
     - no fault for the specification's rows
     - The project row stays at 80 dB and is listed as open, with its best
       figure.
     - csa_loop testbench and the linearity testbench at every corner.

Review of the drawn core and the model
--------------------------------------

The sections of the plan on the drawn core and the model were reviewed with
the specification, the plan, the built cells and the sign-off command's help.
The reviewer worked from the kit's model files, Magic's technology file and a
numeric RC ladder of the 40 Rf legs, and simulated no circuit. Unless a row
says otherwise, its figures come from ``make signoff`` with the drawn core
simulated as extracted, on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - E1
     - An n-well under Rf tied to ``x`` moves the line's capacitance into the
       feedback. The decay stretches from 1.47 to 2.91 us and the gain falls
       to about 13 mV/fC, and restoring it with g breaks the noise row.
     - blocks rows
     - The Rf legs lie on field oxide over the substrate, inside a
       substrate-contact ring at vss, and the resistor piece has no n-well.
     - LVS of csa_core in signoff/csa_pz.toml, which compares each Rf leg with
       its body on vss. Conversion gain and noise rows on the extracted core:
       17.60 to 22.43 mV/fC, and 388.7 e- at ss_hot.
   * - E2
     - A tanh limit fitted to each integrator's clipping level bends the
       model's 20 fC peak by about 7%, and the follower's output resistance
       moves the peak by about 2% without being a model parameter.
     - blocks model_agreement
     - Each stage of the Verilog-A model is exactly linear inside its limits
       and clips hard beyond them with a short parabolic knee (the CSA
       follower's and each integrator's levels from their own DC sweeps). The
       in-range curvature is a polynomial fitted to the DC sweeps' residuals,
       and the follower has a fitted output resistance (1.81 kOhm at tt).
     - The model testbench (bench ``model`` of signoff/nephos.toml) at every
       corner: the model's 20 fC peak against the transistors'
       (model_agreement), and the model's nonlinearity at the linearity
       testbench's eight amplitudes beside the transistors'. Figures in the
       README, section Results.
   * - E3
     - The pulse testbench probed 29 devices by their schematic paths, which
       the extraction renumbers, so six rows would fail on the extracted core.
     - blocks six rows
     - Judged testbenches probe nets only. The device printout moved to
       benches/oppoint.spice, which no row reads and which ``make oppoint``
       runs with ``signoff sim --schematic``. The startup testbench still
       probes the bias diode, because the bias cell stays schematic.
     - Pulse testbench at every corner on the extracted core, through
       ``make signoff``: every pulse row is met.
   * - E4
     - The dummy's folding node has only 60 to 70 fF of its own, so each
       10 fF of wiring costs about 2 degrees of the dummy's phase margin.
     - degrades a margin
     - The dummy's input, sink and cascode units are stacked at the centre of
       their rows and joined by one short wire. ``make extract`` gives 6.6 fF
       on ``foldd`` against the budget of 10 fF.
     - dummy_loop testbench at every corner on the extracted core: 51.9
       degrees at ff_hot, against 51.6 degrees on the schematic with
       estimated wire loads, and 50.9 degrees at ff_rchigh_hot_1v7. At the
       crossings the margin is 45.9 degrees at ss_rclow_hot
       (doc/crossings.rst).
   * - E5
     - The plan counted about 80 simulations and 7 minutes, while the
       configuration runs about 215, and the model bench will add block runs
       and a model sweep at each corner.
     - budget error
     - The CI time is measured on a clean clone and given in the README.
       The model testbench takes about 3 minutes a corner, most of it in the
       block runs, and runs again at every corner for the integrator fault.
     - ``bash .ci/run`` in a fresh clone with an empty HOME: 213 s on 8 cores
       with seven corners before the model testbench, and 831 s with it
       (commit 77acce3), inside the 30-minute aim (README, section
       Continuous integration).

Review of the plan with the drawn core
--------------------------------------

The changed plan (the channel plan with ``design_changes.rst``, including the
drawn core and the retune of g and tau) was reviewed again, with only the
specification and the changed plan as input. The reviewer used hand
calculation, single-device operating points and noise runs of kit devices, and
a numeric model of the Rf line and the CR-RC^4 chain with ideal amplifiers, and
simulated no channel or block. Its cases, and what the channel gave for each,
are below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - id
     - failing case
     - severity
     - outcome
     - test or run that covers it
   * - C1
     - The res_high_po width moves with the transistor corner, so pairing the
       passives against the transistors widens the tau spread. The reviewer
       estimated 2.59 us with ff transistors and high passives at 85 C, and
       1.41 us with ss transistors and low passives at -20 C, about 0.5%
       inside each end of the window.
     - degrades a margin
     - Confirmed by simulation with the core as extracted: 2.596 us with ff
       transistors, high passives, 85 C and 1.7 V, and 1.416 us with ss
       transistors, low passives and -20 C. Ci was reduced to balance the
       two ends at 2.585 and 1.410 us, and both crossings are now corners of
       the channel's sign-off (ff_rchigh_hot_1v7 and ss_rclow_cold). Wider
       shaper legs (w 1.41 um), which would halve the width term, were not
       tried.
     - ``make crossings`` (doc/crossings.rst), and every row at both
       corners in ``make signoff``.
   * - C2
     - The fold drains of the sink row are contacted over 2 um only. The
       diffusion resistance of the 0.29 um strips (about 120 Ohm/sq) drops
       14 to 21 mV of the sink's VDS with the contact at the centre of the
       finger, and the capacitance-only extraction does not show it.
     - degrades a margin
     - The sink contacts sit near the centre of the 14.4 um fingers. On the
       schematic at ss_rclow_cold the sink keeps 133 mV above VDSAT and the
       cascode 70 mV, so about 110 mV remain after the drop. The drop itself
       is not simulated. The CSA open-loop gain there is 74.3 dB, which the
       open project row lists.
     - ``make oppoint CORNER=ss_rclow_cold`` and the csa_loop testbench at
       ss_rclow_cold.
   * - C3
     - The plan's noise budget leaves out the sink-gate filter resistor (a
       parallel source of about 46 to 55 e-), and underrates the ``ref1``
       divider (48 to 57 e-) and the integrator input pairs (78 to 114 e-).
       Recomputed, the total is 373 to 383 e-, which matches the 389 e-
       simulated.
     - budget error
     - The budget in ``design_changes.rst`` now lists the simulated sources
       at ss_hot. The margin is 11 e- (2.8%), and 10.5 e- at
       ff_rchigh_hot_1v7.
     - ``make noise-breakdown CORNER=ss_hot`` and the noise testbench at
       ss_hot.
   * - C4
     - The plan's power table gives integrators 3 and 4 less current than
       integrators 1 and 2, but all four cells are identical. Four cells at
       the plan's larger currents would draw 1.395 mW.
     - budget error
     - The built cells are identical, with a 34 uA tail and an output stage
       sized for 18 uA each (14.7 uA as simulated in the channel at tt, K1
       below), and the channel then drew 1.219 mW at tt.
       ``design_changes.rst`` states the built currents.
     - Power testbench at tt.

The reviewer also checked and found sound: the gain window after the retune
and over the crossings; the stage swing and the headroom at 1.7 V; the
undershoot with Rpz on w 0.69 um legs (at most 0.14%); the baseline weights and
its 3 sigma; the ``ref1`` Thevenin resistance over the crossings (at most
18.7 kOhm); ss_hot as the noise corner; the extraction budget (0.6 e- from the
106 fF at ``in``); the effect of 78.5 dB of open-loop gain on linearity; the
follower's nonlinearity; the eight-section model line; and the CPU time of the
sign-off.

Review of the channel model
---------------------------

The channel model as built (the section "Channel model" of
``design_changes.rst``) was reviewed with only the specification, the channel
plan and ``design_changes.rst`` as input. The reviewer worked a numeric
macromodel of the shaper chain, calibrated to 396.8 mV at 20 fC, whose
amplifier internals are estimates, and simulated no project testbench. The
figures in the last column come from the model testbench at each corner
(``signoff sim signoff/nephos.toml model``, runs of 2026-12-25) and from the
range testbench of benches/datasheet.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - M1
     - The fit leaves the split between the integrator's two stages free, and
       the Miller capacitor comes out at 1.9 to 11.2 pF against 6.1 pF drawn.
       At the normal sink the 20 fC peak does not see it (396.73 to
       396.96 mV in the reviewer's macromodel), but with the planted quarter
       sink, where the stages slew, the macromodel's 20 fC peak is 306, 255
       or 410 mV with the three capacitors, and a 100 fC overload undershoots
       by -0.4, -30 or -281 mV.
     - misleads a user
     - In part. The Miller capacitor is now held at its drawn size against
       the fitted Ci, which scales it with the corner's MIM, and the healthy
       stage still fits within 0.08 to 0.37% in the pulse band. A stage that
       the drawn split cannot follow within 5% is fitted with the capacitor
       free, and the faulted stage needs that at ss_hot and
       ff_rchigh_hot_1v7. The first stage's current limit is not modelled,
       and the datasheet limits the model to charges up to about 1.5 times
       full scale.
     - The clean-clone CI at commit 77acce3: the model testbench at every
       corner with the drawn Miller capacitor gives a peak error of 0.04 to
       0.35%, and the fault run of the integrator sink fault reads
       model_linearity_64 at 13.9 to 45.0% of full scale. The transistors'
       20 fC pulse with the fault oscillates and cannot be measured at tt,
       ss_cold and ss_hot, and at the other four corners the model's peak
       differs from the transistors' by 2.8 to 48.6%.
   * - M2
     - The model clips the follower but not ``x``, so at 1 pC its ``x``
       reaches 4.9 V and its output recovers in 3.4 us, where the
       transistors' loop opens and the reviewer estimates 10 to 14 us.
     - misleads a user
     - Open. The fix is to limit ``x`` to the CSA's range at the corner.
       The datasheet gives the transistors' recovery after 200 fC (9.2 us at
       tt) and sends overload studies to the transistors.
     - A hand run of the model testbench's pulse deck at 200 fC at tt, with
       the fitted cards of the clean-clone run at commit 77acce3: +889 mV and
       back within 4 mV after 9.41 us, against +890 mV and 9.16 us on the
       transistors (recovery testbench of benches/datasheet.toml). The 1 pC
       case itself was not run.
   * - M3
     - Each model stage clips at the level of its DC sweep (+0.89 and
       -0.45 V at tt), but in the channel the last integrator's output stops
       near 1.56 V (+0.66 V), after which the third integrator's output
       falls away, so the transistors stay within 1% only up to 33 fC at tt
       and the model reads linear further.
     - misleads a user
     - Open. The model's nonlinearity is judged and quoted only from 0.4 to
       20 fC.
     - Range testbench of benches/datasheet.toml at tt: 0.21% up to 33 fC
       and 2.1% at 34 fC on the transistors, where the output stops near
       1.56 V. The model's sweep deck with charges to 50 fC, run by hand at tt
       with cards fitted with the drawn Miller capacitor: 0.18% up to 40 fC
       and 4.0% at 45 fC. Holding the Miller capacitor did not move this
       limit, and its cause in the model was not found.
   * - M4
     - A fault planted in one integrator instance would not reach the model,
       which fits one cell and uses it four times.
     - would block the model fault
     - The planted fault changes the integrator cell, so it reaches the
       block run and every instance of the model.
     - The fault entry of signoff/nephos.toml, caught on
       model_linearity_64.
   * - M5
     - The section said that the transistors' ``vref`` feeds gates only, but
       the divider's four Ri strings carry about 5 uA into it, which is 5 mV
       across the testbenches' 1 kOhm.
     - none, since each peak is measured from its own baseline
     - The sentence is corrected. The model's copy of ``vref`` stays, because
       the model's signal currents must not flow through the 1 kOhm.
     - The peak measurement takes its baseline before each pulse (tests of
       nephos/measure.py).

The reviewer also checked and found sound: the 20 fC agreement over the
stage split (within 0.06% in the macromodel); the CSA's fitted DC gain, which
keeps the peak within 1% as long as it stays above 70 dB; the first
integrator's ``ref1`` against ``vref`` (0.08 to 0.76% for a 2 mV move of 10 to
100 ns); the baseline shift per nA of leakage, which the model and the
transistors share; and the 64-charge sweep's step and CPU time. The reviewer
did not read the transistor netlists, the fit code or the model testbench.

Review of the built channel with the drawn core
-----------------------------------------------

The landed channel was read as at a design review (netlists, layout script and
GDS, extracted wiring, operating points, testbenches), with single runs on the
extracted core. Its cases are below. Unless a row says otherwise, the figures
come from ``make crossings`` over the 100-point grid on 2026-12-25 with the core
as extracted (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - B1
     - At ff, 85 C and 1.7 V the folding sinks sat 79 mV below saturation
       and the CSA's open-loop gain fell to 67 dB. With resistors low and
       MIM high the ENC was 405.85 e-. At sf and -20 C the cascode kept only
       9 mV. The first full grid found the same fault at fs, 85 C and 1.7 V
       (438.9 e-) and at sf, -20 C and 1.7 V (16.77 mV/fC).
     - blocks the noise and gain rows at allowed points
     - ``vcn`` comes from a replica of the sink in csa_bias: a quarter sink
       unit fed 0.90 of its saturation current sits in triode, and a denser
       diode in the cascodes' size bin sits on top. Both devices keep at
       least 60 mV above VDSAT at the grid's extremes (note
       ``csa_pz-cascode-bias-corners``). The open-loop gain row stays open
       with three recorded attempts.
     - ``make oppoint`` prints the sink's and the cascode's VDS less VDSAT
       at the 20 extreme grid points (schematic): 60 to 75 mV and at least
       60 mV. Noise at ff_rlow_chigh_hot_1v7 is 383.6 e- and the gain at
       sf_rlow_chigh_cold_1v7 17.5 mV/fC on the grid, whose worst noise is
       390.0 e- at ss_high_hot_1v7.
   * - B2
     - At ss, resistors and MIM low, -20 C and 1.9 V the peaking time was
       1.3998 us against 1.4 us. The passives and temperature take 1.763 of
       the 1.857 window and the channel took 1.847.
     - blocks the peaking row at an allowed point
     - Rin and Ri are drawn 2.85 um wide, where the width offset that
       follows the transistor corner moves them by 0.4% instead of 1.6%,
       the integrator's NMOS mirror is L 4 um and the bias resistor
       w 2.85 um, so the opamps' delay moves less with the supply and the
       corner. Ci was recentred (note ``channel-peaking-spread``). Faster
       integrator opamps were tried and widened the spread.
     - The grid: 1.422 us at ss_low_cold_1v9 to 2.562 us at
       ff_high_hot_1v7, 1.54% and 1.48% inside the window. ``make spread``
       writes the terms into doc/crossings.rst. Both ends are sign-off
       corners.
   * - B3
     - The input row had no guard ring, and its n-well also held the
       follower current sources and the loads. The dummy sink's drain
       contact was 3.8 um off centre.
     - degrades margin
     - The input row has its own n-well with an n+ ring on ``vdd`` inside it
       and a p+ ring on ``vss`` around it, the other PMOS share a second
       well, and both sinks' drain contacts sit at the middle of their
       fingers. The sizes of the drawn leaf are in cells/csa_core.toml,
       read by the generator and the layout.
     - ``signoff run signoff/csa_pz.toml``: DRC in KLayout and Magic with
       zero errors and LVS matched. tests/test_layout.py checks that the
       rings are closed and the contacts centred. Every row of
       signoff/nephos.toml runs on the new extraction.
   * - B4
     - The core's own stability testbench fed the core from ideal 5 uA
       sinks, so core_stability was taken at the typical current at every
       corner.
     - degrades a check
     - benches/core_loop.spice instantiates the bias cell in each copy of
       the broken loop, with the integrators' bias diodes on its other
       outputs (note ``core_loop-ideal-bias``).
     - core_stability at the five corners of signoff/csa_pz.toml in CI.

The reader also found 38 degrees of CSA phase margin with a 2 pF detector at
ff, high passives, 85 C and 1.7 V. With the replica bias the CSA loop keeps 45
degrees down to at most 1.2 pF over the grid (``cdet_min_pf`` of the csa_loop
testbench, doc/crossings.rst), and the project row
csa_stability_small_detector holds the 2 pF margin at every corner of the
sign-off.

Review of the crossing, shaping-time and array plan
---------------------------------------------------

The plan's sections on the crossings, the shaping-time select and the
eight-channel array were reviewed by hand calculation. F1 and F2 are built
with the shaping-time select. F3 and F4 belong to the array, which is not
built yet (eight_channel_array in signoff/pending), so their tests do not
exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - F1
     - With 1 us nominal and the slow mode's spread, the fast peaking
       reaches about 1.33 us at ff, high passives, 85 C and 1.7 V.
     - blocks the fast peaking row
     - The fast mode is set from the simulated fast pulse, at 0.967 us at
       tt (g = 2.33, tau = 0.179 us, 0.48 of the slow tau), with half of
       each Miller capacitor dropped so that the opamps keep up.
     - Row peaking_time_fast at the sign-off's corners, and the fast grid
       and its own spread table in doc/crossings.rst
       (0.711 us at fs_low_cold_1v9 to 1.266 us at sf_high_hot_1v7).
   * - F2
     - Switching Cpz puts a differentiated copy of the CSA step into a
       reference or adds a pole.
     - blocks fast gain and undershoot
     - Rpz, Cpz and the core stay as they are. Rin and Ri get parallel
       legs switched at the integrator's virtual ground, Ci a switched
       1.44 pF, and the divider twins switched at ``ref1``. The fast Ci's
       free plate is shorted to ``o`` in the slow mode, where it first put
       a copy of ``o1`` into ``ref1`` (note
       ``integrator-fast-ci-parking``).
     - Rows conversion_gain_fast and undershoot_fast at the sign-off's
       corners. The array run in the fast mode waits for the array
       (eight_channel_array in signoff/pending).
   * - F3
     - A peak detector reset to ``vref`` and one shared threshold ignore
       each channel's own baseline.
     - blocks the held-value budget
     - Waits for the array: each detector follows its own channel in reset.
     - Not built (eight_channel_array).
   * - F4
     - A hit during the readout is taken as a new event.
     - blocks the array's function
     - Waits for the array: edge trigger, re-arm after every hit is low.
     - Not built (eight_channel_array).
   * - F5
     - Worst figures fell at grid points outside the sign-off's corners, so
       CI did not judge the thinnest rows.
     - degrades coverage
     - Every grid point where a row comes within 2% of its limit (3 degrees
       for a margin) is a corner of signoff/nephos.toml. After the fixes
       above those are the four peaking-time ends, ss_low_cold_1v9,
       fs_low_cold_1v9, ff_high_hot_1v9 and sf_high_hot_1v7, besides
       ff_high_hot_1v7 and ss_low_cold_1v7, which were corners already.
     - ``make crossings`` lists the thin points beside the sign-off corner
       that holds each, and fails when its count of points outside a row
       differs from the sign-off's.

Review of the changed plan over the grid
----------------------------------------

The plan with ``design_changes.rst`` after the replica bias, the wider legs and
the guard rings was reviewed again, with only the specification and the
changed plan as input. The reviewer worked by hand calculation and small
numeric models from the kit's model files, and simulated no circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - G1
     - The noise budget at ss_hot listed sources that add in quadrature to
       363.7 e- against the 389 e- total, so about 138 e- was not assigned
       and the choice between a smaller Cf and a lower sink gm could not be
       made from it.
     - budget error
     - The remainder is the many smaller sources, which
       ``make noise-breakdown`` prints as one line. The report now fails
       when its sources do not add up to the total within 1%. The 380 e-
       goal is not reached (390.0 e- at ss_high_hot_1v7); the smaller Cf
       needs a new unit for Cf and Cpz in the drawn core and was not tried.
     - tests/test_noise_report.py, and ``make noise-breakdown
       CORNER=ss_hot``.
   * - G2
     - The baseline row rests on 30 samples. At 75.3 mV against 80 mV a
       reseeded run, or any change of the netlist that reorders the
       mismatch draws, could cross the limit with no change of design.
     - degrades a margin
     - ``make baseline-long`` runs 200 samples at tt and ss_cold. The joined
       design gives 72.9 mV at ss_cold (sigma 21.4 mV) and the sign-off's
       30 samples 67.9 mV. No term was cut in this round. The largest terms
       are the first two integrators' offsets.
     - ``make baseline-long`` (run of 2026-12-25) and the baseline rows in
       CI.
   * - G3
     - The tt open-loop gain was given twice, as 81.2 dB in the budget and
       about 15,000 (83.5 dB) in the model section.
     - misleads a user
     - The model section's figure came from the record before the replica
       bias. It now gives only the record's shape, and the open row gives
       the csa_loop testbench's figures.
     - csa_loop testbench at every corner (row csa_open_loop_gain).
   * - G4
     - ``cdet_min_pf`` read 2 pF where every detector of the sweep kept 45
       degrees, a floor of the sweep that reads like a limit.
     - misleads a user
     - The sweep starts at 1 pF, the figure is documented as the sweep's
       floor where every point passes, and the testbench fails when no
       detector keeps 45 degrees.
     - tests/test_measure.py, and the csa_loop testbench over the grid.

The reviewer also checked and found sound: start-up of the replica, which takes
only ``vbn``; the settling of the 2 MOhm and 10 pF filter inside the supply
ramp; the replica's noise at the input (6 e- or less); its mismatch against the
sinks; the pole-zero tracking with Rpz at 0.69 um and Rf at 0.35 um (a tail of
0.17% of the peak); the divider's tracking of the chain over the corners; the
wide legs' poly capacitance at the virtual ground; the element values and the
peaking range; and the power and output-stage currents.

Review of the built channel after the grid
------------------------------------------

The channel as it left the grid work and the plan's sections on the
shaping-time select and the array were read again, by hand calculation and one
scratch transient of two integrator cells with the fast legs. K1 belongs to the
shaping-time select. K2 and K3 belong to the array and its logic, which are not
built yet. K4 came later, from the datasheet's conditions.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - K1
     - The integrator's class A output stage sinks about 13 uA at tt, less
       than the 17 to 23 uA that the fast legs draw on stage 3's negative
       swing at 20 fC.
     - blocks the fast mode's gain, nonlinearity, swing and model rows
     - A second sink of 20 units joins in the fast mode (35.2 uA of sink at
       tt against 14.7 uA in the slow mode). The pulse testbench prints each
       stage's sink current and its largest negative demand, 18.9 uA at tt
       for stage 3 in the fast mode, a margin of 81%. A first
       sink of 16 units left 9.7% at sf_rhigh_clow_cold_1v7 (note
       ``integrator-fast-sink-corners``).
     - Rows sink_margin and sink_margin_fast (at least 20%) at the
       sign-off's corners, and the sink margin column of both grids in
       doc/crossings.rst (worst 31.0% slow and 23.4% fast, both at sf_rhigh_clow_cold_1v7).
   * - K2
     - Armed peak detectors keep the largest noise excursion since re-arm,
       about 4 mV after 10 ms.
     - blocks the held-value budget at low rates
     - Waits for the array: detectors in reset while armed, released
       together by an OR of the raw hits.
     - Not built (eight_channel_array in signoff/pending).
   * - K3
     - A pedestal read once at start-up does not hold over temperature and
       supply, and a 20 us blanking after a mode change leaves 4 mV.
     - blocks the held-value budget within the ranges
     - Waits for the array: pedestals read after every readout, and
       blanking after a ``fast`` change from the 0.4 mV settling time. The
       mode-change testbench prints that time (at most 9.0 us over the grid, at sf_high_hot_1v9, and 7.5 us to 4 mV).
     - The mode_change row and testbench at every sign-off corner. The
       logic's blanking is not built (eight_channel_array).
   * - K4
     - Settling figures hold only for a 1 ms supply ramp; no largest
       ``vref`` source impedance given.
     - misleads a user
     - Datasheet states the ramp, a source of at most 1 kOhm and its current.
     - Startup and baseline testbenches (1 ms, 1 kOhm).
