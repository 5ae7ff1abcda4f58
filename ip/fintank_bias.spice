.subckt fintank_bias VDD VSS IREF EN BAND TP2 TP1 TP0 TS2 TS1 TS0 VBP VBS VBB VBD VCAL

* REFERENCE
xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=44.8 l=4 nf=16 ad=12.992 as=12.992 pd=98.88 ps=98.88 $ 16 units of 6.25 uA at L 4, gm/ID near 7 (9 uA/um at L 1 in the nfet_01v8 table, a quarter at L 4), so that the mirror chain's white and flicker noise, multiplied 45 times into the tail, stays low

* MODE LOGIC
xnband band_b BAND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpband band_b BAND VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnoffpa off_p EN offp_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xnoffpb offp_mid BAND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpoffpa off_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xpoffpb off_p BAND VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnonp on_p off_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xponp on_p off_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnoffsa off_s EN offs_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xnoffsb offs_mid band_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpoffsa off_s EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xpoffsb off_s band_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnons on_s off_s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpons on_s off_s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnbitp0a bitp0_b on_p bitp0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xnbitp0b bitp0_mid TP0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpbitp0a bitp0_b on_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xpbitp0b bitp0_b TP0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnbitp0 bitp0 bitp0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpbitp0 bitp0 bitp0_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnbitp1a bitp1_b on_p bitp1_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xnbitp1b bitp1_mid TP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpbitp1a bitp1_b on_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xpbitp1b bitp1_b TP1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnbitp1 bitp1 bitp1_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpbitp1 bitp1 bitp1_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnbitp2a bitp2_b on_p bitp2_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xnbitp2b bitp2_mid TP2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpbitp2a bitp2_b on_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xpbitp2b bitp2_b TP2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnbitp2 bitp2 bitp2_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpbitp2 bitp2 bitp2_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnbits0a bits0_b on_s bits0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xnbits0b bits0_mid TS0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpbits0a bits0_b on_s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xpbits0b bits0_b TS0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnbits0 bits0 bits0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpbits0 bits0 bits0_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnbits1a bits1_b on_s bits1_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xnbits1b bits1_mid TS1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpbits1a bits1_b on_s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xpbits1b bits1_b TS1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnbits1 bits1 bits1_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpbits1 bits1 bits1_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnbits2a bits2_b on_s bits2_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xnbits2b bits2_mid TS2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpbits2a bits2_b on_s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xpbits2b bits2_b TS2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size
xnbits2 bits2 bits2_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum size
xpbits2 bits2 bits2_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, minimum size

* PRIMARY TAIL DAC
xfixp fix_p IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=4 nf=4 ad=3.248 as=3.248 pd=24.72 ps=24.72 $ 4 units, the fixed part of 4 + code
xsfixp mirror_p on_p fix_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, drop below 10 mV
xbitp0 dacp0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 1 unit
xsbitp0 mirror_p bitp0 dacp0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, drop below 10 mV
xbitp1 dacp1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=4 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36 $ 2 units
xsbitp1 mirror_p bitp1 dacp1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, drop below 10 mV
xbitp2 dacp2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=4 nf=4 ad=3.248 as=3.248 pd=24.72 ps=24.72 $ 4 units
xsbitp2 mirror_p bitp2 dacp2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, drop below 10 mV
xkeepp keep_p IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a trickle at L 8 that holds the mirror gate near threshold
xskeepp mirror_p off_p keep_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keep-alive switch
xdiodep mirror_p mirror_p dsrc_p VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 50 uA at code 4, gm/ID 10 at L 0.5 from the pfet_01v8 table
xdsrcp dsrc_p VSS VDD VDD sky130_fd_pr__pfet_01v8 w=20.6 l=0.5 nf=2 ad=1.5 as=1.5 pd=12 ps=12 $ always on, the output switches' drop at the diode's current density, so that the mirror ratio holds
xoutp odrain_p mirror_p osrc_p VDD sky130_fd_pr__pfet_01v8 w=78.8 l=0.5 nf=15 ad=12.19 as=12.19 pd=88.64 ps=88.64 $ 15/4 of the diode plus 5% for its lower VSD behind its drain switch, 187.5 uA at code 4
xtailp VBP tgate_p tsrc_p VSS sky130_fd_pr__nfet_01v8 w=6 l=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of the core tail, I_tail / 24, at L 0.75, whose flicker current goes as 1/L^2 at a given current, so 2.25 times quieter than at L 0.5 while the tail gate still settles within 10 ns
xpullp VBP off_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the idle tail gate at VSS
cvbp VBP VSS 30f $ estimated wire load

