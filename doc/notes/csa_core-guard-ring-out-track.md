# Output wiring beside the input track after the guard rings

The first redraw with the input row in its own n-well put the follower's current sources above the loads, on the far side of the input's guard rings, and brought their drains to the channel through a second `out` pin. The met3 `out` track then ran 22 um further along the `in` track, and the extraction gave 4.31 fF between `in` and `out` against 3.26 fF before. That capacitance acts in parallel with Cf, and the 20 fC pulse at tt fell from 396.74 to 395.92 mV.

The sources are now back beside the follower, left of the guard rings, and the second n-well reaches them over the top of the p+ ring, so that the `out` track keeps its old span. The extraction gives 3.26 fF between `in` and `out` again (`make extract`).
