* TAIL CODES OF THE OPERATING POINT
* primary code 3 (3.9 mA) and secondary code 1 (2.8 mA) hold both windings' swing low enough at
* ff_hot for the varactor oxide at the low end of VTUNE; benches/oscillator.py uses the same codes
vtp2 tp2 0 0
vtp1 tp1 0 {vdd}
vtp0 tp0 0 {vdd}
vts2 ts2 0 0
vts1 ts1 0 0
vts0 ts0 0 {vdd}
