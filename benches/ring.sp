ring frequency over the tuning window

.param vt=0.25
.csparam vddv={vdd}

* supply, enable and bias
vsup vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
ibias vbp 0 1u
xmbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

vtune tune_source 0 {vt}
rtune tune_source vtune 10k

xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n ring_p ring_n dac_i dac_q vn_dac icp knee vdd 0 core

* pump diode on icp
xmicp icp icp vdd vdd sg13_lv_pmos w=4.8u l=8u ng=1 m=1

* line inputs held 100 mV apart, so the limiters rest away from their balance point
vin_p in_p 0 0.40
vin_n in_n 0 0.30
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

* the ring starts from complementary stage 0 outputs, so the operating point cannot leave it latched
.ic v(xcore.xring.s0_p)={vdd} v(xcore.xring.s0_n)=0

.option method=gear reltol=1e-4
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

* one run per tuning step, each from its own operating point
* A run lasts 2.8 periods of the previous step's frequency, because the frequency only rises
* with vtune. A stopped step gets 2.4 us.
set previous = 0
set index = 0
while $index <= $steps
  let tune = min(0.25 + 0.05 * $index, $top)
  set tune = "$&tune"
  alterparam vt = $tune
  reset
  let stop = 2.4e-6
  if $previous > 0
    let stop = min(2.8 / $previous, 2.4e-6)
  end
  let print_step = stop / 200
  tran $&print_step $&stop
  wrdata ring_{$index}.dat v(ring_p) v(vtune)
  if $index = 0
    meas tran knee_v find v(knee) at=0
    echo "knee_v = $&knee_v"
  end
  let rp = v(ring_p)
  let count = length(rp)
  let early = rp[0,count-2]
  let late = rp[1,count-1]
  let rises = mean((early lt $half) * (late ge $half)) * (count - 1)
  let frequency = 0
  if rises >= 2
    let frequency = (rises + 0.5) / stop
  end
  set previous = "$&frequency"
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
