.subckt fintank_core VDD VSS P1P P1N S2P S2N VBP VBS D3 D2 D1 D0 VTUNE

* PRIMARY PAIR AND TAIL
* gm/ID about 10.5 at 25 uA/um (nfet_01v8 table, L 0.15) gives gm 20 mS a side at 2 mA, 3 times the high-mode loss
* the tail runs at code 3 (3.9 mA), which holds the primary near 0.4 V a side at ff_hot so that the
* varactor oxide stays within its rating at the low end of VTUNE
xm1 P1P P1N tailp VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93
xm2 P1N P1P tailp VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93
* 24 fingers, each the bias cell's 6 um by 0.75 um diode. W/L and VDSAT (near 0.43 V at code 4, 4.5 mA)
* are those of the L 0.5 tail. 1.5 times its L gives 2.25 times its area and a flicker noise power 2.25
* times lower, while the bias cell's tail gate still settles within 10 ns
xm3 tailp VBP VSS VSS sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=21.75 as=21.75 pd=157.2 ps=157.2

* SECONDARY PAIR AND TAIL
* same pair; its tail runs at code 1 (2.8 mA), which holds the secondary near 0.38 V a side at ff_hot
* so that the varactor oxide stays within its rating at the low end of VTUNE
xm4 S2P S2N tails VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93
xm5 S2N S2P tails VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93
* same size as the primary tail, for the same VDSAT, flicker noise and tail gate settling
xm6 tails VBS VSS VSS sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=21.75 as=21.75 pd=157.2 ps=157.2

* BANKS
* one bias divider a bit serves both banks, because the feeds carry no DC current
xbias3 VDD VSS D3 bias3 fintank_bank_bias
xbias2 VDD VSS D2 bias2 fintank_bank_bias
xbias1 VDD VSS D1 bias1 fintank_bank_bias
xbias0 VDD VSS D0 bias0 fintank_bank_bias
xbankp P1P P1N VSS D3 D2 D1 D0 bias3 bias2 bias1 bias0 fintank_bank_primary
xbanks S2P S2N VSS D3 D2 D1 D0 bias3 bias2 bias1 bias0 fintank_bank_secondary

* VARACTORS
* gate on VTUNE so the device tunes; a gate on the tank would sit in accumulation at VDD
* L 0.25 keeps the channel resistance low at 3.6 GHz, and 300 um gives about 2.5% each way at code 15
xvp1 P1P VTUNE P1P P1P sky130_fd_pr__pfet_01v8 w=300 l=0.25 nf=60 ad=44.22 as=44.22 pd=322.7 ps=322.7
xvp2 P1N VTUNE P1N P1N sky130_fd_pr__pfet_01v8 w=300 l=0.25 nf=60 ad=44.22 as=44.22 pd=322.7 ps=322.7
xvs1 S2P VTUNE S2P S2P sky130_fd_pr__pfet_01v8 w=340 l=0.25 nf=68 ad=50.03 as=50.03 pd=365 ps=365
xvs2 S2N VTUNE S2N S2N sky130_fd_pr__pfet_01v8 w=340 l=0.25 nf=68 ad=50.03 as=50.03 pd=365 ps=365

* CODE LINE DECOUPLING
* the off switches couple the tank's second harmonic onto the code lines, which a logic output
* behind about 1 kohm would let ripple beyond the rails; 0.5 pF holds each line to the rail
xcd3 D3 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcd2 D2 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcd1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcd0 D0 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* FIXED CAPACITANCE
* two MIMs in anti-parallel across each winding, so that the tank current does not return through
* VSS. Trimmed on the extracted core with its lead model so that each band end clears its target
* by the same margin, code 0 at ss_cold with VTUNE at the top and code 15 at ff_hot with VTUNE at the
* bottom
xcfp1 P1P P1N sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75
xcfp2 P1N P1P sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75
xcfs1 S2P S2N sky130_fd_pr__cap_mim_m3_1 w=12.24 l=12.24
xcfs2 S2N S2P sky130_fd_pr__cap_mim_m3_1 w=12.24 l=12.24
.ends fintank_core

* BANK UNITS
* a bit is MIM, switch, MIM across the winding; its switch nodes sit at VSS when on and at VDD/2
* when off, so an off switch never forward-biases its junctions or sees more than the swing plus VDD/2
.subckt fintank_bank_unit_primary TP TN A B
* one step of the 15 that span code 0 to code 15, about 90 fF a side at tt. The MIMs run 11.5%
* high at ss_cold while the wiring does not, so the unit is held small enough that the first
* steps stay below 2.25% there
xca TP A sky130_fd_pr__cap_mim_m3_1 w=6.54 l=6.54
xcb TN B sky130_fd_pr__cap_mim_m3_1 w=6.54 l=6.54
.ends fintank_bank_unit_primary

.subckt fintank_bank_unit_secondary TP TN A B
* the secondary's step keeps its capacitance in ratio with the primary's at every code
xca TP A sky130_fd_pr__cap_mim_m3_1 w=7.04 l=7.04
xcb TN B sky130_fd_pr__cap_mim_m3_1 w=7.04 l=7.04
.ends fintank_bank_unit_secondary

* BIT BIAS
* BIAS is VSS with the bit on and VDD/2 from 50 kohm with it off
.subckt fintank_bank_bias VDD VSS D BIAS
xru VDD BIAS VSS sky130_fd_pr__res_high_po_0p35 l=17.5
xrd BIAS VSS VSS sky130_fd_pr__res_high_po_0p35 l=17.5
* 1 um pulls the 100 kohm pull-up to within 20 mV of VSS
xmb BIAS D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fintank_bank_bias

