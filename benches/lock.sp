pll lock from a supply ramp

.param t_enable=3u tref={1u/fref_mhz}
.csparam t_enable={t_enable}
.csparam tref={tref}
.csparam vhalf={vdd/2}

* supply and enable
* en rises 1.5 us after the ramp because the knee follower needs that long to bring C1 to the knee.
vsup vdd 0 pwl(0 0 1.5u {vdd})
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd})
ren en_source en 1k

* reference clock, 1 ns edges
vref ref_source 0 pulse(0 {vdd} {t_enable+0.3*tref} 1n 1n {tref/2-1n} {tref})
rref ref_source ref 1k

* pll
xbias vbp vbn vdd 0 bias
xpfd ref ring_p en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp vbn vtune vdd 0 chargepump
xfilter vtune knee en vdd 0 loopfilter
xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n ring_p ring_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n dac_i dac_q vn_dac icp_core knee vdd 0 core

* pump current probes, the ring current and a copy of the pump floor device
vicp icp icp_core 0
xfloor floor vbn 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=1
vfloor vdd floor 0

* line inputs held 100 mV apart, so the limiters rest away from their balance point
vin_p in_p 0 0.40
vin_n in_n 0 0.30
rli_p in_p li_p 1k
rli_n in_n li_n 1k
rlq_p in_p lq_p 1k
rlq_n in_n lq_n 1k

* quad loads, two gates per output
xqi_p1 vdd loi_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqi_p2 vdd loi_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqi_n1 vdd loi_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqi_n2 vdd loi_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqq_p1 vdd loq_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqq_p2 vdd loq_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqq_n1 vdd loq_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqq_n2 vdd loq_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* ring_n feeds the calibration sine, about one inverter
xrn_p vdd ring_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrn_n 0 ring_n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* rshunt gives every node a 1 TOhm path to ground, because without it the time step can collapse at node en.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(ref) v(ring_p) v(vtune) v(en) i(vicp) i(vfloor)

* The run is cut into 1 us pieces and stops once the last feedback edge has stayed within 1 ns of
* the reference for three pieces, plus eight reference cycles for the post script.
let t_last = t_enable + 22u
let t_next = t_enable + 2u
let t_stop = t_last
let passed = 0
stop when time > $&t_next
tran 2n $&t_last uic
while t_next < t_stop
  let ref_edge = -1
  let fb_edge = -1
  meas tran ref_edge when v(ref)=$&vhalf rise=last
  meas tran fb_edge when v(ring_p)=$&vhalf rise=last
  let error = fb_edge - ref_edge
  if error > tref / 2
    let error = error - tref
  end
  if error < -tref / 2
    let error = error + tref
  end
  let error_ns = error * 1e9
  echo "piece to $&t_next s, error $&error_ns ns"
  let t_now = time[length(time) - 1]
  if t_now < t_next - 1n
    echo "transient stopped early at $&t_now s"
    break
  end
  if ref_edge > 0 and fb_edge > 0 and abs(error) < 1n
    let passed = passed + 1
  else
    let passed = 0
  end
  if passed = 3
    let t_stop = t_next + 8 * tref
  end
  let t_next = t_next + 1u
  if t_next > t_stop
    let t_next = t_stop
  end
  delete all
  stop when time > $&t_next
  resume
end
wrdata lock.dat v(ref) v(ring_p) v(vtune) v(en) i(vicp) i(vfloor)
.endc
.end
