ring frequency over the tuning window

.param vt=0.25
.csparam vddv={vdd}

* supply ramp, then enable
* The ring is started by its own force input, held by en low through the ramp, so the operating
* point is the unpowered circuit and no stage needs an initial condition.
vsup vdd 0 pwl(0 0 10n {vdd})
ven en_source 0 pwl(0 0 12n 0 13n {vdd})
ren en_source en 1k
ibias vbp 0 pwl(0 0 10n 1u)
xmbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

* every source ramps with the supply, so the operating point is all zeros: with the tuning voltage
* and the line inputs already applied to the unpowered circuit it failed at ss_cold
vtune tune_source 0 pwl(0 0 10n {vt})
rtune tune_source vtune 10k

xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n ring_p ring_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n dac_i dac_q vn_dac icp knee vdd 0 core

* pump diode on icp
xmicp icp icp vdd vdd sg13_lv_pmos w=4.8u l=8u ng=1 m=1

* line inputs held 100 mV apart, so the limiters rest away from their balance point
vin_p in_p 0 pwl(0 0 10n 0.40)
vin_n in_n 0 pwl(0 0 10n 0.30)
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

.option method=gear reltol=1e-3
.save v(ring_p) v(vtune) v(knee)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let half = vddv / 2
set half = "$&half"
let top = vddv - 0.25
set top = "$&top"
let steps = floor((top - 0.25) / 0.05 + 0.999)
set steps = "$&steps"

* one run per tuning step, each from the unpowered circuit
* The tuning mirrors settle after enable at the tuning current, which takes about two periods near
* the knee and ten at 30 MHz, so a run lasts ten periods of the highest frequency yet, at least
* 400 ns. A stopped step gets 2.4 us.
* The step is held to a 300th of that period, at least 2 MHz. A longer step can span most of a
* stage edge, and Newton then diverges without limiting on the PSP devices, leaving a NaN from
* which every shorter retry starts until the step collapses.
set highest = 0
set index = 0
while $index <= $steps
  let tune = min(0.25 + 0.05 * $index, $top)
  set tune = "$&tune"
  alterparam vt = $tune
  reset
  let stop = 2.4e-6
  let rate = 2e6
  if $highest > 0
    let stop = min(max(10 / $highest, 400e-9), 2.4e-6)
    let rate = max($highest, 2e6)
  end
  let print_step = stop / 200
  let max_step = 1 / (300 * rate)
  tran $&print_step $&stop 0 $&max_step
  wrdata ring_{$index}.dat v(ring_p) v(vtune)
  if $index = 0
    let knee_v = v(knee)[length(v(knee)) - 1]
    echo "knee_v = $&knee_v"
  end
  * frequency over the second half of the run
  let rp = v(ring_p)
  let count = length(rp)
  let early = rp[0,count-2]
  let late = rp[1,count-1]
  let after = time[1,count-1] ge (stop / 2)
  let rises = mean((early lt $half) * (late ge $half) * after) * (count - 1)
  let frequency = (rises + 0.5) / (stop / 2)
  if rises >= 2
    if frequency > $highest
      set highest = "$&frequency"
    end
  end
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
