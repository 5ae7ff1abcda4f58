.subckt fintank_leads P1P P1N S2P S2N C1P C1N C2P C2N

* PRIMARY
* half the differential lead of the primary (Design notes, Lead model): metal 5 sheets from
* 12 um pins 9.2 um apart down to the pair exits 93 um in, the anti-parallel fixed MIMs 8 and 23 um
* in, bank rows 35 to 71 um in, varactors beside the pins on a 4.2 um metal 3 VTUNE strap 75 um long,
* each part weighted by the square of its share of the winding's capacitance, and the larger figure
* of codes 0 and 15 kept
rl1p P1P m1p 0.069
ll1p m1p C1P 6.8p
rl1n P1N m1n 0.069
ll1n m1n C1N 6.8p

* SECONDARY
* same geometry with 12.56 um fixed MIMs, 7.04 um bank units and a 79 um VTUNE strap
rl2p S2P m2p 0.064
ll2p m2p C2P 6.3p
rl2n S2N m2n 0.064
ll2n m2n C2N 6.3p
.ends fintank_leads
