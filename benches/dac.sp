dac transfer and line delay at every code

.param vt=0.5
.csparam vddv=vdd

* supply and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
ibias vbp 0 1u
xmbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

vtune tune_source 0 {vt}
rtune tune_source vtune 10k

* trim code from one count
* The count is swept directly for the transfer, and in the transient it steps once per tone
* period at the tone's falling crossing, so each code has 200 ns to settle before its edge.
vcount count 0 dc 0 pwl(
+ 0 0 300n 0 301n 1 700n 1 701n 2 1100n 2 1101n 3 1500n 3 1501n 4 1900n 4 1901n 5
+ 2300n 5 2301n 6 2700n 6 2701n 7 3100n 7 3101n 8 3500n 8 3501n 9 3900n 9 3901n 10 4300n 10 4301n 11
+ 4700n 11 4701n 12 5100n 12 5101n 13 5500n 13 5501n 14 5900n 14 5901n 15 6300n 15 6301n 16 6700n 16 6701n 17
+ 7100n 17 7101n 18 7500n 18 7501n 19 7900n 19 7901n 20 8300n 20 8301n 21 8700n 21 8701n 22 9100n 22 9101n 23
+ 9500n 23 9501n 24 9900n 24 9901n 25 10300n 25 10301n 26 10700n 26 10701n 27 11100n 27 11101n 28 11500n 28 11501n 29
+ 11900n 29 11901n 30 12300n 30 12301n 31 12700n 31 12701n 32 13100n 32 13101n 33 13500n 33 13501n 34 13900n 34 13901n 35
+ 14300n 35 14301n 36 14700n 36 14701n 37 15100n 37 15101n 38 15500n 38 15501n 39 15900n 39 15901n 40 16300n 40 16301n 41
+ 16700n 41 16701n 42 17100n 42 17101n 43 17500n 43 17501n 44 17900n 44 17901n 45 18300n 45 18301n 46 18700n 46 18701n 47
+ 19100n 47 19101n 48 19500n 48 19501n 49 19900n 49 19901n 50 20300n 50 20301n 51 20700n 51 20701n 52 21100n 52 21101n 53
+ 21500n 53 21501n 54 21900n 54 21901n 55 22300n 55 22301n 56 22700n 56 22701n 57 23100n 57 23101n 58 23500n 58 23501n 59
+ 23900n 59 23901n 60 24300n 60 24301n 61 24700n 61 24701n 62 25100n 62 25101n 63 25500n 63 25501n 64 25900n 64 25901n 65
+ 26300n 65 26301n 66 26700n 66 26701n 67 27100n 67 27101n 68 27500n 68 27501n 69 27900n 69 27901n 70 28300n 70 28301n 71
+ 28700n 71 28701n 72 29100n 72 29101n 73 29500n 73 29501n 74 29900n 74 29901n 75 30300n 75 30301n 76 30700n 76 30701n 77
+ 31100n 77 31101n 78 31500n 78 31501n 79 31900n 79 31901n 80 32300n 80 32301n 81 32700n 81 32701n 82 33100n 82 33101n 83
+ 33500n 83 33501n 84 33900n 84 33901n 85 34300n 85 34301n 86 34700n 86 34701n 87 35100n 87 35101n 88 35500n 88 35501n 89
+ 35900n 89 35901n 90 36300n 90 36301n 91 36700n 91 36701n 92 37100n 92 37101n 93 37500n 93 37501n 94 37900n 94 37901n 95
+ 38300n 95 38301n 96 38700n 96 38701n 97 39100n 97 39101n 98 39500n 98 39501n 99 39900n 99 39901n 100 40300n 100 40301n 101
+ 40700n 101 40701n 102 41100n 102 41101n 103 41500n 103 41501n 104 41900n 104 41901n 105 42300n 105 42301n 106 42700n 106 42701n 107
+ 43100n 107 43101n 108 43500n 108 43501n 109 43900n 109 43901n 110 44300n 110 44301n 111 44700n 111 44701n 112 45100n 112 45101n 113
+ 45500n 113 45501n 114 45900n 114 45901n 115 46300n 115 46301n 116 46700n 116 46701n 117 47100n 117 47101n 118 47500n 118 47501n 119
+ 47900n 119 47901n 120 48300n 120 48301n 121 48700n 121 48701n 122 49100n 122 49101n 123 49500n 123 49501n 124 49900n 124 49901n 125
+ 50300n 125 50301n 126 50700n 126 50701n 127)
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

xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n ring_p ring_n dac_i dac_q vn_dac icp knee vdd 0 core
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

* line delay at every code at the 2.5 MHz tuning, one tone period per code, ring held
alter vtune dc = $vtune_2m5
alter rhold = 1
alter rhold_p = 1
tran 10n 51.2u
wrdata dac_line.dat v(tone_p) v(tone_n) v(loi_p) v(loq_p)
.endc

.end
