* Channel model from the fitted blocks
* The .model cards csa_pz_fit and integrator_fit come from the model testbench's fits.
* Ports match the transistor channel, so a testbench takes either; vdd is unused.
* The cards are fitted in the mode of the run, so fast is unused as well.

.subckt channel_model in out vref fast vdd vss

* The modules return every signal current to ref, where the transistors return only
* the divider's DC current to vref, so ref is a copy of vref that draws nothing from it.
eref ref vss vref vss 1

* charge amplifier, follower and pole-zero
ncsa in csa pz ref csa_pz_fit

* shaper
nint1 pz o1 ref integrator_fit
nint2 o1 o2 ref integrator_fit
nint3 o2 o3 ref integrator_fit
nint4 o3 out ref integrator_fit
.ends channel_model
