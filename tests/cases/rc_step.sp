rc step for a wrdata sample
v1 in 0 pulse(0 1 0 1n 1n 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
tran 2n 24n
wrdata rc_pairs.txt v(in) v(out)
set wr_singlescale
wrdata rc_single.txt v(in) v(out)
.endc
.end
