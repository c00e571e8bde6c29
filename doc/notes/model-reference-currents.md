# Model peak 23% low from its reference currents

The first run of the model testbench at tt gave a model peak of 306.5 mV against 396.7 mV from the transistors, with a peaking time of 1.73 us and 6% of undershoot. Each stage's swing fell further behind the transistors' (73.3 mV at `csa` but 97.7 mV against 112.9 mV at `o2`).

The modules return every signal current to their `ref` port, and channel_model tied `ref` to `vref`, which the testbenches feed through 1 kOhm. The stages' signal currents moved `vref` and fed back into every stage. The transistors return only the reference divider's DC current there.

channel_model now makes a copy of `vref` that draws nothing from it and ties every module's `ref` to the copy. The model then gave 397.4 mV and 1.925 us at tt, 0.16% from the transistors.
