* TAIL CODES OF THE OPERATING POINT
* primary code 3 (3.9 mA) and secondary code 1 (2.8 mA) hold both windings' swing low enough at
* ff_hot for the varactor oxide at the low end of VTUNE; benches/oscillator.py uses the same codes
vtp2 tp2_src 0 0
rtp2 tp2_src tp2 1k
vtp1 tp1_src 0 {vdd}
rtp1 tp1_src tp1 1k
vtp0 tp0_src 0 {vdd}
rtp0 tp0_src tp0 1k
vts2 ts2_src 0 0
rts2 ts2_src ts2 1k
vts1 ts1_src 0 0
rts1 ts1_src ts1 1k
vts0 ts0_src 0 {vdd}
rts0 ts0_src ts0 1k
