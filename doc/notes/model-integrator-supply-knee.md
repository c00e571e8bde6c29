# Integrator DC sweep short of the supply at ff and 85 C

The model testbench refused the integrator's DC sweep at ff_hot and ff_high_hot_1v9 ("the DC sweep does not clip at both ends") and at ff_high_hot_1v7 ("the knee of 168 mV is not a short one") in the sign-off run of commit 9823e47. At 1.9 V and 85 C the output's positive limit is the supply itself, which the output approaches slowly: at the sweep's end of -0.5 V it was still rising with 22% of the stage's gain, at +0.93 V above its idle level. Halving the sweep's step was tried first and made no difference.

The sweep now starts at -0.6 V, in 2 mV steps, and the fit takes a knee of up to 0.2 V as a limit. The knee starts about 0.77 V above idle, above the largest stage swing at 20 fC (0.45 V). The model testbench then ran at ff_hot, ff_high_hot_1v7, ff_high_hot_1v9 and tt (`signoff sim signoff/nephos.toml model --corner ff_hot,ff_high_hot_1v9,ff_high_hot_1v7,tt`).
