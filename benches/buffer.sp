fintank_buffer: output swing at 2.2 and 3.6 GHz, common mode, current and input load

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vddhi vddhi 0 {vdd}

* VBB FROM A 50 UA UNIT
ibias vdd vbb 50u
xunit vbb vbb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TANK DRIVE, 0.3 V PEAK A SIDE ABOUT VDD, 25 OHM A SIDE
vlop lop 0 dc {vdd} ac 0.5 sin({vdd} 0.3 2.2g 0 0 0)
vlon lon 0 dc {vdd} ac 0.5 180 sin({vdd} 0.3 2.2g 0 0 180)
rlop lop inlop 25
rlon lon inlon 25
vhip hip 0 dc {vdd} ac 0.5 sin({vdd} 0.3 3.6g 0 0 0)
vhin hin 0 dc {vdd} ac 0.5 180 sin({vdd} 0.3 3.6g 0 0 180)
rhip hip inhip 25
rhin hin inhin 25

* BUFFERS
xlo vddlo 0 inlop inlon vbb outlop outlon fintank_buffer
xhi vddhi 0 inhip inhin vbb outhip outhin fintank_buffer

* DIVIDER INPUT AND CLOCK PIN, 30 FF AND 100 FF A SIDE
cdivlop outlop 0 30f
cdivlon outlon 0 30f
cpinlop outlop 0 100f
cpinlon outlon 0 100f
cdivhip outhip 0 30f
cdivhin outhin 0 30f
cpinhip outhip 0 100f
cpinhin outhin 0 100f

.control
set num_threads=1
save vdd inlop i(vlop) outlop outlon outhip outhin i(vddlo) i(vddhi)

* INPUT LOAD, differential drive, per side, at 2.2 and 3.6 GHz
ac lin 2 2.2g 3.6g
let cin = -imag(i(vlop)/v(inlop))/(2*pi*real(frequency))
let cin_ff = vecmax(cin)*1e15
echo "cin_ff = $&cin_ff"

* SWING, last 2 ns of 6 ns
tran 2p 6n 0 2p
let dlo = v(outlop) - v(outlon)
let dhi = v(outhip) - v(outhin)
let cmlo = (v(outlop) + v(outlon))/2
let cmhi = (v(outhip) + v(outhin))/2
meas tran lo_max max dlo from=4n to=6n
meas tran lo_min min dlo from=4n to=6n
meas tran hi_max max dhi from=4n to=6n
meas tran hi_min min dhi from=4n to=6n
meas tran cm_lo avg cmlo from=4n to=6n
meas tran cm_hi avg cmhi from=4n to=6n
meas tran i_lo avg i(vddlo) from=4n to=6n
meas tran i_hi avg i(vddhi) from=4n to=6n
let swing_low_mvpp = (lo_max - lo_min)*1e3
let swing_high_mvpp = (hi_max - hi_min)*1e3
let vcm_out_v = min(cm_lo, cm_hi)
let vcm_below_vdd_v = v(vdd)[0] - vcm_out_v
let idd_ma = max(-i_lo, -i_hi)*1e3

echo "swing_low_mvpp = $&swing_low_mvpp"
echo "swing_high_mvpp = $&swing_high_mvpp"
echo "vcm_out_v = $&vcm_out_v"
echo "vcm_below_vdd_v = $&vcm_below_vdd_v"
echo "idd_ma = $&idd_ma"
.endc
.end
