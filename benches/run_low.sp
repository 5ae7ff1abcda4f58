* run_low: whole fintank from enable in the low band, counted through d_cosim
.param band=0 ten=5n trst=10n
.include $ROOT/benches/run_body.inc