* PRIMARY BANK
.subckt fintank_bank_primary TP TN VSS D3 D2 D1 D0 bias3 bias2 bias1 bias0

* bit 0, one unit
xu0a TP TN a0 b0 fintank_bank_unit_primary
* Ron about 30 ohm per 8 um at VGS 1.8 V, so the bank Q stays near 30 at 3.6 GHz
xs0 a0 D0 b0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* 40 kohm bias feeds are 8 times the off node's reactance at 3 GHz, so they add little loss
xr0a a0 bias0 VSS sky130_fd_pr__res_high_po_0p35 l=7
xr0b b0 bias0 VSS sky130_fd_pr__res_high_po_0p35 l=7

* bit 1, two units
xu1a TP TN a1 b1 fintank_bank_unit_primary
xu1b TP TN a1 b1 fintank_bank_unit_primary
* twice the width of the bit below, for the same Ron times C
xs1 a1 D1 b1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xr1a a1 bias1 VSS sky130_fd_pr__res_high_po_0p35 l=7
xr1b b1 bias1 VSS sky130_fd_pr__res_high_po_0p35 l=7

* bit 2, four units
xu2a TP TN a2 b2 fintank_bank_unit_primary
xu2b TP TN a2 b2 fintank_bank_unit_primary
xu2c TP TN a2 b2 fintank_bank_unit_primary
xu2d TP TN a2 b2 fintank_bank_unit_primary
* twice the width of the bit below, for the same Ron times C
xs2 a2 D2 b2 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
xr2a a2 bias2 VSS sky130_fd_pr__res_high_po_0p35 l=7
xr2b b2 bias2 VSS sky130_fd_pr__res_high_po_0p35 l=7

* bit 3, eight units
xu3a TP TN a3 b3 fintank_bank_unit_primary
xu3b TP TN a3 b3 fintank_bank_unit_primary
xu3c TP TN a3 b3 fintank_bank_unit_primary
xu3d TP TN a3 b3 fintank_bank_unit_primary
xu3e TP TN a3 b3 fintank_bank_unit_primary
xu3f TP TN a3 b3 fintank_bank_unit_primary
xu3g TP TN a3 b3 fintank_bank_unit_primary
xu3h TP TN a3 b3 fintank_bank_unit_primary
* twice the width of the bit below, for the same Ron times C
xs3 a3 D3 b3 VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.86 as=9.86 pd=72.93 ps=72.93
xr3a a3 bias3 VSS sky130_fd_pr__res_high_po_0p35 l=7
xr3b b3 bias3 VSS sky130_fd_pr__res_high_po_0p35 l=7
.ends fintank_bank_primary

* SECONDARY BANK
.subckt fintank_bank_secondary TP TN VSS D3 D2 D1 D0 bias3 bias2 bias1 bias0

* bit 0, one unit, switches scaled with the larger unit for the same bank Q
xu0a TP TN a0 b0 fintank_bank_unit_secondary
xs0 a0 D0 b0 VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.96 as=1.96 pd=14.37 ps=14.37
xr0a a0 bias0 VSS sky130_fd_pr__res_high_po_0p35 l=7
xr0b b0 bias0 VSS sky130_fd_pr__res_high_po_0p35 l=7

* bit 1, two units
xu1a TP TN a1 b1 fintank_bank_unit_secondary
xu1b TP TN a1 b1 fintank_bank_unit_secondary
* twice the width of the bit below, for the same Ron times C
xs1 a1 D1 b1 VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=3.26 as=3.26 pd=23.95 ps=23.95
xr1a a1 bias1 VSS sky130_fd_pr__res_high_po_0p35 l=7
xr1b b1 bias1 VSS sky130_fd_pr__res_high_po_0p35 l=7

* bit 2, four units
xu2a TP TN a2 b2 fintank_bank_unit_secondary
xu2b TP TN a2 b2 fintank_bank_unit_secondary
xu2c TP TN a2 b2 fintank_bank_unit_secondary
xu2d TP TN a2 b2 fintank_bank_unit_secondary
* twice the width of the bit below, for the same Ron times C
xs2 a2 D2 b2 VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.87 as=5.87 pd=43.11 ps=43.11
xr2a a2 bias2 VSS sky130_fd_pr__res_high_po_0p35 l=7
xr2b b2 bias2 VSS sky130_fd_pr__res_high_po_0p35 l=7

* bit 3, eight units
xu3a TP TN a3 b3 fintank_bank_unit_secondary
xu3b TP TN a3 b3 fintank_bank_unit_secondary
xu3c TP TN a3 b3 fintank_bank_unit_secondary
xu3d TP TN a3 b3 fintank_bank_unit_secondary
xu3e TP TN a3 b3 fintank_bank_unit_secondary
xu3f TP TN a3 b3 fintank_bank_unit_secondary
xu3g TP TN a3 b3 fintank_bank_unit_secondary
xu3h TP TN a3 b3 fintank_bank_unit_secondary
* twice the width of the bit below, for the same Ron times C
xs3 a3 D3 b3 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=16 ad=11.1 as=11.1 pd=81.93 ps=81.93
xr3a a3 bias3 VSS sky130_fd_pr__res_high_po_0p35 l=7
xr3b b3 bias3 VSS sky130_fd_pr__res_high_po_0p35 l=7
.ends fintank_bank_secondary
