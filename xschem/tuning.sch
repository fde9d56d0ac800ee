v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {voltage to current} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RG w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=p1 lab=vtune}
C {lab_pin.sym} 0 -170 0 0 {name=p2 lab=gate}
T {10 kOhm, keeps the 0.7 pF of tuning gates off the filter node} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT[3:0] l=16u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p3 lab=vp_ring}
C {lab_pin.sym} -20 0 0 0 {name=p4 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=p5 lab=tsrc[3:0]}
C {lab_pin.sym} 20 0 0 0 {name=p6 lab=vss}
T {long and narrow for a high knee, so ff_hot still stalls at 0.25 V} 40 -20 0 0 0.2 0.2 {}
T {four units carry four stage currents into the ring master} 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=RT[3:0] w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=p7 lab=tsrc[3:0]}
C {lab_pin.sym} 240 30 0 0 {name=p8 lab=tsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=p9 lab=tsw}
C {lab_pin.sym} 460 0 0 0 {name=p10 lab=en}
C {lab_pin.sym} 500 30 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=p12 lab=vss}
T {four MENK widths, one per unit} 520 -20 0 0 0.2 0.2 {}
T {ring master} -40 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP0[3:0] l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p13 lab=vp_ring}
C {lab_pin.sym} -20 200 0 0 {name=p14 lab=vp_ring}
C {lab_pin.sym} 20 170 0 0 {name=p15 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=p16 lab=vdd}
T {four units as MP3, four times the stage current} 40 180 0 0 0.2 0.2 {}
T {so vp_ring settles in about 50 ns at 10 MHz} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MP1 l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=p17 lab=vn_ring}
C {lab_pin.sym} 220 200 0 0 {name=p18 lab=vp_ring}
C {lab_pin.sym} 260 170 0 0 {name=p19 lab=vdd}
C {lab_pin.sym} 260 200 0 0 {name=p20 lab=vdd}
T {one stage current, as MP3} 280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MN0 l=12u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=p21 lab=vn_ring}
C {lab_pin.sym} 460 200 0 0 {name=p22 lab=vn_ring}
C {lab_pin.sym} 500 230 0 0 {name=p23 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=p24 lab=vss}
T {as MN1, stage w/l} 520 180 0 0 0.2 0.2 {}
T {line and dac reference} -40 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MTR l=16u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p25 lab=vp_master}
C {lab_pin.sym} -20 400 0 0 {name=p26 lab=gate}
C {lab_pin.sym} 20 430 0 0 {name=p27 lab=rsrc}
C {lab_pin.sym} 20 400 0 0 {name=p28 lab=vss}
T {one tuning unit, so line and dac masters load vp_master, not vp_ring} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=RR w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 370 0 0 {name=p29 lab=rsrc}
C {lab_pin.sym} 240 430 0 0 {name=p30 lab=rsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MENR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=p31 lab=rsw}
C {lab_pin.sym} 460 400 0 0 {name=p32 lab=en}
C {lab_pin.sym} 500 430 0 0 {name=p33 lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=p34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MP7 l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=p35 lab=vp_master}
C {lab_pin.sym} 700 400 0 0 {name=p36 lab=vp_master}
C {lab_pin.sym} 740 370 0 0 {name=p37 lab=vdd}
C {lab_pin.sym} 740 400 0 0 {name=p38 lab=vdd}
T {as one MP0 unit} 760 380 0 0 0.2 0.2 {}
T {line I master} -40 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP2 l=8u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p39 lab=vn_li}
C {lab_pin.sym} -20 600 0 0 {name=p40 lab=vp_master}
C {lab_pin.sym} 20 570 0 0 {name=p41 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=p42 lab=vdd}
T {0.70 of the ring} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MN1 l=12u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=p43 lab=vn_li}
C {lab_pin.sym} 220 600 0 0 {name=p44 lab=vn_li}
C {lab_pin.sym} 260 630 0 0 {name=p45 lab=vss}
C {lab_pin.sym} 260 600 0 0 {name=p46 lab=vss}
T {0.5% sigma, stage w/l} 280 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MN2 l=12u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=p47 lab=cas_i}
C {lab_pin.sym} 460 600 0 0 {name=p48 lab=vn_li}
C {lab_pin.sym} 500 630 0 0 {name=p49 lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=p50 lab=vss}
T {0.5% sigma} 520 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MP3 l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=p51 lab=vp_li}
C {lab_pin.sym} 700 600 0 0 {name=p52 lab=vp_li}
C {lab_pin.sym} 740 570 0 0 {name=p53 lab=vdd}
C {lab_pin.sym} 740 600 0 0 {name=p54 lab=vdd}
T {0.5% sigma, stage w/l} 760 580 0 0 0.2 0.2 {}
T {line Q master} -40 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP4 l=8u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=p55 lab=vn_lq}
C {lab_pin.sym} -20 800 0 0 {name=p56 lab=vp_master}
C {lab_pin.sym} 20 770 0 0 {name=p57 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=p58 lab=vdd}
T {0.70 of the ring} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 0 0 {name=MN3 l=12u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=p59 lab=vn_lq}
C {lab_pin.sym} 220 800 0 0 {name=p60 lab=vn_lq}
C {lab_pin.sym} 260 830 0 0 {name=p61 lab=vss}
C {lab_pin.sym} 260 800 0 0 {name=p62 lab=vss}
T {0.5% sigma, stage w/l} 280 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=MN4 l=12u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=p63 lab=cas_q}
C {lab_pin.sym} 460 800 0 0 {name=p64 lab=vn_lq}
C {lab_pin.sym} 500 830 0 0 {name=p65 lab=vss}
C {lab_pin.sym} 500 800 0 0 {name=p66 lab=vss}
T {0.5% sigma} 520 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MP5 l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 830 0 0 {name=p67 lab=vp_lq}
C {lab_pin.sym} 700 800 0 0 {name=p68 lab=vp_lq}
C {lab_pin.sym} 740 770 0 0 {name=p69 lab=vdd}
C {lab_pin.sym} 740 800 0 0 {name=p70 lab=vdd}
T {0.5% sigma, stage w/l} 760 780 0 0 0.2 0.2 {}
T {pump reference} -40 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN5 l=12u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=p71 lab=icp}
C {lab_pin.sym} -20 1000 0 0 {name=p72 lab=vn_ring}
C {lab_pin.sym} 20 1030 0 0 {name=p73 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=p74 lab=vss}
T {icp = I_ring / 4, plus the pump floor} 40 980 0 0 0.2 0.2 {}
T {dac unit bias} -40 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP6 l=40u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=p75 lab=vn_dac}
C {lab_pin.sym} -20 1200 0 0 {name=p76 lab=vp_master}
C {lab_pin.sym} 20 1170 0 0 {name=p77 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=p78 lab=vdd}
T {0.20 of the ring, w as MP0 because a narrow pMOS runs hot in weak inversion} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=MN6[15:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=p79 lab=vn_dac}
C {lab_pin.sym} 220 1200 0 0 {name=p80 lab=vn_dac}
C {lab_pin.sym} 260 1230 0 0 {name=p81 lab=vss}
C {lab_pin.sym} 260 1200 0 0 {name=p82 lab=vss}
T {16 dac units, so the diode matches the sinks} 280 1180 0 0 0.2 0.2 {}
T {knee replica} -40 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPK l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=p83 lab=knee}
C {lab_pin.sym} -20 1400 0 0 {name=p84 lab=vbp}
C {lab_pin.sym} 20 1370 0 0 {name=p85 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=p86 lab=vdd}
T {0.3 uA, where the ring just runs} 40 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1400 0 0 {name=MTK l=16u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1370 0 0 {name=p87 lab=knee}
C {lab_pin.sym} 220 1400 0 0 {name=p88 lab=knee}
C {lab_pin.sym} 260 1430 0 0 {name=p89 lab=ksrc}
C {lab_pin.sym} 260 1400 0 0 {name=p90 lab=vss}
C {sg13g2_pr/rppd.sym} 480 1400 0 0 {name=RK w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1370 0 0 {name=p91 lab=ksrc}
C {lab_pin.sym} 480 1430 0 0 {name=p92 lab=ksw}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1400 0 0 {name=MENK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=p93 lab=ksw}
C {lab_pin.sym} 700 1400 0 0 {name=p94 lab=vdd}
C {lab_pin.sym} 740 1430 0 0 {name=p95 lab=vss}
C {lab_pin.sym} 740 1400 0 0 {name=p96 lab=vss}
T {matches MENR} 760 1380 0 0 0.2 0.2 {}
T {wire load} -40 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=p97 lab=vp_ring}
C {lab_pin.sym} 0 1630 0 0 {name=p98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1600 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 1570 0 0 {name=p99 lab=vn_ring}
C {lab_pin.sym} 240 1630 0 0 {name=p100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1600 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 1570 0 0 {name=p101 lab=vp_li}
C {lab_pin.sym} 480 1630 0 0 {name=p102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1600 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=p103 lab=vn_li}
C {lab_pin.sym} 720 1630 0 0 {name=p104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1600 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1570 0 0 {name=p105 lab=vp_lq}
C {lab_pin.sym} 960 1630 0 0 {name=p106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=p107 lab=vn_lq}
C {lab_pin.sym} 1200 1630 0 0 {name=p108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1600 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 1570 0 0 {name=p109 lab=vp_master}
C {lab_pin.sym} 1440 1630 0 0 {name=p110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1600 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 0 {name=p111 lab=gate}
C {lab_pin.sym} 1680 1630 0 0 {name=p112 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p113 lab=vtune}
C {ipin.sym} -400 -380 0 0 {name=p114 lab=en}
C {ipin.sym} -400 -360 0 0 {name=p115 lab=vbp}
C {opin.sym} -400 -340 0 0 {name=p116 lab=vp_ring}
C {opin.sym} -400 -320 0 0 {name=p117 lab=vn_ring}
C {opin.sym} -400 -300 0 0 {name=p118 lab=vp_li}
C {iopin.sym} -400 -280 0 0 {name=p119 lab=vn_li}
C {opin.sym} -400 -260 0 0 {name=p120 lab=vp_lq}
C {iopin.sym} -400 -240 0 0 {name=p121 lab=vn_lq}
T {line cascodes} 2400 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=p201 lab=vp_li}
C {lab_pin.sym} 2380 600 0 0 {name=p202 lab=vcas}
C {lab_pin.sym} 2420 630 0 0 {name=p203 lab=cas_i}
C {lab_pin.sym} 2420 600 0 0 {name=p204 lab=vss}
T {holds the MN2 drain near vn_li, since a long nMOS in weak inversion gains 11 to 20% between 0.2 and 0.9 V of drain} 2440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MC4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=p205 lab=vp_lq}
C {lab_pin.sym} 2380 800 0 0 {name=p206 lab=vcas}
C {lab_pin.sym} 2420 830 0 0 {name=p207 lab=cas_q}
C {lab_pin.sym} 2420 800 0 0 {name=p208 lab=vss}
T {cascode bias} 2400 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MPB l=32u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 0 {name=p209 lab=vcas}
C {lab_pin.sym} 2380 1000 0 0 {name=p210 lab=vp_master}
C {lab_pin.sym} 2420 970 0 0 {name=p211 lab=vdd}
C {lab_pin.sym} 2420 1000 0 0 {name=p212 lab=vdd}
T {a quarter of the line master, its density at mid code} 2440 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1000 0 0 {name=MCB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 970 0 0 {name=p213 lab=vcas}
C {lab_pin.sym} 2620 1000 0 0 {name=p214 lab=vcas}
C {lab_pin.sym} 2660 1030 0 0 {name=p215 lab=ycas}
C {lab_pin.sym} 2660 1000 0 0 {name=p216 lab=vss}
T {quarter of MC2} 2680 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1000 0 0 {name=MNB l=12u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 970 0 0 {name=p217 lab=ycas}
C {lab_pin.sym} 2860 1000 0 0 {name=p218 lab=ycas}
C {lab_pin.sym} 2900 1030 0 0 {name=p219 lab=vss}
C {lab_pin.sym} 2900 1000 0 0 {name=p220 lab=vss}
T {quarter of MN1, so ycas sits near vn_li} 2920 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1300 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 1270 0 0 {name=p221 lab=cas_i}
C {lab_pin.sym} 2400 1330 0 0 {name=p222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 1300 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2640 1270 0 0 {name=p223 lab=cas_q}
C {lab_pin.sym} 2640 1330 0 0 {name=p224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2880 1300 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2880 1270 0 0 {name=p225 lab=vcas}
C {lab_pin.sym} 2880 1330 0 0 {name=p226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3120 1300 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3120 1270 0 0 {name=p227 lab=ycas}
C {lab_pin.sym} 3120 1330 0 0 {name=p228 lab=vss}
C {opin.sym} -400 -220 0 0 {name=p122 lab=vn_dac}
C {iopin.sym} -400 -200 0 0 {name=p123 lab=icp}
C {opin.sym} -400 -180 0 0 {name=p124 lab=knee}
C {iopin.sym} -400 -160 0 0 {name=p125 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p126 lab=vss}
