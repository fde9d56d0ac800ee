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

xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n ring_p ring_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n dac_i dac_q vn_dac icp knee vdd 0 core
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

* quad loads, two gilbert gates per output
xqloi_p1 vdd loi_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloi_p2 vdd loi_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloi_n1 vdd loi_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloi_n2 vdd loi_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloq_p1 vdd loq_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloq_p2 vdd loq_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloq_n1 vdd loq_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloq_n2 vdd loq_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1

* the ring starts from complementary stage 0 outputs, so the operating point cannot leave it latched
.ic v(xcore.xring.s0_p)={vdd} v(xcore.xring.s0_n)=0

.option method=gear reltol=1e-4
.save v(ring_p) v(tone_p) v(tone_n) v(loi_p) v(loq_p) v(knee)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let half = vddv / 2
set half = "$&half"
let top = vddv - 0.25
set top = "$&top"

* The first guess is 0.40 V. Each later tone starts from the previous one, scaled on a line
* through a point 40 mV under the knee, and the steps after a first miss are secant steps.
set floor_v = 0.32
set vt_now = 0.40
set index = 0
foreach tone 2.5e6 5e6 10e6
  alterparam ftone = $tone

  * ring tuned to the tone at code 0, the run kept once within 3%
  alterparam bits = 0
  set vt_last = 0
  set f_last = 0
  set tries = 0
  set done = 0
  while $done = 0
    alterparam vt = $vt_now
    reset
    let stop = 2.5 / $tone
    tran 0.5n $&stop
    wrdata span_{$index}_0.dat v(ring_p) v(tone_p) v(tone_n) v(loi_p) v(loq_p)
    if $index = 0
      if $tries = 0
        meas tran knee_v find v(knee) at=0
        echo "knee_v = $&knee_v"
        let floor_v = knee_v - 0.04
        set floor_v = "$&floor_v"
      end
    end
    let ring_edge_a = -1
    let ring_edge_b = -1
    meas tran ring_edge_a when v(ring_p)=$half rise=1
    meas tran ring_edge_b when v(ring_p)=$half rise=2
    let frequency = 0
    if ring_edge_a gt 0
      if ring_edge_b gt ring_edge_a
        let frequency = 1 / (ring_edge_b - ring_edge_a)
      end
    end
    echo "search_{$index}: vtune $vt_now ring $&frequency"
    let error = abs(frequency / $tone - 1)
    let next_try = $tries + 1
    set tries = "$&next_try"
    if error lt 0.03
      set done = 1
    end
    if $tries ge 5
      set done = 1
    end
    if $done = 0
      if frequency le 0
        let next = $vt_now + 0.05
      else
        if $f_last gt 0
          let next = $vt_now + ($tone - frequency) * ($vt_now - $vt_last) / (frequency - $f_last)
        else
          let next = $floor_v + ($vt_now - $floor_v) * $tone / frequency
        end
      end
      let next = min(max(next, 0.25), $top)
      set vt_last = $vt_now
      set f_last = "$&frequency"
      set vt_now = "$&next"
    end
  end
  echo "vtune_{$index} = $vt_now"

  * other end of the code range at the same tuning
  alterparam bits = 1
  reset
  let stop = 2.5 / $tone
  tran 0.5n $&stop
  wrdata span_{$index}_127.dat v(ring_p) v(tone_p) v(tone_n) v(loi_p) v(loq_p)

  let next = $floor_v + ($vt_now - $floor_v) * 2
  set vt_now = "$&next"
  let next_index = $index + 1
  set index = "$&next_index"
end
.endc

.end
