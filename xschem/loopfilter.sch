v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p61 lab=vtune}
C {ipin.sym} -300 -180 0 0 {name=p62 lab=knee}
C {ipin.sym} -300 -160 0 0 {name=p63 lab=en}
C {iopin.sym} -300 -140 0 0 {name=p64 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p65 lab=vss}
T {loop filter} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R1 w=0.5e-6 l=154e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {80 kOhm, 5.1 times a tuning unit's resistor, zero near 51 kHz} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 0 {name=p1 lab=vtune}
C {lab_pin.sym} 300 330 0 0 {name=p2 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C1 model=cap_cmim w=161e-6 l=161e-6 m=1 spiceprefix=X}
T {38.9 pF, most of the 40 pF allowed} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 0 {name=p3 lab=zero}
C {lab_pin.sym} 600 330 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {54 fF, pole above 10 MHz because the bias-node poles near 3 MHz take the margin} 940 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 0 {name=p5 lab=vtune}
C {lab_pin.sym} 900 330 0 0 {name=p6 lab=vss}
T {knee follower, on while en is low} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MQ1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=p8 lab=follower_bias}
C {lab_pin.sym} 320 630 0 0 {name=p9 lab=follower_bias}
C {lab_pin.sym} 320 600 0 0 {name=p10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MQ2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel sets about 1 uA} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=p11 lab=follower_bias}
C {lab_pin.sym} 580 600 0 0 {name=p12 lab=en_b}
C {lab_pin.sym} 620 630 0 0 {name=p13 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MQT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {charges C1 to the knee in about 2 us} 940 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=p15 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=p16 lab=follower_bias}
C {lab_pin.sym} 920 630 0 0 {name=p17 lab=follower_tail}
C {lab_pin.sym} 920 600 0 0 {name=p18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MQA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos pair for a knee near 0.35 V} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=p19 lab=follower_tail}
C {lab_pin.sym} 1180 600 0 0 {name=p20 lab=knee}
C {lab_pin.sym} 1220 630 0 0 {name=p21 lab=follower_mirror}
C {lab_pin.sym} 1220 600 0 0 {name=p22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MQB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=p23 lab=follower_tail}
C {lab_pin.sym} 1480 600 0 0 {name=p24 lab=follower}
C {lab_pin.sym} 1520 630 0 0 {name=p25 lab=follower}
C {lab_pin.sym} 1520 600 0 0 {name=p26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MQC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=p27 lab=follower_mirror}
C {lab_pin.sym} 1780 600 0 0 {name=p28 lab=follower_mirror}
C {lab_pin.sym} 1820 630 0 0 {name=p29 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=p30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MQD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=p31 lab=follower}
C {lab_pin.sym} 2080 600 0 0 {name=p32 lab=follower_mirror}
C {lab_pin.sym} 2120 630 0 0 {name=p33 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=p34 lab=vss}
T {hold switch} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=p35 lab=zero}
C {lab_pin.sym} 280 900 0 0 {name=p36 lab=en_b}
C {lab_pin.sym} 320 930 0 0 {name=p37 lab=follower}
C {lab_pin.sym} 320 900 0 0 {name=p38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=p39 lab=follower}
C {lab_pin.sym} 580 900 0 0 {name=p40 lab=en}
C {lab_pin.sym} 620 930 0 0 {name=p41 lab=zero}
C {lab_pin.sym} 620 900 0 0 {name=p42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=p43 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=p44 lab=en}
C {lab_pin.sym} 920 930 0 0 {name=p45 lab=en_b}
C {lab_pin.sym} 920 900 0 0 {name=p46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=p47 lab=en_b}
C {lab_pin.sym} 1180 900 0 0 {name=p48 lab=en}
C {lab_pin.sym} 1220 930 0 0 {name=p49 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=p50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MQE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps for the idle follower, whose tail and output would otherwise float on leakage} 1540 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 0 {name=p71 lab=follower_tail}
C {lab_pin.sym} 1480 900 0 0 {name=p72 lab=en}
C {lab_pin.sym} 1520 930 0 0 {name=p73 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=p74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MQF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=p75 lab=follower}
C {lab_pin.sym} 1780 900 0 0 {name=p76 lab=en}
C {lab_pin.sym} 1820 930 0 0 {name=p77 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=p78 lab=vss}
T {wire load} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=p51 lab=zero}
C {lab_pin.sym} 300 1230 0 0 {name=p52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=p53 lab=en_b}
C {lab_pin.sym} 600 1230 0 0 {name=p54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=p55 lab=follower}
C {lab_pin.sym} 900 1230 0 0 {name=p56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=p57 lab=follower_mirror}
C {lab_pin.sym} 1200 1230 0 0 {name=p58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=p59 lab=follower_tail}
C {lab_pin.sym} 1500 1230 0 0 {name=p60 lab=vss}
