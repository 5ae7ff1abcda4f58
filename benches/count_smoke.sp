* window counter smoke run through d_cosim, REF 50 MHz and DIV 137.5 MHz

vdd vdd 0 {vdd}

* STIMULUS
vref ref_src 0 pulse(0 {vdd} 3n 100p 100p 9.9n 20n)
rref ref_src ref_in 1k
vdiv div_src 0 pulse(0 {vdd} 1.3n 100p 100p 3.5364n 7.2727n)
rdiv div_src div_in 1k
vrst rst_src 0 pwl(0 0 50n 0 50.1n {vdd})
rrst rst_src rst_in 1k
* estimated gate load of the counter inputs
cref ref_in 0 5f
cdiv div_in 0 5f
crst rst_in 0 5f

* PROBE
* XSPICE bridges and d_cosim default to 1 ns of delay, so each is given 10 ps.
ain [ref_in div_in rst_in] [ref_d div_d rst_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

aprobe [ref_d div_d rst_d] [c6 c5 c4 c3 c2 c1 c0 done_d timeout_d range_d] count_probe
.model count_probe d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fintank_count_probe.vvp"] delay=10p

aout [c6 c5 c4 c3 c2 c1 c0 done_d timeout_d range_d] [b6 b5 b4 b3 b2 b1 b0 done timeout range] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

.control
set num_threads=1
save vdd b6 b5 b4 b3 b2 b1 b0 done timeout range
tran 20p 600n

* READ BACK one cycle after done
let half = 0.5*vecmax(v(vdd))
meas tran done_time when v(done)=$&half rise=1
let t_read = done_time + 20n
meas tran bit0 find v(b0) at=$&t_read
meas tran bit1 find v(b1) at=$&t_read
meas tran bit2 find v(b2) at=$&t_read
meas tran bit3 find v(b3) at=$&t_read
meas tran bit4 find v(b4) at=$&t_read
meas tran bit5 find v(b5) at=$&t_read
meas tran bit6 find v(b6) at=$&t_read
meas tran timeout_level find v(timeout) at=$&t_read
meas tran range_level find v(range) at=$&t_read

let count = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half)
let count = count + 16*(bit4 gt half) + 32*(bit5 gt half) + 64*(bit6 gt half)
let count_expected = 16*137.5/50
let count_error = count - count_expected
let timeout_flag = timeout_level gt half
let range_flag = range_level gt half
echo "count = $&count"
echo "count_expected = $&count_expected"
echo "count_error = $&count_error"
echo "timeout = $&timeout_flag"
echo "out_of_range = $&range_flag"
.endc
.end
