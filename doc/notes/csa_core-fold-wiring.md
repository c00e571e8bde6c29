# Folding-node wiring over budget

The first cut of the transistor rows contacted every drain strip over its whole width. The extraction then gave 202 fF on `fold` and 20 fF on the dummy's `foldd`, against budgets of 100 fF and 10 fF, because each contact strip sat beside the gates and the source straps over 14 to 20 um.

The drains of `fold` and `foldd` in the input, sink and cascode rows are now contacted over 2 um only, at the height of their met2 track. The extraction gives 70.5 fF on `fold` and 6.6 fF on `foldd` (`make extract`). The unmodelled spreading resistance of the drain diffusion is estimated at tens of ohms per row, which is small beside the sink's output resistance.
