Changes to the channel plan
===========================

The channel follows the plan of the architecture document (blocks, ports and
signal path), with the changes below. Each was made because a testbench missed a
limit, and the note named beside it gives the failing figure. The figures here
come from ``signoff sim`` runs of the testbenches at each corner, on the
schematic until the core was drawn and with the drawn core as extracted since.

Shaping time constant
---------------------

The plan set the RC tau to 0.463 us, expecting the Rf line and the amplifiers to
add about 4% to the ideal peak at 4 tau. The transistor channel added about
0.4 us (20%), and peaked at 2.27 us at tt and beyond 2.6 us at ss_hot. The RC
tau is now 0.371 us and the integrator gain g is 2.172, which give 1.94 us and
19.7 mV/fC at tt (note ``channel-peaking-and-gain``). The tt point balances the
margins of the slow and fast corners, for peaking (2.50 us at ss_hot, 1.46 us
at ff_cold) and for gain (17.49 and 22.43 mV/fC).

The extracted core then gave 17.05 mV/fC at ss_cold, 0.3% inside the limit,
because its in-to-xf coupling adds to Cf and its Rf line wiring is lighter
than the schematic's estimate. The trim leg of Ri was lengthened so that g is
2.183, and Ci was made smaller so that tau is 0.367 us (note
``csa_core-extracted-gain``). The crossings of passives against transistors
then peaked at 1.416 and 2.596 us, so Ci was made smaller again, to a tau of
0.364 us, which balances them at 1.410 and 2.585 us (note
``channel-crossing-peaking``). On the extracted core the channel gives
1.93 us and 19.84 mV/fC at tt, and 17.60 to 22.43 mV/fC over the seven
corners of the sign-off.

Over the whole grid that balance still left ss_low_cold_1v9 at 1.3998 us. Rin
and Ri are therefore drawn 2.85 um wide, where the kit's width offset moves them
by 0.4% instead of 1.6%. The integrator's NMOS mirror is L 4 um, so that the
opamps' delay moves less with the supply, and the bias block's resistor is
w 2.85 um, so that the bias currents move less with the transistor corner. Ci
of 3.76 pF (tau 0.370 us) then centres the grid's range at 1.4188 to 2.5660 us,
with 19.82 mV/fC at tt (note ``channel-peaking-spread``).

Shaper impedance
----------------

At ss_hot the channel gave 412 e- against 400 e-. Rf was tried at 10 MOhm and
rejected, because its line then broke the pole-zero cancellation. The shaper's
impedance was scaled by 0.6 instead (note ``channel-noise-ss-hot``).

.. list-table::
   :header-rows: 1

   * - element
     - plan
     - now
   * - Rin
     - 75 kOhm
     - 45 kOhm, three 15 kOhm legs (w 2.85 um)
   * - Ri
     - about 160 kOhm
     - 98.2 kOhm, six legs and a trim leg (w 2.85 um)
   * - Ci
     - about 2.9 pF
     - 3.76 pF
   * - Rpz
     - about 170 kOhm
     - 127.9 kOhm, eight legs and a half leg
   * - Cpz
     - about 9 pF
     - 11.5 pF, 46 units of Cf
   * - Rpz*Cpz
     - simulated CSA decay
     - 1.471 us, on the simulated decay
   * - Cpz*(Rpz||Rin)
     - integrator tau
     - 0.383 us

Reference divider
-----------------

Rpz is built from a 15 kOhm leg (res_high_po, w 0.69 um), no longer from Rf's
w 0.35 um leg. The divider is four strings of Rpz + Rin from ``vdum`` to
``ref1`` and four strings of Ri from ``ref1`` to ``vref``, each part drawn with
the legs of the element it stands for (Rpz at w 0.69 um, Rin and Ri at
w 2.85 um), 43.2 over 24.5 kOhm, with a Thevenin resistance of 15.6 kOhm and
about 5 uA. Its ratio is the chain's by construction, so it holds over the
resistor corners (note ``channel-baseline-corners``).

Dummy preamplifier
------------------