* PRIMARY START PATH
* The start output leaves the gate by a switch in its drain and the start diode by a switch in its gate, so neither moves charge of its own onto the gate.
xsowp odrain_p handover VBP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ start output to the gate, LVT for the 1 V gate at ss_cold; wider slows the gate's 10 ns settling
xsodp odrain_p handover VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the open switch's far side low, because an LVT pfet with VDD on its gate and its source leaks microamps into the gate at ff_hot
xoswp osrc_p source_off VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=6 as=6 pd=48 ps=48 $ turns the start output off once its drain switch is open, so that its source node empties into the pull-down and not into the gate
xsdwp tgate_p handover VBP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties the start diode's gate to the tail gate and carries no DC current, so the diode keeps the mirror ratio
xsdnp tgate_p handover_b VBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the low voltages at EN; standard Vt and L 0.5, so that it leaks about 20 pA when off at ff_hot
xsdop tgate_p handover VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the start diode off
xsddp VBP handover_b VBP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ dummy, half the output switch's channel, takes back the charge it releases onto the gate
xtswp tsrc_p on_p VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6 as=6 pd=48 ps=48 $ always on in the selected band, the same drop as xfswp

* PRIMARY FILTER PATH
xrgp mirror_p repgate_p VSS sky130_fd_pr__res_high_po w=0.35 l=1028 $ 1 Mohm keeps the filter output's gate charge off the mirror gate at EN
xrepswp repsrc_p VSS VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=6 as=6 pd=48 ps=48 $ always on, the start output switch's drop
xrepp repdrain_p repgate_p repsrc_p VDD sky130_fd_pr__pfet_01v8 w=78 l=0.5 nf=15 ad=12.06 as=12.06 pd=87.84 ps=87.84 $ filter output, 15/4 of the diode plus 4% for its lower VSD, on from EN
xrdpn repdrain_p on_p diode_p VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.5 as=1.5 pd=20 ps=20 $ LVT, because a tail gate of 0.9 to 1.15 V turns a standard switch off at ss_cold
xrdpp repdrain_p off_p diode_p VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3 as=3 pd=40 ps=40
xfdiodep diode_p diode_p fsrc_p VSS sky130_fd_pr__nfet_01v8 w=6 l=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ filter diode, a copy of xtailp
xfswp fsrc_p on_p VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6 as=6 pd=48 ps=48 $ source switch, the same drop as xtswp
xrfp diode_p filter_p VSS sky130_fd_pr__res_high_po w=0.35 l=2055 $ 2.0 Mohm; res_high_po_0p35 would read noiseless in .noise
xcfp VSS filter_p VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=4 nf=30 ad=0 as=0 pd=0 ps=0 $ 10 pF of gate oxide, 8 kHz with the resistor, whose share of the tail current noise at 1 MHz is then about 23 pA/rtHz
xsbpn diode_p bypassp filter_p VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.5 as=1.5 pd=20 ps=20 $ bypass, charges the filter from the filter diode until the start path is off
xsbpp diode_p bypassp_b filter_p VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3 as=3 pd=40 ps=40
xsbdp filter_p bypassp filter_p VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.5 as=1.5 pd=20 ps=20 $ dummy, half the bypass pfet's channel, takes back the charge it leaves on the filter
xsjpn filter_p joinp VBP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3 as=3 pd=40 ps=40 $ join, 100 to 400 ohm, whose noise is 15 to 30 pA/rtHz of tail current
xsjpp filter_p joinp_b VBP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=6 as=6 pd=80 ps=80

