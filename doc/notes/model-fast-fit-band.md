# Fast-mode model fitted past its band

The first fast-mode model testbench fitted each integrator's AC run up to 5 MHz, as in the slow mode. The fast mode's loops cross near 10 MHz, and above about 3 MHz the model's two stages with their Miller capacitor no longer follow the cell (the fitted gain was 14% high at 5 MHz). Fitting that region pulled the pulse band, and the fit missed the stage gain by 1.3% near 1.5 MHz at tt. The model's 20 fC peak came out 1.55% low at tt and 2.69% low at ss_hot, against the row's 3% (`signoff sim signoff/nephos.toml model --corner tt,ss_hot --at fast=1`, before the change).

The fast mode's fit now stops at 3 MHz. It then follows the stage within 0.37% up to 2 MHz at tt, and the same runs gave 0.91% at tt and 1.57% at ss_hot. The slow mode keeps its 5 MHz, where the model follows the cell within 0.04% in the pulse band.
