v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=cal}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=calb}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p5 lab=calb}
C {lab_pin.sym} 280 0 0 0 {name=p6 lab=cal}
C {lab_pin.sym} 320 30 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p9 lab=inp}
C {lab_pin.sym} 580 0 0 0 {name=p10 lab=cal}
C {lab_pin.sym} 620 30 0 0 {name=p11 lab=ap}
C {lab_pin.sym} 620 0 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=p13 lab=inn}
C {lab_pin.sym} 880 0 0 0 {name=p14 lab=cal}
C {lab_pin.sym} 920 30 0 0 {name=p15 lab=an}
C {lab_pin.sym} 920 0 0 0 {name=p16 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1P w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {50k} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=p17 lab=ap}
C {lab_pin.sym} 1200 30 0 0 {name=p18 lab=m1p}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R1N w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {50k} 1540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 0 {name=p19 lab=an}
C {lab_pin.sym} 1500 30 0 0 {name=p20 lab=m1n}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1 model=cap_cmim w=65e-6 l=65e-6 m=1 spiceprefix=X}
T {6.4p across 2x50k, 250 kHz} 1840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 0 {name=p21 lab=m1p}
C {lab_pin.sym} 1800 30 0 0 {name=p22 lab=m1n}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R2P w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {200k, four times the first section to keep the poles apart} 2140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 0 {name=p23 lab=m1p}
C {lab_pin.sym} 2100 30 0 0 {name=p24 lab=m2p}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R2N w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=p25 lab=m1n}
C {lab_pin.sym} 0 280 0 0 {name=p26 lab=m2n}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C2 model=cap_cmim w=33e-6 l=33e-6 m=1 spiceprefix=X}
T {1.6p across 2x200k} 340 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 220 0 0 {name=p27 lab=m2p}
C {lab_pin.sym} 300 280 0 0 {name=p28 lab=m2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=p29 lab=m1p}
C {lab_pin.sym} 580 250 0 0 {name=p30 lab=clear}
C {lab_pin.sym} 620 280 0 0 {name=p31 lab=m1n}
C {lab_pin.sym} 620 250 0 0 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=p33 lab=m2p}
C {lab_pin.sym} 880 250 0 0 {name=p34 lab=clear}
C {lab_pin.sym} 920 280 0 0 {name=p35 lab=m2n}
C {lab_pin.sym} 920 250 0 0 {name=p36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MOP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=p37 lab=m2p}
C {lab_pin.sym} 1180 250 0 0 {name=p38 lab=cal}
C {lab_pin.sym} 1220 280 0 0 {name=p39 lab=outp}
C {lab_pin.sym} 1220 250 0 0 {name=p40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=p41 lab=m2n}
C {lab_pin.sym} 1480 250 0 0 {name=p42 lab=cal}
C {lab_pin.sym} 1520 280 0 0 {name=p43 lab=outn}
C {lab_pin.sym} 1520 250 0 0 {name=p44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bypass in data mode} 1840 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 220 0 0 {name=p45 lab=inp}
C {lab_pin.sym} 1780 250 0 0 {name=p46 lab=calb}
C {lab_pin.sym} 1820 280 0 0 {name=p47 lab=outp}
C {lab_pin.sym} 1820 250 0 0 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=MBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=p49 lab=inn}
C {lab_pin.sym} 2080 250 0 0 {name=p50 lab=calb}
C {lab_pin.sym} 2120 280 0 0 {name=p51 lab=outn}
C {lab_pin.sym} 2120 250 0 0 {name=p52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MHP l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 1 MOhm in data mode, so the sections never float at DC (the ss_cold operating point failed without it) and the mixer sees under 1% more load} 2440 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 220 0 0 {name=p80 lab=inp}
C {lab_pin.sym} 2380 250 0 0 {name=p81 lab=calb}
C {lab_pin.sym} 2420 280 0 0 {name=p82 lab=ap}
C {lab_pin.sym} 2420 250 0 0 {name=p83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 0 {name=MHN l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 220 0 0 {name=p84 lab=inn}
C {lab_pin.sym} 2680 250 0 0 {name=p85 lab=calb}
C {lab_pin.sym} 2720 280 0 0 {name=p86 lab=an}
C {lab_pin.sym} 2720 250 0 0 {name=p87 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=p53 lab=calb}
C {lab_pin.sym} 0 530 0 0 {name=p54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=p55 lab=ap}
C {lab_pin.sym} 300 530 0 0 {name=p56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=p57 lab=an}
C {lab_pin.sym} 600 530 0 0 {name=p58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 500 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=p59 lab=outp}
C {lab_pin.sym} 900 530 0 0 {name=p60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=p61 lab=outn}
C {lab_pin.sym} 1200 530 0 0 {name=p62 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p63 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p64 lab=inn}
C {opin.sym} -400 40 0 0 {name=p65 lab=outp}
C {opin.sym} -400 60 0 0 {name=p66 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p67 lab=cal}
C {ipin.sym} -400 100 0 0 {name=p68 lab=clear}
C {iopin.sym} -400 120 0 0 {name=p69 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p70 lab=vss}
