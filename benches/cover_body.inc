* DEVICES UNDER TEST
* xend has VTUNE at the end of its range, xcal has VTUNE held at its own VCAL
.include $ROOT/ip/fintank.spice
.include $ROOT/ip/fintank_transformer.spice
.include $ROOT/ip/fintank_leads.spice
xend vdd 0 iref_end en bandp bit3 bit2 bit1 bit0 tp2 tp1 tp0 ts2 ts1 ts0 vtune_end vcal_end ckp ckn div fintank
xcal vdd 0 iref_cal en bandp bit3 bit2 bit1 bit0 tp2 tp1 tp0 ts2 ts1 ts0 vtune_cal vcal_cal ckp_cal ckn_cal div_cal fintank

* SUPPLY AND REFERENCE CURRENTS
vdd vdd 0 {vdd}
iref_end vdd iref_end 100u
iref_cal vdd iref_cal 100u

* CONTROL PINS
* every pin behind 1 kohm, EN with a 100 ps edge
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_src en 1k
vband band_src 0 {band*vdd}
rband band_src bandp 1k
vcode3 bit3_src 0 {code*vdd}
rcode3 bit3_src bit3 1k
vcode2 bit2_src 0 {code*vdd}
rcode2 bit2_src bit2 1k
vcode1 bit1_src 0 {code*vdd}
rcode1 bit1_src bit1 1k
vcode0 bit0_src 0 {code*vdd}
rcode0 bit0_src bit0 1k

.include $ROOT/benches/tail_codes.inc

* VTUNE
* the low end is the greater of 0.2 V and VDD - 1.5 V, which keeps the varactor oxide within its rating
vtune_src tune_src 0 {tune_high*(vdd-0.2) + (1-tune_high)*max(0.2, vdd-1.5)}
rtune tune_src vtune_end 1k
cfilter_end vcal_end 0 10p
cfilter_cal vcal_cal 0 10p
rfilter_cal vcal_cal vtune_cal 1k

* 1 mV DIFFERENTIAL KICKS
ikick_end xend.p1n xend.p1p pwl(0 0 2.5n 0 2.55n 25u 2.6n 0)
ikick_cal xcal.p1n xcal.p1p pwl(0 0 2.5n 0 2.55n 25u 2.6n 0)

* NEXT-STAGE LOADS
cloadp ckp 0 100f
cloadn ckn 0 100f
cloadp_cal ckp_cal 0 100f
cloadn_cal ckn_cal 0 100f
cdiv div 0 10f
cdiv_cal div_cal 0 10f

.control
set num_threads=1
save ckp ckn ckp_cal ckn_cal div vdd
tran 5p 110n 0 5p
let ck = v(ckp)-v(ckn)
let ck_cal = v(ckp_cal)-v(ckn_cal)
let div_half = v(div)-0.5*v(vdd)
wrdata cover_wave.txt ck ck_cal div_half
.endc
.end
