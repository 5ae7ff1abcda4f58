* transformer model: inductance, coupling and winding Q, and the core's leads against the layout budget
.include $ROOT/ip/fintank_transformer.spice
.include $ROOT/ip/fintank_leads.spice

vdd vdd 0 {vdd}

* PRIMARY DRIVEN, secondary open
xt1 p1p p1n s1p s1n vdd fintank_transformer
ip1 p1n p1p dc 0 ac 1

* SECONDARY DRIVEN, primary open
xt2 p2p p2n s2p s2n vdd fintank_transformer
is2 s2n s2p dc 0 ac 1

* LEADS ALONE, core side of each winding shorted across
xleads l1p l1n l2p l2n c1 c1 c2 c2 fintank_leads
rleak1 l1n 0 1g
rleak2 l2n 0 1g
il1 l1n l1p dc 0 ac 1
il2 l2n l2p dc 0 ac 1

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

* LEADS at 100 MHz, differential across each winding
* both ends of the leads carry the winding's current in series, so their two pins' values add
let lead_l1_ph = 1e12*imag(ac1.v(l1p)-ac1.v(l1n))/w
let lead_l2_ph = 1e12*imag(ac1.v(l2p)-ac1.v(l2n))/w
let lead_r1_ohm = real(ac1.v(l1p)-ac1.v(l1n))
let lead_r2_ohm = real(ac1.v(l2p)-ac1.v(l2n))
let lead_l1_pct = 0.1*lead_l1_ph/l1_nh
let lead_l2_pct = 0.1*lead_l2_ph/l2_nh

echo "l1_nh = $&l1_nh"
echo "l2_nh = $&l2_nh"
echo "l2_over_l1 = $&ratio"
echo "k = $&k"
echo "q1_low = $&q1_low"
echo "q1_high = $&q1_high"
echo "q2_low = $&q2_low"
echo "q2_high = $&q2_high"
echo "lead_l1_ph = $&lead_l1_ph"
echo "lead_l2_ph = $&lead_l2_ph"
echo "lead_l1_pct = $&lead_l1_pct"
echo "lead_l2_pct = $&lead_l2_pct"
echo "lead_r1_ohm = $&lead_r1_ohm"
echo "lead_r2_ohm = $&lead_r2_ohm"
.endc
.end
