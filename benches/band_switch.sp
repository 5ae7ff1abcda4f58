* band_switch: the low band quenched and restarted in the high band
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
* low band from 5 ns, quenched for two REF cycles from 60 ns, BAND high at 80 ns, enabled at 100 ns
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd})
ren en_src en 1k
vband band_src 0 pwl(0 0 80n 0 80.1n {vdd})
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
ikick xdut.p1n xdut.p1p pwl(0 0 5.5n 0 5.55n 25u 5.6n 0 100.5n 0 100.55n 25u 100.6n 0)

* CLOCK OUTPUT LOAD
cloadp ckp 0 100f
cloadn ckn 0 100f

cdiv div 0 10f

.control
set num_threads=1
save ckp ckn xdut.s2p xdut.s2n
tran 5p 240n 0 5p
let ck = v(ckp)-v(ckn)
let secondary = v(xdut.s2p)-v(xdut.s2n)
wrdata switch_wave.txt ck secondary
.endc
.end
