* cover_low_top: low band at code 0 with the varactor at its lowest capacitance
.param band=0 code=0 tune_high=1
.include $ROOT/benches/cover_body.inc
