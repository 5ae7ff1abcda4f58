* cover_high_bottom: high band at code 15 with the varactor at its highest capacitance
.param band=1 code=1 tune_high=0
.include $ROOT/benches/cover_body.inc
