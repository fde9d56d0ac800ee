dac transfer and line delay at every code

.param vt=0.5 rhold=1g b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
.csparam vddv={vdd}

* supply and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias vbp 0 1u
xmbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

vtune tune_source 0 {vt}
rtune tune_source vtune 10k

* trim code
vcode0 code0_source 0 {b0*vdd}
rcode0 code0_source code0 1k
vcode1 code1_source 0 {b1*vdd}
rcode1 code1_source code1 1k
vcode2 code2_source 0 {b2*vdd}
rcode2 code2_source code2 1k
vcode3 code3_source 0 {b3*vdd}
rcode3 code3_source code3 1k
vcode4 code4_source 0 {b4*vdd}
rcode4 code4_source code4 1k
vcode5 code5_source 0 {b5*vdd}
rcode5 code5_source code5 1k
vcode6 code6_source 0 {b6*vdd}
rcode6 code6_source code6 1k

xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n ring_p ring_n dac_i dac_q vn_dac icp knee vdd 0 core
xdac code0 code1 code2 code3 code4 code5 code6 vn_dac out_i out_q vdd 0 dac
vmi out_i dac_i 0
vmq out_q dac_q 0

* pump diode on icp
xmicp icp icp vdd vdd sg13_lv_pmos w=4.8u l=8u ng=1 m=1

* 2.5 MHz tone from 30 degrees before its rising crossing, so the lines start settled
vtone_p tone_p 0 sin(0.35 0.15 2.5e6 0 0 -30)
vtone_n tone_n 0 sin(0.35 -0.15 2.5e6 0 0 -30)
rli_p tone_p li_p 1k
rli_n tone_n li_n 1k
rlq_p tone_p lq_p 1k
rlq_n tone_n lq_n 1k

* quad loads, two gates per output
xqloi_p1 vdd loi_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloi_p2 vdd loi_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloi_n1 vdd loi_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloi_n2 vdd loi_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloq_p1 vdd loq_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloq_p2 vdd loq_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloq_n1 vdd loq_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloq_n2 vdd loq_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* ring stop for the code loops, released for the tuning search
vhold hold 0 0
rhold hold xcore.xring.s0_n {rhold}

* the ring starts from complementary stage 0 outputs, so the operating point cannot leave it latched
.ic v(xcore.xring.s0_p)={vdd} v(xcore.xring.s0_n)=0

.option method=gear reltol=1e-4
.save v(ring_p) v(li_p) v(li_n) v(loi_p) v(lq_p) v(lq_n) v(loq_p) i(vmi) i(vmq)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let half = vddv / 2
set half = "$&half"
let top = vddv - 0.25
set top = "$&top"

foreach label 2m5 10m
  if $label = 2m5
    set tone = 2.5e6
  else
    set tone = 10e6
  end

  * bisection of vtune on the ring frequency
  set low = 0.25
  set high = $top
  repeat 6
    let middle = ($low + $high) / 2
    alterparam vt = $&middle
    reset
    let stop = 3.2 / $tone
    tran 1n $&stop
    let ring_edge_a = -1
    let ring_edge_b = -1
    meas tran ring_edge_a when v(ring_p)=$half rise=2
    meas tran ring_edge_b when v(ring_p)=$half rise=3
    let frequency = 0
    if ring_edge_a > 0
      if ring_edge_b > ring_edge_a
        let frequency = 1 / (ring_edge_b - ring_edge_a)
      end
    end
    if frequency < $tone
      set low = "$&middle"
    else
      set high = "$&middle"
    end
  end
  let found = ($low + $high) / 2
  set vtune_{$label} = "$&found"
  echo "vtune_$label = $&found"
  alterparam vt = $&found
  alterparam rhold = 1

  * output current at every code, ring stopped to keep the operating point definite
  set appendwrite
  let code = 0
  while code < 128
    let rest = code
    let bit = rest - 2 * floor(rest / 2)
    alterparam b0 = $&bit
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    alterparam b1 = $&bit
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    alterparam b2 = $&bit
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    alterparam b3 = $&bit
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    alterparam b4 = $&bit
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    alterparam b5 = $&bit
    let rest = floor(rest / 2)
    alterparam b6 = $&rest
    set keep_code = "$&code"
    reset
    op
    let current = i(vmi) + i(vmq)
    wrdata dac_{$label}.dat current
    let code = $keep_code + 1
  end
  unset appendwrite
  alterparam rhold = 1g
end

* line delay at every code at the 2.5 MHz tuning, ring stopped because the lines do not use it
alterparam vt = $vtune_2m5
alterparam rhold = 1
let code = 0
while code < 128
  let rest = code
  let bit = rest - 2 * floor(rest / 2)
  alterparam b0 = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alterparam b1 = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alterparam b2 = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alterparam b3 = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alterparam b4 = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alterparam b5 = $&bit
  let rest = floor(rest / 2)
  alterparam b6 = $&rest
  set keep_code = "$&code"
  reset
  tran 2n 230n
  wrdata dac_line_{$keep_code}.dat v(li_p) v(li_n) v(loi_p) v(lq_p) v(lq_n) v(loq_p)
  let code = $keep_code + 1
end
.endc

.end
