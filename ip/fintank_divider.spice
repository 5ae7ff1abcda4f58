* CML LATCH
* Q follows D while CP is high and holds while CN is high. Widths and the tail come from the stage
* instance, junction areas follow the finger count.
.subckt fintank_divider_latch VDD VSS DP DN CP CN QP QN VBD wd=1 nd=1 wh=1 nh=1 wc=1 nc=1 nt=1 rl=24
* loads, 0.6 V swing at the stage current
xrp VDD QP VSS sky130_fd_pr__res_high_po_0p69 l={rl}
xrn VDD QN VSS sky130_fd_pr__res_high_po_0p69 l={rl}
* estimated wire load
cqp QP VSS 2f
cqn QN VSS 2f

* track pair, 25 to 33 uA/um with the tail split evenly (gm/ID 9 to 10 at L 0.15 from the nfet_01v8
* table)
xm1 QN DP track VSS sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf={nd}
+ ad={floor((nd+1)/2)*wd/nd*0.29} as={floor((nd+2)/2)*wd/nd*0.29}
+ pd={2*floor((nd+1)/2)*(wd/nd+0.29)} ps={2*floor((nd+2)/2)*(wd/nd+0.29)}
xm2 QP DN track VSS sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf={nd}
+ ad={floor((nd+1)/2)*wd/nd*0.29} as={floor((nd+2)/2)*wd/nd*0.29}
+ pd={2*floor((nd+1)/2)*(wd/nd+0.29)} ps={2*floor((nd+2)/2)*(wd/nd+0.29)}

* hold pair, same size as the track pair
xm3 QN QP hold VSS sky130_fd_pr__nfet_01v8 w={wh} l=0.15 nf={nh}
+ ad={floor((nh+1)/2)*wh/nh*0.29} as={floor((nh+2)/2)*wh/nh*0.29}
+ pd={2*floor((nh+1)/2)*(wh/nh+0.29)} ps={2*floor((nh+2)/2)*(wh/nh+0.29)}
xm4 QP QN hold VSS sky130_fd_pr__nfet_01v8 w={wh} l=0.15 nf={nh}
+ ad={floor((nh+1)/2)*wh/nh*0.29} as={floor((nh+2)/2)*wh/nh*0.29}
+ pd={2*floor((nh+1)/2)*(wh/nh+0.29)} ps={2*floor((nh+2)/2)*(wh/nh+0.29)}

* clock pair, same width and density as the data pairs
xm5 track CP tail VSS sky130_fd_pr__nfet_01v8 w={wc} l=0.15 nf={nc}
+ ad={floor((nc+1)/2)*wc/nc*0.29} as={floor((nc+2)/2)*wc/nc*0.29}
+ pd={2*floor((nc+1)/2)*(wc/nc+0.29)} ps={2*floor((nc+2)/2)*(wc/nc+0.29)}
xm6 hold CN tail VSS sky130_fd_pr__nfet_01v8 w={wc} l=0.15 nf={nc}
+ ad={floor((nc+1)/2)*wc/nc*0.29} as={floor((nc+2)/2)*wc/nc*0.29}
+ pd={2*floor((nc+1)/2)*(wc/nc+0.29)} ps={2*floor((nc+2)/2)*(wc/nc+0.29)}

* tail, nt fingers of the 2 um VBD unit, 50 uA each
xm7 tail VBD VSS VSS sky130_fd_pr__nfet_01v8 w={2*nt} l=0.5 nf={nt}
+ ad={floor((nt+1)/2)*0.58} as={floor((nt+2)/2)*0.58}
+ pd={2*floor((nt+1)/2)*2.29} ps={2*floor((nt+2)/2)*2.29}
.ends fintank_divider_latch

* DIVIDE-BY-2 STAGE
* The clock is AC coupled and biased at VCK. Taken straight from the previous stage, its common
* mode equals that of the data pairs, which pushes the clock pair into triode so that it no longer
* steers the whole tail.
.subckt fintank_divider_stage VDD VSS CP CN QP QN VBD VCK wd=1 nd=1 wh=1 nh=1 wc=1 nc=1 nt=1 rl=24
* coupling, about 53 fF against a few fF of clock gates
xcp KP CP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn KN CN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* bias, 40 kohm puts the coupling corner near 70 MHz, below the slowest stage clock of 212 MHz
xrbp KP VCK VSS sky130_fd_pr__res_high_po_0p35 l=40
xrbn KN VCK VSS sky130_fd_pr__res_high_po_0p35 l=40
* estimated wire load
ckp KP VSS 1f
ckn KN VSS 1f

