* core: start-up of fintank_core in both bands with its transformer, bias, buffer and divider
.include $ROOT/ip/fintank_transformer.spice
.include $ROOT/ip/fintank_leads.spice
.include $ROOT/ip/fintank_bias.spice
.include $ROOT/ip/fintank_buffer.spice
.include $ROOT/ip/fintank_divider.spice

.param band=0 ten=2n

* OSCILLATOR
xbias vdd 0 iref en bandp tp2 tp1 tp0 ts2 ts1 ts0 vbp vbs vbb vbd vcal fintank_bias
xcore vdd 0 c1p c1n c2p c2n vbp vbs d3 d2 d1 d0 vtune fintank_core
xleads p1p p1n s2p s2n c1p c1n c2p c2n fintank_leads
xtank p1p p1n s2p s2n vdd fintank_transformer
xbuffer vdd 0 p1p p1n vbb ckp ckn fintank_buffer
xdivider vdd 0 ckp ckn vbd div fintank_divider

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 {vdd}
iref vdd iref 100u

* CONTROL PINS
* every pin behind 1 kohm, EN with a 100 ps edge
* bank code 8 on both windings
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren en_src en 1k
vband band_src 0 {band*vdd}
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

* 1 MV DIFFERENTIAL KICK on the primary at enable
ikick p1n p1p pwl(0 0 {ten+0.5n} 0 {ten+0.55n} 25u {ten+0.6n} 0)

* CLOCK LOAD
* wire load as at the top level, then the clock pins
cwireckp ckp 0 15f
cwireckn ckn 0 15f
cloadp ckp 0 100f
cloadn ckn 0 100f
cdiv div 0 10f

.control
set num_threads=1
save p1p p1n

* The post script needs 24 settled cycles after entry. The low band runs to 40 ns and so
* measures a settle of up to 26 ns, the high band to 32 ns for up to 22 ns. A slower start voids the run.

* LOW BAND
tran 5p 40n 0 5p
let primary = v(p1p)-v(p1n)
wrdata core_low.txt primary

* HIGH BAND
alterparam band=1
reset
tran 5p 32n 0 5p
let primary = v(p1p)-v(p1n)
wrdata core_high.txt primary
.endc
.end
