* transformer model: inductance, coupling and winding Q
.include $ROOT/ip/fintank_transformer.spice

vdd vdd 0 {vdd}

* PRIMARY DRIVEN, secondary open
xt1 p1p p1n s1p s1n vdd fintank_transformer
ip1 p1n p1p dc 0 ac 1

* SECONDARY DRIVEN, primary open
xt2 p2p p2n s2p s2n vdd fintank_transformer
is2 s2n s2p dc 0 ac 1

.control
set num_threads=1
ac lin 1 0.1g 0.1g
ac lin 1 2.2g 2.2g
ac lin 1 3.3g 3.3g

* INDUCTANCE AND COUPLING at 100 MHz
let w = 2*pi*0.1e9
let l1_nh = 1e9*imag(ac1.v(p1p)-ac1.v(p1n))/w
let l2_nh = 1e9*imag(ac1.v(s2p)-ac1.v(s2n))/w
let m_nh = 1e9*abs(ac1.v(s1p)-ac1.v(s1n))/w
let k = m_nh/sqrt(l1_nh*l2_nh)
let ratio = l2_nh/l1_nh

* WINDING Q at the band centres, other winding open
let z1 = ac2.v(p1p)-ac2.v(p1n)
let q1_low = imag(z1)/real(z1)
let z1 = ac3.v(p1p)-ac3.v(p1n)
let q1_high = imag(z1)/real(z1)
let z2 = ac2.v(s2p)-ac2.v(s2n)
let q2_low = imag(z2)/real(z2)
let z2 = ac3.v(s2p)-ac3.v(s2n)
let q2_high = imag(z2)/real(z2)

echo "l1_nh = $&l1_nh"
echo "l2_nh = $&l2_nh"
echo "l2_over_l1 = $&ratio"
echo "k = $&k"
echo "q1_low = $&q1_low"
echo "q1_high = $&q1_high"
echo "q2_low = $&q2_low"
echo "q2_high = $&q2_high"
.endc
.end
