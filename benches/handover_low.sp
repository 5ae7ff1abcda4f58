* handover_low: the low band from a long EN low through the bias cell's hand-over, then the high band after the change
.param first=0
.include $ROOT/benches/handover_body.inc
.end
