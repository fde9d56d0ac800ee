pll lock from a supply ramp, ring and loop only

.param t_enable=3u tref={1u/fref_mhz}
.csparam t_enable={t_enable}
.csparam tref={tref}
.csparam vhalf={vdd/2}

* the loop, the tuning cell and the ring of qshift, without the lines, DAC and detector
.include $ROOT/build/spice/core.spice
xbias vbp vbn vdd 0 bias
xdecap_p vbp vdd cap_cmim w=12e-6 l=12e-6 m=1
xdecap_n vbn 0 cap_cmim w=12e-6 l=12e-6 m=1
xpfd ref ring_p en up upb dn dnb vdd 0 pfd
xpump up upb dn dnb icp vbn vtune vdd 0 chargepump
xfilter vtune knee en up upb dn dnb icp vdd 0 loopfilter
xtune vtune en vbp vp_ring vn_ring vp_li vn_li vp_lq vn_lq vn_dac icp knee vdd 0 tuning
xring vp_ring vn_ring en ring_p ring_n vdd 0 ring
xsine ring_p ring_n 0 csp csn vdd 0 calsine
xw1 ring_p 0 cparasitic c=8f
xw2 ring_n 0 cparasitic c=8f
xw9 vtune 0 cparasitic c=5f

* supply and enable
vsup vdd 0 pwl(0 0 1.5u {vdd})
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd})
ren en_source en 1k

* reference clock, 1 ns edges
vref ref_source 0 pulse(0 {vdd} {t_enable+0.3*tref} 1n 1n {tref/2-1n} {tref})
rref ref_source ref 1k

* pump current probe, a copy of the up source on the pump's mirror node
xprobe probe icp vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
vprobe probe 0 0.55

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(ref) v(en) v(ring_p) v(vtune) v(xfilter.zero) v(knee) v(up) v(dn) i(vprobe)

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
let fb = v(ring_p)
let v_tune = v(vtune)
let v_zero = v(xfilter.zero)
let v_knee = v(knee)
let v_up = v(up)
let v_dn = v(dn)
let icp = i(vprobe)
wrdata lock.dat v(ref) v(en) fb v_tune v_zero v_knee v_up v_dn icp
rusage time totiter tranpoints
.endc
.end
