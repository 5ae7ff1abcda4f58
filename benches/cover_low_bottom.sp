* cover_low_bottom: low band at code 15 with the varactor at its highest capacitance
.param band=0 code=1 tune_high=0
.include $ROOT/benches/cover_body.inc
