# Slow-mode model after the Miller switch grew

The Miller half's switch became a pfet_01v8_lvt of 24 um (note `integrator-mode-switch-resistance`). Since then the integrator's AC response in the slow mode carries a feature near 1 to 3 MHz that the model's two stages do not follow. The fit with the drawn Miller capacitor misses the stage gain by 2.1% in the pulse band at tt, where it had missed by 0.04%, and its first-stage capacitance c1 sits at its lower bound. The model's 20 fC peak moved from 0.07% to 1.11% below the transistors' at tt, and 1.77% at ff_high_hot_1v7 (`signoff sim signoff/nephos.toml model --corner ff_hot,ff_high_hot_1v9,ff_high_hot_1v7,tt`), against the row's 3%.

A lower top of the fitted band (2 or 3 MHz, as in the fast mode) left 1.2 to 1.9% in the pulse band, and freeing the Miller capacitor 1.9%. The cause in the cell was not found in this round, and the row holds with less margin than before.
