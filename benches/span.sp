line phase at both trim ends, with the ring tuned to each tone

.param ftone=10e6 vt=0.6 bits=0
.csparam vddv={vdd}

* supply and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias vbp 0 1u
xmbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

vtune tune_source 0 {vt}
rtune tune_source vtune 10k

* trim code, every bit alike
vcode code_source 0 {bits*vdd}
rcode0 code_source code0 1k
rcode1 code_source code1 1k
rcode2 code_source code2 1k
rcode3 code_source code3 1k
rcode4 code_source code4 1k
rcode5 code_source code5 1k
rcode6 code_source code6 1k

xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n ring_p ring_n dac_i dac_q vn_dac icp knee vdd 0 core
xdac code0 code1 code2 code3 code4 code5 code6 vn_dac dac_i dac_q vdd 0 dac

* pump diode on icp
xmicp icp icp vdd vdd sg13_lv_pmos w=4.8u l=8u ng=1 m=1

* tone from its negative peak, 300 mV peak differential at 0.35 V, 1 kOhm per side
vtone_p tone_p 0 sin(0.35 0.15 {ftone} 0 0 -90)
vtone_n tone_n 0 sin(0.35 -0.15 {ftone} 0 0 -90)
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

* the ring starts from complementary stage 0 outputs, so the operating point cannot leave it latched
.ic v(xcore.xring.s0_p)={vdd} v(xcore.xring.s0_n)=0

.option method=gear reltol=1e-4
.save v(ring_p) v(li_p) v(li_n) v(loi_p) v(lq_p) v(lq_n) v(loq_p)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let half = vddv / 2
set half = "$&half"
let top = vddv - 0.25
set top = "$&top"
set index = 0

foreach tone 2.5e6 5e6 10e6
  alterparam ftone = $tone

  * bisection of vtune on the ring frequency, code 0
  alterparam bits = 0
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
  echo "vtune_$index = $&found"
  alterparam vt = $&found

  * line phase at both ends of the code range
  foreach code 0 127
    if $code = 0
      alterparam bits = 0
    else
      alterparam bits = 1
    end
    reset
    let stop = 2 / $tone
    tran 0.5n $&stop
    wrdata span_{$index}_{$code}.dat v(ring_p) v(li_p) v(li_n) v(loi_p) v(lq_p) v(lq_n) v(loq_p)
  end
  let index = $index + 1
  set index = "$&index"
end
.endc

.end
