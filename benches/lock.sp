pll lock from a supply ramp

.param t_enable=3u tref={1u/fref_mhz}
.csparam t_enable={t_enable}
.csparam tref={tref}
.csparam vhalf={vdd/2}

.include $ROOT/spice/mixer.spice
.include $ROOT/spice/qshift.spice
x1 vdd 0 ip in qp qn ref bitclk en cal code0 code1 code2 code3 code4 code5 code6 clear dout qshift
cdout dout 0 10f

* supply and enable
* en rises 1.5 us after the ramp, by which time the knee follower has brought C1 to the knee.
vsup vdd 0 pwl(0 0 1.5u {vdd})
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd})
ren en_source en 1k

* reference clock, 1 ns edges
vref ref_source 0 pulse(0 {vdd} {t_enable+0.3*tref} 1n 1n {tref/2-1n} {tref})
rref ref_source ref 1k

* tones held 100 mV apart, so the limiters rest away from their balance point
vtone_p tone_p 0 0.40
vtone_n tone_n 0 0.30
rip tone_p ip 1k
rin tone_n in 1k
rqp tone_p qp 1k
rqn tone_n qn 1k

* data mode, code 64, bit clock low
vcal cal 0 0
vclear clear 0 0
vbitclk bitclk 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 vdd 0

* pump current probe, a copy of the up source on the pump's mirror node
xprobe probe x1.icp vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
vprobe probe 0 0.55

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(ref) v(en) v(x1.ring_p) v(x1.vtune) v(x1.xfilter.zero) v(x1.knee) v(x1.up) v(x1.dn) i(vprobe)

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
  meas tran fb_edge when v(x1.ring_p)=$&vhalf rise=last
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
let fb = v(x1.ring_p)
let v_tune = v(x1.vtune)
let v_zero = v(x1.xfilter.zero)
let v_knee = v(x1.knee)
let v_up = v(x1.up)
let v_dn = v(x1.dn)
let icp = i(vprobe)
wrdata lock.dat v(ref) v(en) fb v_tune v_zero v_knee v_up v_dn icp
rusage time totiter tranpoints
.endc
.end
