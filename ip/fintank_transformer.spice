* fintank_transformer: lumped model of the tank transformer, four coupled half-windings
* P1P P1N primary, S2P S2N secondary, both centre taps on VDD

.subckt fintank_transformer P1P P1N S2P S2N VDD

* PRIMARY, 2.5 nH differential
* halves couple at 0.7, so each half is 2.5n / (2 * 1.7)
lpa P1P pa 0.73529n
rpa pa VDD 1.034
lpb VDD pb 0.73529n
rpb pb P1N 1.034
rpp P1P P1N 969.5

* SECONDARY, 3.125 nH differential (L2/L1 = 1.25)
lsa S2P sa 0.91912n
rsa sa VDD 1.293
lsb VDD sb 0.91912n
rsb sb S2N 1.293
rsp S2P S2N 1211.8

* COUPLING
* cross terms of 0.2975 give 2 * 0.2975 / 1.7 = 0.35 between the differential windings
kp lpa lpb 0.7
ks lsa lsb 0.7
kx1 lpa lsa 0.2975
kx2 lpa lsb 0.2975
kx3 lpb lsa 0.2975
kx4 lpb lsb 0.2975
.ends fintank_transformer
