fintank_bias: tail DAC settling, tail current, VCAL, own current and idle level

* SUPPLIES
* Each bias instance has its own supply so that its own current can be read.
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vdrain drain 0 1.0

* REFERENCE CURRENTS
irefa vdd irefa 100u
irefb vdd irefb 100u
irefc vdd irefc 100u

* ENABLE AND STATIC INPUTS
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_src en 1k
vhigh high_src 0 {vdd}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k

* BAND HIGH, TP = 4
xa vdda 0 irefa en high high low low low low low vbpa vbsa vbba vbda vcala fintank_bias

* BAND LOW, TS = 7
xb vddb 0 irefb en low low low low high high high vbpb vbsb vbbb vbdb vcalb fintank_bias

* BAND HIGH, TP = 0, the slowest code
xc vddc 0 irefc en high low low low low low low vbpc vbsc vbbc vbdc vcalc fintank_bias

* CORE TAILS
vsensea drain draina 0
xtailpa draina vbpa 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
xtailsa drain vbsa 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
xtailpb drain vbpb 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsenseb drain drainb 0
xtailsb drainb vbsb 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsensec drain drainc 0
xtailpc drainc vbpc 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
xtailsc drain vbsc 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4

* BUFFER AND DIVIDER TAILS, 3 mA and 5 mA
xbufa drain vbba 0 0 sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=60 ad=17.4 as=17.69 pd=139.4 ps=141.7
xdiva drain vbda 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=100 ad=29 as=29.29 pd=229 ps=231.3
xbufb drain vbbb 0 0 sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=60 ad=17.4 as=17.69 pd=139.4 ps=141.7
xdivb drain vbdb 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=100 ad=29 as=29.29 pd=229 ps=231.3
xbufc drain vbbc 0 0 sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=60 ad=17.4 as=17.69 pd=139.4 ps=141.7
xdivc drain vbdc 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=100 ad=29 as=29.29 pd=229 ps=231.3

* PLL LOOP FILTER ON VCAL
cfilta vcala 0 10p
rtunea vcala vtunea 1k
ctunea vtunea 0 1p
cfiltb vcalb 0 10p
rtuneb vcalb vtuneb 1k
ctuneb vtuneb 0 1p
cfiltc vcalc 0 10p
rtunec vcalc vtunec 1k
ctunec vtunec 0 1p

.control
set num_threads=1
save vdd en vbpa vbsa vbpb vbsb vbpc vbsc vcala i(vsensea) i(vsenseb) i(vsensec) i(vdda) i(vddb) i(vddc)
tran 10p 30n

* SETTLING FROM EN
meas tran t_en when v(en)=0.5*v(vdd) rise=1
meas tran final_a avg v(vbpa) from=28n to=30n
meas tran final_b avg v(vbsb) from=28n to=30n
meas tran final_c avg v(vbpc) from=28n to=30n
let error_a = abs(v(vbpa) - final_a) - 0.02*final_a
let error_b = abs(v(vbsb) - final_b) - 0.02*final_b
let error_c = abs(v(vbpc) - final_c) - 0.02*final_c
meas tran t_a when error_a=0 cross=last
meas tran t_b when error_b=0 cross=last
meas tran t_c when error_c=0 cross=last
let settle_ns = (max(max(t_a, t_b), t_c) - t_en)*1e9
let settle_code4_ns = (t_a - t_en)*1e9

* CURRENTS AND LEVELS
meas tran tail_a avg i(vsensea) from=28n to=30n
meas tran tail_b avg i(vsenseb) from=28n to=30n
meas tran tail_c avg i(vsensec) from=28n to=30n
meas tran supply_a avg i(vdda) from=28n to=30n
meas tran supply_b avg i(vddb) from=28n to=30n
meas tran supply_c avg i(vddc) from=28n to=30n
meas tran vcal_end avg v(vcala) from=28n to=30n
let itail_ma = tail_a*1e3
let itail_code7_ma = tail_b*1e3
let itail_code0_ma = tail_c*1e3
let idd_own_ma = -min(min(supply_a, supply_b), supply_c)*1e3
let vcal_v = vcal_end

* IDLE TAIL GATES, all before EN and the unused pair after
meas tran idle_a max v(vbpa) from=0 to=2n
meas tran idle_b max v(vbsb) from=0 to=2n
meas tran idle_c max v(vbpc) from=0 to=2n
meas tran idle_d max v(vbsa) from=0 to=30n
meas tran idle_e max v(vbpb) from=0 to=30n
meas tran idle_f max v(vbsc) from=0 to=30n
let off_v = max(max(max(idle_a, idle_b), max(idle_c, idle_d)), max(idle_e, idle_f))

echo "settle_ns = $&settle_ns"
echo "settle_code4_ns = $&settle_code4_ns"
echo "itail_ma = $&itail_ma"
echo "itail_code0_ma = $&itail_code0_ma"
echo "itail_code7_ma = $&itail_code7_ma"
echo "vcal_v = $&vcal_v"
echo "idd_own_ma = $&idd_own_ma"
echo "off_v = $&off_v"
.endc
.end
