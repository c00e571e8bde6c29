# Model sweep with one point off its line

The 64-charge sweep at tt showed one point, at 3.8 fC, 0.017% of full scale below the smooth curve of its neighbours. The sweep ran with a 10 ns largest step over its 1.28 ms, and the step that fell on that peak was long enough to cut it.

The sweep now runs with a 2 ns largest step. The curve is smooth, the figure moved from 0.0245% to 0.0240% of full scale at tt, and the run takes about 10 s.
