* chip timing case: a record longer than the simulated cycles
.param period=10n t0=5n release=44.85n tone_start=475n
.param first=57 length=200 cycles=250