* SECONDARY TAIL DAC
xfixs fix_s IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=4 nf=4 ad=3.248 as=3.248 pd=24.72 ps=24.72 $ 4 units, the fixed part of 4 + code
xsfixs mirror_s on_s fix_s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, drop below 10 mV
xbits0 dacs0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 1 unit
xsbits0 mirror_s bits0 dacs0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, drop below 10 mV
xbits1 dacs1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=4 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36 $ 2 units
xsbits1 mirror_s bits1 dacs1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, drop below 10 mV
xbits2 dacs2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=4 nf=4 ad=3.248 as=3.248 pd=24.72 ps=24.72 $ 4 units
xsbits2 mirror_s bits2 dacs2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, drop below 10 mV
xkeeps keep_s IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a trickle at L 8 that holds the mirror gate near threshold
xskeeps mirror_s off_s keep_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keep-alive switch
xdiodes mirror_s mirror_s dsrc_s VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 50 uA at code 4, gm/ID 10 at L 0.5 from the pfet_01v8 table
xdsrcs dsrc_s VSS VDD VDD sky130_fd_pr__pfet_01v8 w=20.6 l=0.5 nf=2 ad=1.5 as=1.5 pd=12 ps=12 $ always on, the output switches' drop at the diode's current density, so that the mirror ratio holds
xouts odrain_s mirror_s osrc_s VDD sky130_fd_pr__pfet_01v8 w=78.8 l=0.5 nf=15 ad=12.19 as=12.19 pd=88.64 ps=88.64 $ 15/4 of the diode plus 5% for its lower VSD behind its drain switch, 187.5 uA at code 4
xtails VBS tgate_s tsrc_s VSS sky130_fd_pr__nfet_01v8 w=6 l=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of the core tail, I_tail / 24, at L 0.75, whose flicker current goes as 1/L^2 at a given current, so 2.25 times quieter than at L 0.5 while the tail gate still settles within 10 ns
xpulls VBS off_s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the idle tail gate at VSS
cvbs VBS VSS 30f $ estimated wire load

* SECONDARY START PATH
* The start output leaves the gate by a switch in its drain and the start diode by a switch in its gate, so neither moves charge of its own onto the gate.
xsows odrain_s handover VBS VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ start output to the gate, LVT for the 1 V gate at ss_cold; wider slows the gate's 10 ns settling
xsods odrain_s handover VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the open switch's far side low, because an LVT pfet with VDD on its gate and its source leaks microamps into the gate at ff_hot
xosws osrc_s source_off VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=6 as=6 pd=48 ps=48 $ turns the start output off once its drain switch is open, so that its source node empties into the pull-down and not into the gate
xsdws tgate_s handover VBS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties the start diode's gate to the tail gate and carries no DC current, so the diode keeps the mirror ratio
xsdns tgate_s handover_b VBS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the low voltages at EN; standard Vt and L 0.5, so that it leaks about 20 pA when off at ff_hot
xsdos tgate_s handover VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the start diode off
xsdds VBS handover_b VBS VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ dummy, half the output switch's channel, takes back the charge it releases onto the gate
xtsws tsrc_s on_s VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6 as=6 pd=48 ps=48 $ always on in the selected band, the same drop as xfsws

* SECONDARY FILTER PATH
xrgs mirror_s repgate_s VSS sky130_fd_pr__res_high_po w=0.35 l=1028 $ 1 Mohm keeps the filter output's gate charge off the mirror gate at EN
xrepsws repsrc_s VSS VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=6 as=6 pd=48 ps=48 $ always on, the start output switch's drop
xreps repdrain_s repgate_s repsrc_s VDD sky130_fd_pr__pfet_01v8 w=78 l=0.5 nf=15 ad=12.06 as=12.06 pd=87.84 ps=87.84 $ filter output, 15/4 of the diode plus 4% for its lower VSD, on from EN
xrdsn repdrain_s on_s diode_s VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.5 as=1.5 pd=20 ps=20 $ LVT, because a tail gate of 0.9 to 1.15 V turns a standard switch off at ss_cold
xrdsp repdrain_s off_s diode_s VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3 as=3 pd=40 ps=40
xfdiodes diode_s diode_s fsrc_s VSS sky130_fd_pr__nfet_01v8 w=6 l=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ filter diode, a copy of xtails
xfsws fsrc_s on_s VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6 as=6 pd=48 ps=48 $ source switch, the same drop as xtsws
xrfs diode_s filter_s VSS sky130_fd_pr__res_high_po w=0.35 l=2055 $ 2.0 Mohm; res_high_po_0p35 would read noiseless in .noise
xcfs VSS filter_s VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=4 nf=30 ad=0 as=0 pd=0 ps=0 $ 10 pF of gate oxide, 8 kHz with the resistor, whose share of the tail current noise at 1 MHz is then about 23 pA/rtHz
xsbsn diode_s bypasss filter_s VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.5 as=1.5 pd=20 ps=20 $ bypass, charges the filter from the filter diode until the start path is off
xsbsp diode_s bypasss_b filter_s VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3 as=3 pd=40 ps=40
xsbds filter_s bypasss filter_s VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.5 as=1.5 pd=20 ps=20 $ dummy, half the bypass pfet's channel, takes back the charge it leaves on the filter
xsjsn filter_s joins VBS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3 as=3 pd=40 ps=40 $ join, 100 to 400 ohm, whose noise is 15 to 30 pA/rtHz of tail current
xsjsp filter_s joins_b VBS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=6 as=6 pd=80 ps=80

