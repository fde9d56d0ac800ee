dac transfer at every code, line delay at the end codes and around every carry of bits 3 to 6

.param vt=0.5
.csparam vddv=vdd

* supply and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias vbp 0 1u
xmbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

vtune tune_source 0 {vt}
rtune tune_source vtune 10k

* trim code from one count, swept for the transfer and altered for each line delay
vcount count 0 0
bcode0 code0_source 0 v=v(vdd)*(floor(v(count)+0.5)-2*floor((floor(v(count)+0.5))/2))
bcode1 code1_source 0 v=v(vdd)*(floor((floor(v(count)+0.5))/2)-2*floor((floor(v(count)+0.5))/4))
bcode2 code2_source 0 v=v(vdd)*(floor((floor(v(count)+0.5))/4)-2*floor((floor(v(count)+0.5))/8))
bcode3 code3_source 0 v=v(vdd)*(floor((floor(v(count)+0.5))/8)-2*floor((floor(v(count)+0.5))/16))
bcode4 code4_source 0 v=v(vdd)*(floor((floor(v(count)+0.5))/16)-2*floor((floor(v(count)+0.5))/32))
bcode5 code5_source 0 v=v(vdd)*(floor((floor(v(count)+0.5))/32)-2*floor((floor(v(count)+0.5))/64))
bcode6 code6_source 0 v=v(vdd)*floor((floor(v(count)+0.5))/64)
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k
rcode6 code6_source code6 1k
* 1 ns edges at the code inputs
ccode0 code0 0 1p
ccode1 code1 0 1p
ccode2 code2 0 1p
ccode3 code3 0 1p
ccode4 code4 0 1p
ccode5 code5 0 1p
ccode6 code6 0 1p

xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n ring_p ring_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n dac_i dac_q vn_dac icp knee vdd 0 core
xdac code0 code1 code2 code3 code4 code5 code6 vn_dac out_i out_q vdd 0 dac
vmi out_i dac_i 0
vmq out_q dac_q 0

* pump diode on icp
xmicp icp icp vdd vdd sg13_lv_pmos w=4.8u l=8u ng=1 m=1

* 2.5 MHz tone from its negative peak, 300 mV peak differential at 0.35 V, 1 kOhm per side
* The dc values hold the limiters off their balance point during the transfer sweep.
vtone_p tone_p 0 dc 0.2 sin(0.35 0.15 2.5e6 0 0 -90)
vtone_n tone_n 0 dc 0.5 sin(0.35 -0.15 2.5e6 0 0 -90)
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

* ring stop for everything but the tuning search
* Both stage 0 outputs are held, as the .ic does for the search, because the operating point
* does not converge with one side held.
vhold hold 0 0
rhold hold xcore.xring.s0_n 1g
rhold_p vdd xcore.xring.s0_p 1g

* the ring starts from complementary stage 0 outputs, so the operating point cannot leave it latched
.ic v(xcore.xring.s0_p)={vdd} v(xcore.xring.s0_n)=0

.option method=gear reltol=1e-4
.save v(ring_p) v(knee) v(tone_p) v(tone_n) v(loi_p) v(loq_p) i(vmi) i(vmq)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let half = vddv / 2
set half = "$&half"
let top = vddv - 0.25
set top = "$&top"

* Every change below is an alter of a source or resistor, never a reset, so a mismatch
* sample keeps its draw. The tuning search takes the same steps as the span bench, within 5%.
set floor_v = 0.32
set vt_now = 0.40
foreach label 2m5 10m
  if $label = 2m5
    set tone = 2.5e6
  else
    set tone = 10e6
  end
  alter rhold = 1g
  alter rhold_p = 1g
  set vt_last = 0
  set f_last = 0
  set tries = 0
  set done = 0
  while $done = 0
    alter vtune dc = $vt_now
    let stop = 2.5 / $tone
    tran 1n $&stop
    if $tries = 0
      if $label = 2m5
        meas tran knee_v find v(knee) at=0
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
    echo "search_$label: vtune $vt_now ring $&frequency"
    let error = abs(frequency / $tone - 1)
    let next_try = $tries + 1
    set tries = "$&next_try"
    if error lt 0.05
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
  echo "vtune_$label = $vt_now"
  set vtune_{$label} = $vt_now

  * output current at every code, ring held
  alter rhold = 1
  alter rhold_p = 1
  dc vcount 0 127 1
  wrdata dac_{$label}.dat i(vmi) i(vmq)

  let next = $floor_v + ($vt_now - $floor_v) * 4
  set vt_now = "$&next"
end

* line delay at the 2.5 MHz tuning, ring held
* Each code starts from its own operating point, because the line bias settles over about a
* microsecond at this current and a run stepping through the codes reads the previous code.
alter vtune dc = $vtune_2m5
alter rhold = 1
alter rhold_p = 1
foreach code 0 7 8 15 16 23 24 31 32 39 40 47 48 55 56 63 64 71 72 79 80 87 88 95 96 103 104 111 112 119 120 127
  alter vcount dc = $code
  tran 1n 300n
  wrdata dac_line_{$code}.dat v(tone_p) v(tone_n) v(loi_p) v(loq_p)
end
.endc

.end
