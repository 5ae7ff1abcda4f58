* run_high: whole fintank from enable in the high band, counted through d_cosim
.param band=1 ten=5n trst=10n
.include $ROOT/benches/run_body.inc
