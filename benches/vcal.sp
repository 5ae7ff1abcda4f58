fintank_bias: VCAL against the C-V curve of the pfet varactor

vdd vdd 0 {vdd}
iref vdd iref 100u

* BIAS, EN high, BAND high, TP = 4, every control pin behind 1 kohm
xbias vdd 0 iref en band tp2 tp1 tp0 ts2 ts1 ts0 vbp vbs vbb vbd vcal fintank_bias
vhigh high_src 0 {vdd}
vlow low_src 0 0
ren high_src en 1k
rband high_src band 1k
rtp2 high_src tp2 1k
rtp1 low_src tp1 1k
rtp0 low_src tp0 1k
rts2 low_src ts2 1k
rts1 low_src ts1 1k
rts0 low_src ts0 1k
cfilt vcal 0 10p

* VARACTOR, gate on VTUNE, source, drain and body on VDD
vtune vtune 0 dc 0 ac 1
xvar vdd vtune vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

.control
set num_threads=1
save vdd vcal i(vtune)

* C-V SWEEP, 10 mV steps
let vtune_grid = vector(200)*0.01
let cvar = vtune_grid*0
let k = 0
while k < 200
  alter vtune dc = vtune_grid[k]
  ac lin 1 100meg 100meg
  let cvar[k] = -imag(i(vtune))/(2*pi*1e8)
  let k = k + 1
end

* RANGE ENDS AND CENTRE
op
let supply = v(vdd)
let vcal_v = v(vcal)
let v_low = supply - 1.5
if v_low < 0.2
  let v_low = 0.2
end
let v_high = supply - 0.2
let k = floor(v_low/0.01)
let c_high = cvar[k] + (cvar[k+1] - cvar[k])*(v_low - vtune_grid[k])/0.01
let k = floor(v_high/0.01)
let c_low = cvar[k] + (cvar[k+1] - cvar[k])*(v_high - vtune_grid[k])/0.01
let c_mid = (c_high + c_low)/2
let k = floor(v_low/0.01)
while cvar[k+1] > c_mid
  let k = k + 1
end
let v_centre = vtune_grid[k] + 0.01*(cvar[k] - c_mid)/(cvar[k] - cvar[k+1])

* SHARE AT VCAL
let k = floor(vcal_v/0.01)
let c_cal = cvar[k] + (cvar[k+1] - cvar[k])*(vcal_v - vtune_grid[k])/0.01
let vcal_share_pct = 100*(c_high - c_cal)/(c_high - c_low)

echo "vcal_share_pct = $&vcal_share_pct"
echo "vcal_v = $&vcal_v"
echo "vcentre_v = $&v_centre"
.endc
.end
