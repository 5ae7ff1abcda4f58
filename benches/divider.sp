* fintank_divider: divide ratio, DIV levels, duty and current at 1.7 and 4.3 GHz input, DIV with no input

* SUPPLIES
* The dividers have their own sources so that idd_ma holds the divider alone.
vdd vdd 0 {vdd}
vsupl vddl 0 {vdd}
vsuph vddh 0 {vdd}
vsupi vddi 0 {vdd}

* BIAS
* 50 uA into the VBD diode unit of fintank_bias, one per divider
ibl vdd vbdl 50u
xbl vbdl vbdl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibh vdd vbdh 50u
xbh vbdh vbdh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibi vdd vbdi 50u
xbi vbdi vbdi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
* 200 mV pp per side (400 mV pp differential) at the buffer output common mode, behind the
* 150 ohm load resistor of fintank_buffer
vlp slp 0 dc {vdd-0.25} sin({vdd-0.25} 0.1 1.7g 0 0 0)
vln sln 0 dc {vdd-0.25} sin({vdd-0.25} 0.1 1.7g 0 0 180)
rlp slp inlp 150
rln sln inln 150
vhp shp 0 dc {vdd-0.25} sin({vdd-0.25} 0.1 4.3g 0 0 0)
vhn shn 0 dc {vdd-0.25} sin({vdd-0.25} 0.1 4.3g 0 0 180)
rhp shp inhp 150
rhn shn inhn 150
* no input, as with a dead tank, both sides resting at the buffer output common mode
vip sip 0 {vdd-0.25}
vin sin 0 {vdd-0.25}
rip sip inip 150
rin sin inin 150

* DIVIDERS
xlow vddl 0 inlp inln vbdl divl fintank_divider
xhigh vddh 0 inhp inhn vbdh divh fintank_divider
xidle vddi 0 inip inin vbdi divi fintank_divider

* LOADS
* 10 fF and the counter's input inverter on each DIV
cll divl 0 10f
xlln dll divl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllp dll divl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
clh divh 0 10f
xlhn dlh divh 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlhp dlh divh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cli divi 0 10f
xlin dli divi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlip dli divi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP KICK
* ngspice has no noise, so each latch pair would stay at its balanced operating point. The divider
* with no input gets the same kick, so that a stage that runs by itself is not hidden there.
.ic v(xlow.d1p)={vdd} v(xlow.d2p)={vdd} v(xlow.d3p)={vdd} v(xlow.d4p)={vdd}
.ic v(xhigh.d1p)={vdd} v(xhigh.d2p)={vdd} v(xhigh.d3p)={vdd} v(xhigh.d4p)={vdd}
.ic v(xidle.d1p)={vdd} v(xidle.d2p)={vdd} v(xidle.d3p)={vdd} v(xidle.d4p)={vdd}

.control
set num_threads=1
save v(vdd) v(divl) v(divh) v(divi) i(vsupl) i(vsuph)
tran 2p 110n 0 5p

* UNIFORM GRID
* 2 ps samples, so k = 150 samples is 300 ps.
linearize v(vdd) v(divl) v(divh) v(divi) i(vsupl) i(vsuph)
let n = length(time)
let k = 150
let i1 = n - 1
let i2 = n - 2
let ik = n - 1 - k
let i2k = n - 1 - 2*k
let tedge = time[1,$&i1]
let tmid = time[$&k,$&ik]

* The first 30 ns hold the lock transient. After it the 1.7 GHz divider gives about 8 DIV periods
* and the 4.3 GHz one about 21.
let tskip = 30n
let thr = 0.5*mean(v(vdd))

* LOW DIVIDER, 1.7 GHz
let fin = 1.7e9
let d = v(divl) gt thr
let rising = (d[1,$&i1] - d[0,$&i2]) gt 0.5
let edges = mean(rising*(tedge ge tskip))*length(tedge)
if edges > 1
  meas tran t_first when v(divl)=$&thr rise=1 td=30n
  meas tran t_last when v(divl)=$&thr rise=last
  let edges = mean(rising*(tedge ge t_first))*length(tedge)
  let div_error_low = abs(fin*(t_last - t_first)/(edges - 1) - 16)
  let window = (time ge t_first) and (time lt t_last)
  let duty_low_pct = 100*mean(d*window)/mean(window)
  meas tran isup avg i(vsupl) from=$&t_first to=$&t_last
