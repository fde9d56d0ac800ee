DAC settling from enable at code 64, with the ring tuned to the tone

.param vt=0.6 hold=1e12 ramp=10n en_at=13n
.csparam vddv={vdd}
.csparam fv={ftone}

* supply ramp with en low, then en
vsup vdd 0 pwl(0 0 {ramp} {vdd})
ven en_source 0 pwl(0 0 {en_at} 0 {en_at + 1n} {vdd})
ren en_source en 1k
xbias vbp vbn vdd 0 bias

vtune tune_source 0 pwl(0 0 {ramp} {vt})
rtune tune_source vtune 10k

* code 64, the first step of the search
vhigh code_high 0 pwl(0 0 {ramp} {vdd})
rcode6 code_high code6 1k
rcode5 0 code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k

xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n ring_p ring_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n dac_i dac_q vn_dac icp knee vdd 0 core
xdac code0 code1 code2 code3 code4 code5 code6 vn_dac out_i out_q vdd 0 dac
vmi out_i dac_i 0
vmq out_q dac_q 0

* pump diode on icp
xmicp icp icp vdd vdd sg13_lv_pmos w=4.8u l=8u ng=1 m=1

* line inputs held 100 mV apart, so the lines rest and add no steps
vin_p in_p 0 pwl(0 0 {ramp} 0.40)
vin_n in_n 0 pwl(0 0 {ramp} 0.30)
rli_p in_p li_p 1k
rli_n in_n li_n 1k
rlq_p in_p lq_p 1k
rlq_n in_n lq_n 1k

* quad loads, two gilbert gates per output
xqloi_p1 vdd loi_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloi_p2 vdd loi_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloi_n1 vdd loi_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloi_n2 vdd loi_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloq_p1 vdd loq_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloq_p2 vdd loq_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloq_n1 vdd loq_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xqloq_n2 vdd loq_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1

* ring and lines stopped for the settling run
* Every stage output, and each line's limiter output, is tied to the state it settles to with
* ring stage 0 held high and the line inputs as above, through 1 TOhm while the ring is tuned and
* 1 Ohm after, so nothing switches when en rises. Neither draws on vn_dac's branch. A running ring
* would hold the step to a 300th of its period for the whole run, and a stage that flips inside a
* 250 ns step stops the run with timestep too small.
rhold0_p vdd xcore.xring.s0_p {hold}
rhold0_n 0 xcore.xring.s0_n {hold}
rhold1_p 0 xcore.xring.s1_p {hold}
rhold1_n vdd xcore.xring.s1_n {hold}
rhold2_p vdd xcore.xring.s2_p {hold}
rhold2_n 0 xcore.xring.s2_n {hold}
rhold3_p 0 xcore.xring.s3_p {hold}
rhold3_n vdd xcore.xring.s3_n {hold}
rhold4_p vdd xcore.xring.s4_p {hold}
rhold4_n 0 xcore.xring.s4_n {hold}
rhold5_p 0 xcore.xring.s5_p {hold}
rhold5_n vdd xcore.xring.s5_n {hold}
rhold6_p vdd xcore.xring.s6_p {hold}
rhold6_n 0 xcore.xring.s6_n {hold}
rhold7_p 0 xcore.xring.s7_p {hold}
rhold7_n vdd xcore.xring.s7_n {hold}
rhold8_p vdd xcore.xring.s8_p {hold}
rhold8_n 0 xcore.xring.s8_n {hold}
rhold9_p 0 xcore.xring.s9_p {hold}
rhold9_n vdd xcore.xring.s9_n {hold}
rhold10_p vdd xcore.xring.s10_p {hold}
rhold10_n 0 xcore.xring.s10_n {hold}
rhold11_p 0 xcore.xring.s11_p {hold}
rhold11_n vdd xcore.xring.s11_n {hold}
rhold_li_lim_p vdd xcore.xli.lim_p {hold}
rhold_li_lim_n 0 xcore.xli.lim_n {hold}
rhold_li0_p 0 xcore.xli.s0_p {hold}
rhold_li0_n vdd xcore.xli.s0_n {hold}
rhold_li1_p vdd xcore.xli.s1_p {hold}
rhold_li1_n 0 xcore.xli.s1_n {hold}
rhold_li2_p 0 xcore.xli.s2_p {hold}
rhold_li2_n vdd xcore.xli.s2_n {hold}
rhold_li3_p vdd xcore.xli.s3_p {hold}
rhold_li3_n 0 xcore.xli.s3_n {hold}
rhold_li4_p 0 xcore.xli.s4_p {hold}
rhold_li4_n vdd xcore.xli.s4_n {hold}
rhold_li5_p vdd xcore.xli.s5_p {hold}
rhold_li5_n 0 xcore.xli.s5_n {hold}
rhold_lq_lim_p vdd xcore.xlq.lim_p {hold}
rhold_lq_lim_n 0 xcore.xlq.lim_n {hold}
rhold_lq0_p 0 xcore.xlq.s0_p {hold}
rhold_lq0_n vdd xcore.xlq.s0_n {hold}
rhold_lq1_p vdd xcore.xlq.s1_p {hold}
rhold_lq1_n 0 xcore.xlq.s1_n {hold}
rhold_lq2_p 0 xcore.xlq.s2_p {hold}
rhold_lq2_n vdd xcore.xlq.s2_n {hold}
rhold_lq3_p vdd xcore.xlq.s3_p {hold}
rhold_lq3_n 0 xcore.xlq.s3_n {hold}
rhold_lq4_p 0 xcore.xlq.s4_p {hold}
rhold_lq4_n vdd xcore.xlq.s4_n {hold}
rhold_lq5_p vdd xcore.xlq.s5_p {hold}
rhold_lq5_n 0 xcore.xlq.s5_n {hold}

