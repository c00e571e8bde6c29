# Fast Ci parked at ref

The first cut of the fast mode kept the free plate of the fast integrating capacitor (xcif, then 1.7 pF) at `ref` through a transmission gate while the slow mode ran, because `ref` is the idle level of the virtual ground. In the slow mode the capacitor then hung from the output `o` to `ref`. For integrator 1, `ref` is `ref1`, the divider tap with a Thevenin resistance of 15.7 kOhm, so a differentiated copy of `o1` reached the first integrator's positive input. The slow 20 fC pulse at tt moved from 1.937 us and 395.5 mV to 1.867 us and 398.7 mV (`signoff sim signoff/nephos.toml pulse --corner tt`, extracted core). For integrators 2 to 4 the same path puts the output's current into the shared `vref` pin.

The slow mode now shorts the capacitor's free plate to `o`, so both plates follow the output and no current flows into `ref`. Its free plate then idles at the level of `o`, which is `vref`, as `vm` is in integrators 2 to 4. The slow pulse came back to 1.938 us and 395.5 mV.

Integrator 1 is the exception, because its `vm` idles at `ref1`, about 0.13 V above `vref`. On a change to the fast mode its capacitor charges by that difference, and the mode-change testbench shows the kick and its settling.