* master inverts the slave output, so the pair toggles once per clock cycle
xmaster VDD VSS QN QP KP KN MP MN VBD fintank_divider_latch wd={wd} nd={nd} wh={wh} nh={nh} wc={wc} nc={nc} nt={nt} rl={rl}
xslave VDD VSS MP MN KN KP QP QN VBD fintank_divider_latch wd={wd} nd={nd} wh={wh} nh={nh} wc={wc} nc={nc} nt={nt} rl={rl}
.ends fintank_divider_stage

.subckt fintank_divider VDD VSS INP INN VBD DIV
* PREAMP
* A gain of 3 to 4 sharpens the 400 mV input, so that stage 1 spends little time with a balanced clock.
* pair, 20 uA/um at balance (gm/ID 10.7 at L 0.15 from the nfet_01v8 table)
xmp1 PAN INP PS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xmp2 PAP INN PS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
* tail, 8 units of the VBD mirror for 400 uA
xmp3 PS VBD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* loads, 2.4 kohm for the gain, output pole at 4.6 to 6.1 GHz over the corners
xrpp VDD PAP VSS sky130_fd_pr__res_high_po_0p69 l=4
xrpn VDD PAN VSS sky130_fd_pr__res_high_po_0p69 l=4
* estimated wire load
cpap PAP VSS 3f
cpan PAN VSS 3f

* CLOCK BIAS
* VCK sits halfway between VDD and one VBD-like diode drop. That leaves about 0.26 V on the stage
* tails at ss_cold and still lowers the clock common mode at ff_hot.
* divider, 8.5 kohm each for about 50 uA
xrck1 VDD VCK VSS sky130_fd_pr__res_high_po_0p35 l=7.6
xrck2 VCK VCD VSS sky130_fd_pr__res_high_po_0p35 l=7.6
* diode, copy of the VBD unit so its drop tracks the tail gates
xmck VCD VCD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* decoupling, 200 fF
xcck VCK VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* DIVIDE BY 16
* Currents fall down the chain with the clock rate. Every stage keeps 0.6 V of swing and runs its
* pairs at 25 to 33 uA/um.
* stage 1, 200 uA and 3 kohm
x1 VDD VSS PAP PAN D1P D1N VBD VCK fintank_divider_stage wd=3 nd=1 wh=3 nh=1 wc=3 nc=1 nt=4 rl=5.25
* stage 2, 100 uA and 6 kohm
x2 VDD VSS D1P D1N D2P D2N VBD VCK fintank_divider_stage wd=2 nd=1 wh=2 nh=1 wc=2 nc=1 nt=2 rl=11.62
* stage 3, 50 uA and 12 kohm
x3 VDD VSS D2P D2N D3P D3N VBD VCK fintank_divider_stage wd=1 nd=1 wh=1 nh=1 wc=1 nc=1 nt=1 rl=24.36
* stage 4, 50 uA and 12 kohm
x4 VDD VSS D3P D3N D4P D4N VBD VCK fintank_divider_stage wd=1 nd=1 wh=1 nh=1 wc=1 nc=1 nt=1 rl=24.36

* CML TO CMOS
* A three-mirror comparator, so OUT reaches both rails whatever the tail node does.
* input pair, 12.5 uA/um at balance (gm/ID 12 at L 0.15 from the nfet_01v8 table)
xm1 A D4P S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm2 B D4N S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* tail, 2 units for 100 uA
xm3 S VBD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* diode loads, 12.5 uA/um at full current, wide for a low VSG that leaves the input pair 0.2 V of
* VDS at ss_cold
xm4 A A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm5 B B VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* pmos mirrors, 1:2 for 200 uA into OUT
xm6 C A VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm7 OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* nmos mirror, 1:1, sinks the same 200 uA so both edges slew alike
xm8 C C VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm9 OUT C VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* estimated wire load
ca A VSS 1f
cb B VSS 1f
cc C VSS 1f
cout OUT VSS 1f

* OUTPUT BUFFER
* first inverter, small to load OUT lightly, pfet twice the nfet for a mid-rail threshold
xm10 OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter, 10-90% edges of 120 ps rising and 75 ps falling at tt into 10 fF and an inverter
xm12 DIV OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 DIV OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load
coutb OUTB VSS 1f
cdiv DIV VSS 2f
.ends fintank_divider