.option method=gear reltol=1e-3
.save v(ring_p) v(en) i(vmi) i(vmq)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let half = vddv / 2
set half = "$&half"
let top = vddv - 0.25
set top = "$&top"

* tuning: at most five runs of seven periods from the unpowered circuit
* The ring is read over its last three periods, because it can skip a cycle or two as it starts.
* A run is kept at 0.95 to 1.02 times the tone, on the slow side because less current settles
* the DAC more slowly, so each step aims at 0.985 times the tone. The first correction assumes
* 40 MHz/V, the later ones are secant steps, and the step is held to a 300th of the tone period.
let aim = 0.985 * fv
let stop = 7 / fv
let window = stop - 3.2 / fv
let max_step = 1 / (300 * fv)
let print_step = 1 / (200 * fv)
if fv lt 5e6
  set vt_now = 0.45
else
  set vt_now = 0.66
end
set vt_last = 0
set f_last = 0
set tries = 0
set done = 0
while $done = 0
  alterparam vt = $vt_now
  reset
  tran $&print_step $&stop 0 $&max_step
  let rp = v(ring_p)
  let count = length(rp)
  let early = rp[0,count-2]
  let late = rp[1,count-1]
  let after = time[1,count-1] ge window
  let rises = floor(mean((early lt $half) * (late ge $half) * after) * (count - 1) + 0.5)
  let frequency = 0
  if rises >= 3
    meas tran first_rise when v(ring_p)=$half rise=1 td=$&window
    meas tran last_rise when v(ring_p)=$half rise=last
    let frequency = (rises - 1) / (last_rise - first_rise)
  end
  echo "search: vtune $vt_now ring $&frequency"
  let ratio = frequency / fv
  let tuned = (ratio gt 0.95) * (ratio lt 1.02)
  let next_try = $tries + 1
  set tries = "$&next_try"
  if tuned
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
        let next = $vt_now + (aim - frequency) * ($vt_now - $vt_last) / (frequency - $f_last)
      else
        let next = $vt_now + (aim - frequency) / 40e6
      end
    end
    let next = min(max(next, 0.3), $top)
    set vt_last = $vt_now
    set f_last = "$&frequency"
    set vt_now = "$&next"
  end
end
echo "vtune_v = $vt_now"
let ring_mhz = frequency / 1e6
print ring_mhz

* settling: the bias starts on a 10 us supply ramp and en rises 10 us after it
* With the ring and lines held no stage edge bounds the step. A missed tuning writes no data, so
* the post script fails.
if tuned
  alterparam hold = 1
  alterparam ramp = 10u
  alterparam en_at = 20u
  reset
  tran 250n 200u 0 250n
  wrdata dac_settle.dat v(en) i(vmi) i(vmq)
end
rusage all
.endc

.end
