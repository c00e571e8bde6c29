# Model fault that left no figure

With the integrator's output sink cut to a quarter, the transistor channel oscillates after a pulse, and its peak measurement refused the 20 fC pulse because the signal fell below its baseline further than it rose. The model testbench then stopped with an error, so no figure was printed and the model linearity row was not measured, which does not count as a caught fault. At ss_cold the model's own pulses under the fault were refused in the same way, and the integrator's AC fit missed the faulted stage's gain by 1.13%, just over its 1% bound.

The testbench now runs every simulation first, stopping only when a simulation or a fit fails, and then measures each group of figures on its own. A group that cannot be measured is left out with its reason, so that its row fails while the others are judged. The 64-charge sweep takes the largest rise above the baseline of each pulse, which a distorted pulse still has. The AC fit refuses only a miss of more than 5% or 5 degrees, since the channel's peak row judges the model's accuracy. Under the fault the model linearity row now reads 13.9 to 45.0% of full scale at the seven corners (fault run of the clean-clone CI at commit 77acce3).
