# Model testbench fails from a plain shell

`signoff run signoff/nephos.toml` in a fresh shell stopped in the model testbench with "No module named 'scipy'". The sign-off starts each command testbench and each post script in the project's root with the `python3` that PATH gives, and only `make` puts build/venv/bin on PATH, so a shell without it ran the system Python, which has no scipy.

Every command and post line in the configurations now names build/venv/bin/python, so the sign-off takes the project's environment however it is called. `make venv` must have run first, as the README says.
