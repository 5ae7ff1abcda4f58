.subckt fintank_leads P1P P1N S2P S2N C1P C1N C2P C2N
* wiring of the drawn core between each winding pin and the devices behind it, at the plan's budget
* until the drawn geometry gives its own values
rl1p P1P m1p 0.175
ll1p m1p C1P 25p
rl1n P1N m1n 0.175
ll1n m1n C1N 25p
rl2p S2P m2p 0.22
ll2p m2p C2P 31p
rl2n S2N m2n 0.22
ll2n m2n C2N 31p
.ends fintank_leads
