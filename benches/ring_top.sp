ring frequency at the top of the tuning window, core alone

.csparam vddv={vdd}

* supply ramp, then enable
* The ring is started by its own force input, held by en low through the ramp.
vsup vdd 0 pwl(0 0 10n {vdd})
ven en_source 0 pwl(0 0 12n 0 13n {vdd})
ren en_source en 1k

* Vtune at vdd - 0.25 V, the pump's upper limit
vtune tune_source 0 pwl(0 0 10n {vdd - 0.25})
rtune tune_source vtune 10k

* knee replica off, its output unused here
xcore vtune en vdd li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n ring_p ring_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n dac_i dac_q vn_dac icp knee vdd 0 core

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

* the step is held to a 300th of a 40 MHz period, above the fastest corner's top frequency
.option method=gear reltol=1e-3
.save v(ring_p)

.control
set num_threads=1
let half = vddv / 2
set half = "$&half"
tran 0.1n 600n 0 0.083n

* frequency over the last 300 ns, after the tuning mirrors have settled (about 250 ns at ss_cold),
* so that a 12 MHz ring still gives three rises
let count = length(v(ring_p))
let early = v(ring_p)[0,count-2]
let late = v(ring_p)[1,count-1]
let after = time[1,count-1] ge 300e-9
let rises = mean((early lt $half) * (late ge $half) * after) * (count - 1)
let frequency = 0
if rises >= 3
  meas tran first_rise when v(ring_p)=$half rise=1 td=300n
  meas tran last_rise when v(ring_p)=$half rise=last
  let frequency = (rises - 1) / (last_rise - first_rise)
end
let f_top_mhz = frequency / 1e6
print f_top_mhz
.endc

.end
