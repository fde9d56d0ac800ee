ring frequency over the tuning window

.csparam tstop={1u+1.2u*(floor((vdd-0.5)/0.05-1e-3)+2)}

* supply, enable and bias
vsup vdd 0 pwl(0 0 0.5u {vdd})
ven en_source 0 pwl(0 0 0.8u 0 0.801u {vdd})
ren en_source en 1k
ibias vbp 0 1u
xmbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

* tuning staircase, 50 mV every 1.2 us from 0.25 V up to vdd - 0.25 V
vtune tune_source 0 pwl(0 0.25
+ 1.0u {min(0.25+0.00,vdd-0.25)} 2.19u {min(0.25+0.00,vdd-0.25)}
+ 2.2u {min(0.25+0.05,vdd-0.25)} 3.39u {min(0.25+0.05,vdd-0.25)}
+ 3.4u {min(0.25+0.10,vdd-0.25)} 4.59u {min(0.25+0.10,vdd-0.25)}
+ 4.6u {min(0.25+0.15,vdd-0.25)} 5.79u {min(0.25+0.15,vdd-0.25)}
+ 5.8u {min(0.25+0.20,vdd-0.25)} 6.99u {min(0.25+0.20,vdd-0.25)}
+ 7.0u {min(0.25+0.25,vdd-0.25)} 8.19u {min(0.25+0.25,vdd-0.25)}
+ 8.2u {min(0.25+0.30,vdd-0.25)} 9.39u {min(0.25+0.30,vdd-0.25)}
+ 9.4u {min(0.25+0.35,vdd-0.25)} 10.59u {min(0.25+0.35,vdd-0.25)}
+ 10.6u {min(0.25+0.40,vdd-0.25)} 11.79u {min(0.25+0.40,vdd-0.25)}
+ 11.8u {min(0.25+0.45,vdd-0.25)} 12.99u {min(0.25+0.45,vdd-0.25)}
+ 13.0u {min(0.25+0.50,vdd-0.25)} 14.19u {min(0.25+0.50,vdd-0.25)}
+ 14.2u {min(0.25+0.55,vdd-0.25)} 15.39u {min(0.25+0.55,vdd-0.25)}
+ 15.4u {min(0.25+0.60,vdd-0.25)} 16.59u {min(0.25+0.60,vdd-0.25)}
+ 16.6u {min(0.25+0.65,vdd-0.25)} 17.79u {min(0.25+0.65,vdd-0.25)}
+ 17.8u {min(0.25+0.70,vdd-0.25)} 18.99u {min(0.25+0.70,vdd-0.25)}
+ 19.0u {min(0.25+0.75,vdd-0.25)} 20.19u {min(0.25+0.75,vdd-0.25)}
+ 20.2u {min(0.25+0.80,vdd-0.25)} 21.39u {min(0.25+0.80,vdd-0.25)}
+ 21.4u {min(0.25+0.85,vdd-0.25)} 22.59u {min(0.25+0.85,vdd-0.25)})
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

* quad loads, two gates per output
xqloi_p1 vdd loi_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloi_p2 vdd loi_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloi_n1 vdd loi_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloi_n2 vdd loi_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloq_p1 vdd loq_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloq_p2 vdd loq_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloq_n1 vdd loq_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xqloq_n2 vdd loq_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.option method=gear reltol=1e-4
.save v(ring_p) v(vtune) v(knee)

.control
set num_threads=1
tran 1n $&tstop
set wr_vecnames
set wr_singlescale
wrdata ring.dat v(ring_p) v(vtune)
meas tran knee_v find v(knee) at=1u
echo "knee_v = $&knee_v"
.endc

.end
