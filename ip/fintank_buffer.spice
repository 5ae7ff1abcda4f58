.subckt fintank_buffer VDD VSS INP INN VBB OUTP OUTN

* TAIL
xtail tail VBB VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=60 ad=17.4 as=17.98 pd=137.4 ps=142 $ 60 units of 50 uA from VBB, 3 mA

* PAIR
xinp OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1.5 mA a side at gm/ID 4.6 and L 0.15 from the nfet_01v8 table, 29 fF a side
xinn OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1.5 mA a side at gm/ID 4.6 and L 0.15 from the nfet_01v8 table, 29 fF a side

* LOADS
xloadp VDD OUTP VSS sky130_fd_pr__res_high_po_5p73 l=1.66 $ 167 ohm, 1.5 mA puts the output common mode at VDD - 0.25 V
xloadn VDD OUTN VSS sky130_fd_pr__res_high_po_5p73 l=1.66 $ 167 ohm, 1.5 mA puts the output common mode at VDD - 0.25 V
coutp OUTP VSS 10f $ estimated wire load
coutn OUTN VSS 10f $ estimated wire load
cinp INP VSS 5f $ estimated wire load
cinn INN VSS 5f $ estimated wire load
.ends
