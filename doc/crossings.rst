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

.. end worst extracted

Thin points
-----------

Each grid point where a row comes within 2% of its limit (3 degrees for a phase
margin) must be a corner of the sign-off, so that CI judges the row there.

.. begin thin extracted

.. end thin extracted

Grid
----

.. begin grid extracted

.. end grid extracted