* FAST PATH TIMER
xtreset ramp EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the ramp at VDD while EN is low
xtsw ramp EN tmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsink tmid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ about 3 uA from IREF, so that the fast path ends 1.7 to 2.2 us after IREF is present, about twice the filter's charge time
xtlatch tmid done VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ snaps the ramp to VSS once the timer has ended
xtcap VSS ramp VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=4 nf=18 ad=0 as=0 pd=0 ps=0 $ 6 pF
xtinvn ramp_low ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1 keeps the slow ramp's crossing current small
xtinvp ramp_low ramp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndoneb done_b ramp_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the slow crossing, and with the latch makes one sharp edge for every step below
xpdoneb done_b ramp_low VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndone done done_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdone done done_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HAND-OVER STEPS
* Each step rises slowly and falls at once, so that EN low resets the sequence as soon as the ramp is back at VDD.
xdn1a stage1 done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ weak at L 2, a few ns: the filter joins the gate while the bypass still ties it to the filter diode
xdp1a stage1 done VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1b early stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1b early stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xdn2a stage2 early VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ and the start path turns off after the join
xdp2a stage2 early VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2b step1 stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2b step1 stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xdn3a stage3 step1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ weak at L 16, 37 ns or more: the filter diode pulls the joined gate back after the start path's step before the bypass opens
xdp3a stage3 step1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn3b joined stage3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp3b joined stage3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* SWITCH CONTROLS
* The join and the bypass act in the selected band only, so that an idle filter stays isolated.
xnjoined joined_b joined VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpjoined joined_b joined VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsoff source_off joined_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both start output source switches
xpsoff source_off joined_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhanb handover_b step1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the start switches and their dummies
xphanb handover_b step1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhan handover handover_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphan handover handover_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnjoipa joinp_b on_p joip_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnjoipb joip_mid early VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpjoipa joinp_b on_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpjoipb joinp_b early VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnjoip joinp joinp_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpjoip joinp joinp_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbyppa bypassp_b on_p bypp_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbyppb bypp_mid joined_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbyppa bypassp_b on_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbyppb bypassp_b joined_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbypp bypassp bypassp_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbypp bypassp bypassp_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnjoisa joins_b on_s jois_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnjoisb jois_mid early VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpjoisa joins_b on_s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpjoisb joins_b early VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnjois joins joins_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpjois joins joins_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbypsa bypasss_b on_s byps_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbypsb byps_mid joined_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbypsa bypasss_b on_s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbypsb bypasss_b joined_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbyps bypasss bypasss_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbyps bypasss bypasss_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUFFER AND DIVIDER UNITS
xunit unit IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=4 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36 $ 2 units, 12.5 uA
xunitdiode unit unit VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 12.5 uA, gm/ID 12 at L 1 from the pfet_01v8 table
xbufsrc VBB unit VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 4 x unit, 50 uA
xbufdiode VBB VBB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA per 2 um unit
xdivsrc VBD unit VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 4 x unit, 50 uA
xdivdiode VBD VBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA per 2 um unit
cvbb VBB VSS 20f $ estimated wire load
cvbd VBD VSS 20f $ estimated wire load

* VARACTOR REPLICA
xcalsink VCAL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=4 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36 $ 2 units, 12.5 uA
xcal VCAL VCAL VDD VDD sky130_fd_pr__pfet_01v8 w=65 l=0.25 nf=13 ad=10.15 as=10.15 pd=74.06 ps=74.06 $ 0.19 uA/um, VSG just below |Vtp| puts VCAL mid-range on the varactor C-V
cvcal VCAL VSS 10f $ estimated wire load
.ends
