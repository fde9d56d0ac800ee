line I against line Q at the 10 MHz tuning point and code 64

.param vt=0.6528 ftone=10e6
.csparam vddv={vdd}
.csparam fv={ftone}
.csparam vt_first={vt}

* supply and enable from the operating point
* The DAC's diode and the line masters settle from enable over more than 10 us at their few uA,
* so this bench starts from the operating point with en high, not from the unpowered circuit.
* Ring stage 0 is held complementary through the operating point, which otherwise fails on the
* ring's balanced state at some mismatch seeds, and the ring starts from there.
vsup vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
.ic v(xcore.xring.s0_p)={vdd} v(xcore.xring.s0_n)=0
xbias vbp vbn vdd 0 bias

vtune tune_source 0 {vt}
rtune tune_source vtune 10k

* code 64, the middle of the trim
vhigh code_high 0 {vdd}
rcode6 code_high code6 1k
rcode5 0 code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k

xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n ring_p ring_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n dac_i dac_q vn_dac icp knee vdd 0 core
xdac code0 code1 code2 code3 code4 code5 code6 vn_dac dac_i dac_q vdd 0 dac

* pump diode on icp
xmicp icp icp vdd vdd sg13_lv_pmos w=4.8u l=8u ng=1 m=1

* one tone into both lines, 300 mV peak differential at 0.35 V, 1 kOhm per side
* It starts at its peak, because a balanced limiter holds its line at the stages' switching point,
* where the operating point does not converge.
vtone_p tone_p 0 sin(0.35 0.15 {ftone} 0 0 90)
vtone_n tone_n 0 sin(0.35 -0.15 {ftone} 0 0 90)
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

.option method=gear reltol=1e-3
.save v(ring_p) v(tone_p) v(tone_n) v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(knee)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let half = vddv / 2
set half = "$&half"

* Vtune is moved until the ring runs within 2% of the tone, at most four runs; the first correction
* takes a line through a point 40 mV under the knee, the later ones are secant steps.
* The step is held to a 300th of the tone period (notes on the time-step collapse in the budgets).
let stop = 6 / fv
let max_step = 1 / (300 * fv)
let print_step = 1 / (200 * fv)
set vt_now = "$&vt_first"
set vt_last = 0
set f_last = 0
set tries = 0
set done = 0
while $done = 0
  alterparam vt = $vt_now
  reset
  tran $&print_step $&stop 0 $&max_step
  let settled = stop / 3
  let rp = v(ring_p)
  let count = length(rp)
  let early = rp[0,count-2]
  let late = rp[1,count-1]
  let after = time[1,count-1] ge settled
  let rises = mean((early lt $half) * (late ge $half) * after) * (count - 1)
  let frequency = 0
  if rises >= 2
    meas tran first_rise when v(ring_p)=$half rise=1 td=$&settled
    meas tran last_rise when v(ring_p)=$half rise=last
    let frequency = (rises - 1) / (last_rise - first_rise)
  end
  echo "search: vtune $vt_now ring $&frequency"
  let error = abs(frequency / fv - 1)
  let next_try = $tries + 1
  set tries = "$&next_try"
  if error lt 0.02
    set done = 1
  end
  if $tries ge 4
    set done = 1
  end
  if $done = 0
    if frequency le 0
      let next = $vt_now + 0.05
    else
      if $f_last gt 0
        let next = $vt_now + (fv - frequency) * ($vt_now - $vt_last) / (frequency - $f_last)
      else
        let floor_v = v(knee)[count - 1] - 0.04
        let next = floor_v + ($vt_now - floor_v) * fv / frequency
      end
    end
    let next = min(max(next, 0.3), vddv - 0.25)
    set vt_last = $vt_now
    set f_last = "$&frequency"
    set vt_now = "$&next"
  end
end
echo "vtune_v = $vt_now"
wrdata match.dat v(ring_p) v(tone_p) v(tone_n) v(loi_p) v(loi_n) v(loq_p) v(loq_n)
.endc

.end