else
  * no DIV period after start-up: printed as a failure, never as a pass
  let div_error_low = 1000
  let duty_low_pct = 0
  meas tran isup avg i(vsupl) from=30n to=110n
end
let idd_low = -1000*isup
* levels settled for 300 ps on both sides. A level that DIV never settles at is printed as a
* failure (VOL 10 V, VOH 0 V).
let before = d[0,$&i2k]
let now = d[$&k,$&ik]
let after = d[2*$&k,$&i1]
let vnow = v(divl)[$&k,$&ik]
let lowset = (tmid ge tskip) and not(before) and not(now) and not(after)
let highset = (tmid ge tskip) and before and now and after
let vol_low = 10
let voh_low = 0
if vecmax(lowset) > 0.5
  let vol_low = vecmax(vnow*lowset - 10*not(lowset))
end
if vecmax(highset) > 0.5
  let voh_low = vecmin(vnow*highset + 10*not(highset))
end

* HIGH DIVIDER, 4.3 GHz
let fin = 4.3e9
let d = v(divh) gt thr
let rising = (d[1,$&i1] - d[0,$&i2]) gt 0.5
let edges = mean(rising*(tedge ge tskip))*length(tedge)
if edges > 1
  meas tran t_first when v(divh)=$&thr rise=1 td=30n
  meas tran t_last when v(divh)=$&thr rise=last
  let edges = mean(rising*(tedge ge t_first))*length(tedge)
  let div_error_high = abs(fin*(t_last - t_first)/(edges - 1) - 16)
  let window = (time ge t_first) and (time lt t_last)
  let duty_high_pct = 100*mean(d*window)/mean(window)
  meas tran isup avg i(vsuph) from=$&t_first to=$&t_last
else
  let div_error_high = 1000
  let duty_high_pct = 0
  meas tran isup avg i(vsuph) from=30n to=110n
end
let idd_high = -1000*isup
let before = d[0,$&i2k]
let now = d[$&k,$&ik]
let after = d[2*$&k,$&i1]
let vnow = v(divh)[$&k,$&ik]
let lowset = (tmid ge tskip) and not(before) and not(now) and not(after)
let highset = (tmid ge tskip) and before and now and after
let vol_high = 10
let voh_high = 0
if vecmax(lowset) > 0.5
  let vol_high = vecmax(vnow*lowset - 10*not(lowset))
end
if vecmax(highset) > 0.5
  let voh_high = vecmin(vnow*highset + 10*not(highset))
end

* NO INPUT
* With its clock balanced the first stage runs by itself, so DIV toggles without any input. Its
* frequency is printed from the first and last rising edges after start-up, and 0 when DIV has no
* two rising edges there.
let d = v(divi) gt thr
let rising = (d[1,$&i1] - d[0,$&i2]) gt 0.5
let edges = mean(rising*(tedge ge tskip))*length(tedge)
let idle_mhz = 0
if edges > 1
  meas tran t_first when v(divi)=$&thr rise=1 td=30n
  meas tran t_last when v(divi)=$&thr rise=last
  let edges = mean(rising*(tedge ge t_first))*length(tedge)
  let idle_mhz = 1e-6*(edges - 1)/(t_last - t_first)
end
let window = time ge tskip
let idle_level_v = mean(v(divi)*window)/mean(window)

* FIGURES
* worst of the two dividers for the levels and the current
let vol_v = vol_low
let voh_v = voh_low
if vol_high > vol_low
  let vol_v = vol_high
end
if voh_high < voh_low
  let voh_v = voh_high
end
let idd_ma = idd_low
if idd_high > idd_low
  let idd_ma = idd_high
end
echo "div_error_low = $&div_error_low"
echo "div_error_high = $&div_error_high"
echo "vol_v = $&vol_v"
echo "voh_v = $&voh_v"
echo "duty_low_pct = $&duty_low_pct"
echo "duty_high_pct = $&duty_high_pct"
echo "idd_ma = $&idd_ma"
echo "idle_mhz = $&idle_mhz"
echo "idle_level_v = $&idle_level_v"
.endc
.end
