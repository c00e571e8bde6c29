# Fast mode with the slow Miller capacitor

With the slow mode's 6.1 pF Miller capacitor in both modes, the fast legs that centre the peaking time (Rin 11.0 kOhm, Ri 26.4 kOhm, tau about 0.136 us) gave 17.2 mV/fC at tt with g = 2.48, where g = 2.18 gives 19.8 mV/fC in the slow mode. Each integrator's output peaked about 8% below the ideal CR-RC^n ratio to the stage before it, and the fixed part of the peaking time (the peak less four taus) stayed at about 0.41 us, as large as in the slow mode. The opamps' crossover, 4 to 7 MHz, is too close to 1/(2 pi tau) of the fast mode, and the error of each integrator grows with the ratio of the two.

The fast mode now drops half of the Miller capacitor (xccs, 3.05 pF). Its switch sits at `y`, which swings by millivolts, and in the fast mode both plates are held at `z`. With the second output sink switched in too, the loops cross at 5.5 to 9.6 MHz in the fast mode, and the phase margin stays at 63 degrees or more at ss_cold, ss_hot and ff_hot (`signoff sim signoff/nephos.toml integrator_loop --at fast=1`). The fast legs were then set again: g = 2.33 and tau = 0.179 us give 19.8 mV/fC and 0.945 us at tt.

The first netlist of this change named the switch gates `fast_on`, the channel's net, inside the integrator, whose ports are `fast` and `fast_n`. The gates floated, the operating point failed with a singular matrix at `xint2.xcore.fast_on`, and the transient started from a state where the charge amplifier sat at 0.52 V. A failed operating point is not an error in ngspice, so only the pulse's measurement caught it.
