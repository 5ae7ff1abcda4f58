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
xdiodep mirror_p mirror_p VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 50 uA at code 4, gm/ID 10 at L 0.5 from the pfet_01v8 table
xoutp VBP mirror_p VDD VDD sky130_fd_pr__pfet_01v8 w=78 l=0.5 nf=15 ad=12.06 as=12.06 pd=87.84 ps=87.84 $ 15/4 of the diode plus 4% for its lower VSD, 187.5 uA at code 4
xtailp VBP VBP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of the core tail, I_tail / 24, at L 0.75, whose flicker current goes as 1/L^2 at a given current, so 2.25 times quieter than at L 0.5 while the tail gate still settles within 10 ns
xpullp VBP off_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the idle tail gate at VSS
cvbp VBP VSS 30f $ estimated wire load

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
xdiodes mirror_s mirror_s VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 50 uA at code 4, gm/ID 10 at L 0.5 from the pfet_01v8 table
xouts VBS mirror_s VDD VDD sky130_fd_pr__pfet_01v8 w=78 l=0.5 nf=15 ad=12.06 as=12.06 pd=87.84 ps=87.84 $ 15/4 of the diode plus 4% for its lower VSD, 187.5 uA at code 4
xtails VBS VBS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of the core tail, I_tail / 24, at L 0.75, whose flicker current goes as 1/L^2 at a given current, so 2.25 times quieter than at L 0.5 while the tail gate still settles within 10 ns
xpulls VBS off_s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the idle tail gate at VSS
cvbs VBS VSS 30f $ estimated wire load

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
