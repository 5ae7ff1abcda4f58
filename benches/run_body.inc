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

* 1 mV DIFFERENTIAL KICK on the primary at enable
ikick xdut.p1n xdut.p1p pwl(0 0 {ten+0.5n} 0 {ten+0.55n} 25u {ten+0.6n} 0)

* CLOCK OUTPUT LOAD
cloadp ckp 0 100f
cloadn ckn 0 100f

* REFERENCE CLOCK, 50 MHz behind 50 ohm with 200 ps edges
vref ref_src 0 pulse(0 {vdd} 3n 200p 200p 9.8n 20n)
rref ref_src ref 50
cref ref 0 10f
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
rrst rst_src rst 1k
cdiv div 0 10f

* COUNTER in Icarus through d_cosim, window of 16 REF cycles
* XSPICE bridges and d_cosim default to 1 ns, so each is given 10 ps
ain [ref div rst] [ref_d div_d rst_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
aprobe [ref_d div_d rst_d] [c6 c5 c4 c3 c2 c1 c0 done_d timeout_d range_d] count_probe
.model count_probe d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fintank_count_probe.vvp"] delay=10p
aout [c6 c5 c4 c3 c2 c1 c0 done_d timeout_d range_d] [b6 b5 b4 b3 b2 b1 b0 done timeout range] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

.control
set num_threads=1
save ckp ckn xdut.p1p xdut.p1n xdut.s2p xdut.s2n i(vdd) vdd b6 b5 b4 b3 b2 b1 b0 done timeout range
* Done rises at 503.1 ns, or one REF cycle later (523.1 ns) when the window's end misses a REF edge on its
* way back through the DIV-side synchroniser, which needs three DIV periods over 20 ns as in the low band.
* The run stops 7 ns after the later time, and a done that misses the stop fails its measure and voids the run.
tran 5p 530n 0 5p

* COUNT read just after done, which rises with the count
let half = 0.5*vecmax(v(vdd))
meas tran done_time when v(done)=$&half rise=1
let t_read = done_time + 1n
meas tran bit0 find v(b0) at=$&t_read
meas tran bit1 find v(b1) at=$&t_read
meas tran bit2 find v(b2) at=$&t_read
meas tran bit3 find v(b3) at=$&t_read
meas tran bit4 find v(b4) at=$&t_read
meas tran bit5 find v(b5) at=$&t_read
meas tran bit6 find v(b6) at=$&t_read
meas tran timeout_level find v(timeout) at=$&t_read
let count = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half)
let count = count + 16*(bit4 gt half) + 32*(bit5 gt half) + 64*(bit6 gt half)
let timeout_flag = timeout_level gt half
echo "count = $&count"
echo "timeout = $&timeout_flag"

* WAVEFORMS for the post script
let ck = v(ckp)-v(ckn)
let primary = v(xdut.p1p)-v(xdut.p1n)
let secondary = v(xdut.s2p)-v(xdut.s2n)
let supply = -i(vdd)*v(vdd)
wrdata run_wave.txt ck primary secondary supply
.endc
.end
