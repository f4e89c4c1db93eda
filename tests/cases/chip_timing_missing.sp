* chip timing case: no tone start
.param period=10n t0=5n release=44.85n
.param first=57 length=200 cycles=259