The dummy's follower has twelve units of the CSA follower's size, each with its
own source unit, and one extra PMOS source (xmst) supplies part of the divider
current. It is sized so that ``out`` equals ``vdum`` at tt. From an operating
point at each corner, ``out`` less ``vdum`` lies between -1.4 mV (ff_hot) and
+0.8 mV (ss_cold).

Charge amplifier
----------------

- The folding-node sink units are 28.8/16 um, four times the area of the first
  cut at the same W/L, for lower 1/f noise at the same VDSAT.
- The sink-gate filter is 2 MOhm with 20 pF, with about 26 pF of sink gate
  capacitance beside it (note ``csa_pz-sink-filter-startup``).
- 0.5 pF of MIM at ``x`` sets the loop's unity-gain frequency near 14 MHz at tt,
  because the larger sink lowered the pole at the folding node
  (note ``csa_pz-fold-pole``).
- The cascode gate ``vcn`` comes from a replica of the folding sink in
  csa_bias rather than from a follower on the dummy's ``x``. Two quarter sink
  units on ``vbn`` (7.2/16 um) set a reference current and carry 0.90 of it in
  triode, and a diode in the cascodes' size bin (3.2/3.8 um) on top lifts the
  folding node to 60 to 87 mV above the sinks' VDSAT at every grid point (on
  the schematic), with 2 MOhm and 10 pF between the replica and the cascode
  gates. The plan named one sink unit and one cascode unit, which would draw
  about 30 uA. The quarter units draw about a quarter of that each, and the
  diode is made denser than a cascode unit so that its extra VGS gives the
  margin (note ``csa_pz-cascode-bias-corners``). The dummy's ``x`` keeps 0.5
  pF in place of the old follower's gate (note ``csa_pz-dummy-load``).
- The PMOS mirror gates (load, follower sources, dummy) are filtered by 4 MOhm
  and 5 pF (note ``csa_pz-bias-noise``).

Drawn core
----------

The charge amplifier is split as the plan allows. The drawn leaf csa_core
holds the signal path and every matched device, and has no wire loads. The
schematic leaf csa_bias holds the bias network and the reference divider with
their wire loads, and csa_pz joins the two, closing the ``x`` and ``xd`` port
pairs with 5 fF and 3 fF of estimated wire.

