* handover_high: the high band from a long EN low through the bias cell's hand-over, then the low band after the change
.param first=1
.include $ROOT/benches/handover_body.inc
.end
