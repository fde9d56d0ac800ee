ring and line bias nodes against vtune, small signal at the 10 MHz point

.param vt=0.60
.csparam vt_now={vt}

* ring stage 0 held complementary through the operating point, as in the match bench
vsup vdd 0 {vdd}
ven en 0 {vdd}
.ic v(xcore.xring.s0_p)={vdd} v(xcore.xring.s0_n)=0
xbias vbp vbn vdd 0 bias

* the pump's 10 kOhm gate resistor is inside the tuning cell; the source is ideal
vtune vtune 0 dc {vt} ac 1

* code 64
vhigh code6 0 {vdd}
vlow code_low 0 0
rcode5 code_low code5 1k
rcode4 code_low code4 1k
rcode3 code_low code3 1k
rcode2 code_low code2 1k
rcode1 code_low code1 1k
rcode0 code_low code0 1k

xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n ring_p ring_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n dac_i dac_q vn_dac icp knee vdd 0 core
xdac code0 code1 code2 code3 code4 code5 code6 vn_dac dac_i dac_q vdd 0 dac
xmicp icp icp vdd vdd sg13_lv_pmos w=4.8u l=8u ng=1 m=1

* lines held still, one side up
vin_p in_p 0 0.40
vin_n in_n 0 0.30
rli_p in_p li_p 1k
rli_n in_n li_n 1k
rlq_p in_p lq_p 1k
rlq_n in_n lq_n 1k

.control
set num_threads=1
ac dec 40 10k 1g
let ring_p_gain = abs(v(xcore.vp_ring))
let ring_n_gain = abs(v(xcore.vn_ring))
let line_gain = abs(v(xcore.vp_li))
let ring_p_low = ring_p_gain[0]
let ring_n_low = ring_n_gain[0]
let line_low = line_gain[0]
meas ac ring_p_pole when ring_p_gain=ring_p_low*0.7071 fall=1
meas ac ring_n_pole when ring_n_gain=ring_n_low*0.7071 fall=1
meas ac line_pole when line_gain=line_low*0.7071 fall=1
let ring_p_mhz = ring_p_pole / 1e6
let ring_n_mhz = ring_n_pole / 1e6
let line_mhz = line_pole / 1e6
echo "vp_ring_pole_mhz = $&ring_p_mhz"
echo "vn_ring_pole_mhz = $&ring_n_mhz"
echo "vp_li_pole_mhz = $&line_mhz"
.endc

.end