The input row (ten input units with the dummy's unit at the centre) sits in an
n-well of its own, with an n+ ring on ``vdd`` inside it and a p+ ring on ``vss``
around it. The loads, load cascodes, follower sources and the dummy's sources
share a second n-well, whose two halves are joined over the top of the p+ ring,
and each follower keeps its own well. Both sinks' drain contacts sit at the
middle of their fingers (note ``csa_core-guard-ring-out-track``). The device
sizes of the drawn leaf are kept in cells/csa_core.toml, which the netlist
generator and the layout both read.

The layout is 395 by 279 um (0.11 mm2), larger than the plan's 0.06 mm2. The
sink row is one row of 24 fingers of 16 um length and sets the width at
391 um. The MIM array is 114 um square rather than 107 um, because plates of
different nets must stay 1.2 um apart and the tab of Cf must keep 1.34 um
from the next top plate. The extracted wiring stays inside the plan's budget
(``make extract``).

.. list-table::
   :header-rows: 1

   * - node
     - budget
     - extracted
   * - ``in``
     - 300 fF
     - 106 fF
   * - ``x`` (both ports)
     - 100 fF
     - 81 fF
   * - ``fold``
     - 100 fF
     - 71 fF
   * - dummy's ``foldd``
     - 10 fF
     - 6.6 fF
   * - Rf line, 39 inner nodes
     - 56 fF
     - 29 fF

To stay inside these, the folding nodes' drains are contacted over 2 um
only (note ``csa_core-fold-wiring``), and each MIM unit reaches its top plate
through four small met4 pads (note ``csa_core-mim-top-metal``).

Stability testbenches
---------------------

The drawn core's own loop testbench (core_loop) takes its bias from the bias
cell, with the integrators' bias diodes on the cell's other outputs, so the
core sees the real bias current at every corner (note ``core_loop-ideal-bias``).
The CSA loop testbench also runs the loop with detectors of 2 to 8 pF and
prints the smallest detector that keeps 45 degrees (``cdet_min_pf``).

Integrator currents
-------------------

All four integrators are the same cell. Each has a 34 uA tail (17 uA a side)
and a class A output stage of 14.7 uA at tt in the slow mode (35.2 uA in the
fast mode, pulse testbench at tt), with about 7 uA of bias, where the plan's
power table had given integrators 3 and 4 less current. The output stage had
been sized for 18 uA, and gives 10.0 uA at sf, high resistors and -20 C.

Channel model
-------------

The Verilog-A model (model/csa_pz.va and model/integrator.va, joined in
model/channel_model.spice) keeps the plan's blocks and its hard limits, with
three changes that the block runs called for.

- The CSA amplifier is a transconductance into an output node with its
  resistance and capacitance, behind one real pole and one pole pair, which
  the fit needs to follow the closed-loop edge of the charge step. The fit
  uses the loop gain above 20 kHz only, where the pulse has its energy. The
  block's loop record is one plain pole there and below: 11,480 (81.2 dB) at
  DC, the figure of the csa_loop testbench, falling as 1/f from about 550 Hz,
  with |T| f about 6.2 MHz between 3 and 40 kHz at tt (model testbench at tt in
  the clean-clone CI of commit 88ed5ce, csa_loop.txt of its block runs). The
  model's DC gain is a fitted equivalent and not the transistors'.
- The integrator is a two-stage amplifier with a Miller capacitor, its zero
  resistor, and a current limit on the second stage, in place of one pole and an
  output resistance. The single pole missed the stage gain by about 3% in the
  pulse band, since the block shows a second pole near 10 MHz and an output
  resistance that falls from 166 kOhm at DC to about 1/gm of the output device.
  Its gain g, tau and gain-bandwidth follow from the fitted elements. The AC
  run alone leaves the split between the two stages open, and with the Miller
  capacitor free the fit put it anywhere from 1.9 to 11.2 pF against 6.1 pF
  drawn. Since that capacitor sets the slewing at the sink limit, it is held
  at its drawn size against the fitted Ci (5.4 to 6.8 pF over the corners),
  and the healthy stage is then fitted within 0.08 to 0.37% in the pulse
  band. A stage that the drawn split cannot follow within 5%, such as one with
  its output sink cut, is fitted again with the capacitor free. The first
  stage has no current limit of its own.
- The modules return their currents to a copy of ``vref`` inside
  channel_model. In the transistors only the divider's DC current of about
  5 uA at tt in the slow mode flows into ``vref``, but the modules return every
  signal current there. With those currents through the 1 kOhm source of the
  testbenches, the model's 20 fC peak came out 23% low.

The first integrator's reference is ``vref`` in the model and ``ref1`` in the
channel, where the divider's 15.6 kOhm lets ``ref1`` move by about 2 mV on the
edge. The block fit of the CSA runs with the real first integrator and ``ref1``,
and the channel comparison includes the difference.

Shaping-time select
-------------------

The ``fast`` pin selects a second shaping time of about 1 us. The plan's
switching point is kept: Rpz, Cpz and the drawn core are the same in both
modes, and every switch of the shaper meets an integrator's virtual ground
``vm``, where nothing swings. The values differ from the plan's because the
opamps take a larger share of the shorter pulse.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - element, each integrator
     - slow
     - fast
     - how it is switched
   * - Rin
     - 45 kOhm
     - 14.8 kOhm
     - two 11.0 kOhm legs in parallel, one transmission gate at ``vm``
   * - Ri
     - 98.2 kOhm
     - 34.5 kOhm
     - four legs and a trim leg in parallel, one transmission gate at ``vm``
   * - Ci
     - 3.76 pF
     - 5.2 pF
     - 1.44 pF joined at ``vm``, its free plate shorted to ``o`` in the slow mode
   * - Miller capacitor
     - 6.1 pF
     - 3.05 pF
     - one half parked with both plates at ``z``, its switch at ``y``
   * - output sink
     - 14 units
     - 34 units
     - 20 more units, switched in their source
   * - g and tau
     - 2.183 and 0.370 us
     - 2.33 and 0.179 us
     -

The plan's fast legs (19 and 42 kOhm, g kept) gave too little gain and too
long a peak. With the slow Miller capacitor in both modes the opamps cross at 4
to 7 MHz, close enough to 1/(2 pi tau) of the fast mode that each stage peaks
about 8% below its ideal ratio, and the fixed part of the peaking time stays at
about 0.41 us. Half of the Miller capacitor is therefore dropped in the fast
mode, and g and tau were set again from the simulated fast pulse: g = 2.33 and
tau = 0.179 us give 19.8 mV/fC and 0.945 us at tt (note
``integrator-fast-bandwidth``). The fast tau is 0.48 of the slow one, as the
review's case F1 expected.

The output stage stays class A. The fast legs load stage 3 with about
11 kOhm, so its negative swing at 20 fC asks up to 19 uA of the sink at tt,
more than the slow sink's 14.7 uA. A second sink of 20 units joins in the fast
mode, and its switch sits in the source. Sixteen units were first tried, and
left too little at high resistors and -20 C, where the bias current is lowest
(note ``integrator-fast-sink-corners``). The pulse testbench prints each
stage's sink current and its largest negative demand, and the rows
sink_margin and sink_margin_fast hold 20% over it in both modes.

Each capacitor switch carries its capacitor with an on-resistance under a
hundredth of its mode's tau at ss, -20 C and 1.7 V, with the kit's largest MIM
density. The switches testbench prints both products, and the rows
switch_time_constant_fast and switch_time_constant_slow hold them (note
``integrator-mode-switch-resistance``, where the first sizes missed).

The reference divider's strings get the same fast legs and switches as the
integrator, switched at ``ref1``, so the divider's ratio equals the chain's in
both modes. The fast Ci's free plate was first parked at the reference, which
put a differentiated copy of ``o1`` into ``ref1`` in the slow mode (note
``integrator-fast-ci-parking``), so it is now shorted to ``o``.

The pin is buffered once per channel by the mode_buffer cell, two inverters
that give ``fast_on`` and ``fast_n`` to the four integrators and the divider.

Budgets as simulated
--------------------

.. list-table::
   :header-rows: 1

   * - figure
     - plan
     - now, from the testbenches
   * - ENC at ss_hot
     - 373 e-
     - 390.0 e- on the extracted core: Rf 307 e-, input 131 e-, sinks 98 e-,
       integrator 1's Ri 63 e- and its transistors 61 e-, integrator 2's
       transistors 49 e- and Rin 48 e-, the ``ref1`` divider strings 42 and
       31 e-, the sink-gate filter resistors 42 e-, and 44 e- from the 63
       smallest sources (``make noise-breakdown CORNER=ss_hot``, run of
       2026-12-25, whose sources add up to the total)
   * - power at tt
     - 1.24 mW
     - 1.239 mW (``bash .ci/run`` in a clean clone of commit c4dc324)
   * - power at tt, fast mode
     - about 1.37 mW with a second sink of about 14 units
     - 1.385 mW with 20 units (``bash .ci/run`` in a clean clone of commit c4dc324)
   * - baseline, 3 sigma of 30 samples
     - 60 mV
     - 52.2 to 67.9 mV (ss_cold), mean and 3 sigma, at the five corners in
       the clean-clone CI of commit 88ed5ce, and
       72.9 mV at ss_cold with 200 samples (``make baseline-long``). The
       replica's devices reorder the mismatch draws, which moved the
       30-sample figure from 62 to 68 mV. With the same device list the old
       follower and the replica give the same sigma
       (note ``csa_pz-cascode-bias-corners``)
   * - CSA open-loop gain
     - above 80 dB
     - 81.2 dB at tt, 79.0 dB at ss_cold, 78.6 dB at ss_hot and 76.7 dB at
       ss_low_cold_1v7 (clean-clone CI of commit 88ed5ce), and 67.8 dB at the
       grid's worst point sf_low_hot_1v7 (``make crossings``), note
       ``csa_pz-open-loop-gain-attempt-4``
