* DEVICE UNDER TEST
.include $ROOT/ip/fintank.spice
.include $ROOT/ip/fintank_transformer.spice
.include $ROOT/ip/fintank_leads.spice
xdut vdd 0 iref en bandp d3 d2 d1 d0 tp2 tp1 tp0 ts2 ts1 ts0 vtune vcal ckp ckn div fintank

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 {vdd}
iref vdd iref 100u

* CONTROL PINS
* every pin behind 1 kohm, EN and BAND with 100 ps edges
* bank code 8 on both windings
* The first band starts from the operating point with EN low, where both held filters sit at their
* leakage level, and runs through its hand-over. A quench of two REF cycles from 2505 ns, with BAND
* changed at 2520 ns, then starts the other band at 2545 ns with the first band's filter still held.
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd} 2505n {vdd} 2505.1n 0 2545n 0 2545.1n {vdd})
ren en_src en 1k
vband band_src 0 pwl(0 {first*vdd} 2520n {first*vdd} 2520.1n {(1-first)*vdd})
rband band_src bandp 1k
vcode3 d3_src 0 {vdd}
rcode3 d3_src d3 1k
vcode2 d2_src 0 0
rcode2 d2_src d2 1k
vcode1 d1_src 0 0
rcode1 d1_src d1 1k
vcode0 d0_src 0 0
rcode0 d0_src d0 1k

.include $ROOT/benches/tail_codes.inc

* PLL LOOP FILTER HOLDING VTUNE AT VCAL
cfilter vcal 0 10p
rfilter vcal vtune 1k

* 1 mV DIFFERENTIAL KICKS at both enables, since ngspice has no noise
ikick xdut.p1n xdut.p1p pwl(0 0 5.5n 0 5.55n 25u 5.6n 0 2545.5n 0 2545.55n 25u 2545.6n 0)

* CLOCK OUTPUT LOAD
cloadp ckp 0 100f
cloadn ckn 0 100f
cdiv div 0 10f

.control
set num_threads=1
save xdut.p1p xdut.p1n xdut.s2p xdut.s2n xdut.vbp xdut.vbs xdut.xbias.done xdut.xbias.joined
* A 10 ps step reads the settled amplitude within 0.2% and the frequency within 0.25% of a 5 ps run (150 ns
* at tt, code 8, both bands) in half the time.
tran 10p 5045n 0 10p
let primary = v(xdut.p1p)-v(xdut.p1n)
let secondary = v(xdut.s2p)-v(xdut.s2n)
set wr_singlescale
wrdata handover_wave.txt primary secondary xdut.vbp xdut.vbs xdut.xbias.done xdut.xbias.joined
.endc
