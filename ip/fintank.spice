.subckt fintank VDD VSS IREF EN BAND D3 D2 D1 D0 TP2 TP1 TP0 TS2 TS1 TS0 VTUNE VCAL CKP CKN DIV
xbias VDD VSS IREF EN BAND TP2 TP1 TP0 TS2 TS1 TS0 vbp vbs vbb vbd VCAL fintank_bias
xcore VDD VSS c1p c1n c2p c2n vbp vbs D3 D2 D1 D0 VTUNE fintank_core
xleads p1p p1n s2p s2n c1p c1n c2p c2n fintank_leads
xtank p1p p1n s2p s2n VDD fintank_transformer
xbuffer VDD VSS p1p p1n vbb CKP CKN fintank_buffer
xdivider VDD VSS CKP CKN vbd DIV fintank_divider

* estimated wire load, buffer to divider and clock pins
cwck1 CKP VSS 15f
cwck2 CKN VSS 15f
.ends fintank
