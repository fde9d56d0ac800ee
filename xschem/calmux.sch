v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mode} 60 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 140 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 260 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 140 100 110 {}
N 100 260 100 290 {}
N 100 110 100 0 {}
N 100 290 100 310 {}
C {lab_pin.sym} 100 310 0 0 {name=p1 lab=vss}
N -40 200 60 200 {}
N 60 140 60 200 {}
N 60 200 60 260 {}
N 100 170 100 200 {}
N 100 200 100 230 {}
N 100 200 260 200 {}
C {lab_pin.sym} 260 200 0 1 {name=p2 lab=calb}
T {mixer a} 400 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 3 1 {name=MAIP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 80 520 50 {}
C {lab_pin.sym} 520 50 0 0 {name=p3 lab=calb}
C {lab_pin.sym} 520 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 340 3 0 {name=MACP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 360 520 390 {}
C {lab_pin.sym} 520 390 0 0 {name=p5 lab=cal}
C {lab_pin.sym} 520 320 0 0 {name=p6 lab=vss}
N 400 120 490 120 {}
N 400 320 490 320 {}
C {lab_pin.sym} 400 120 0 0 {name=p7 lab=ip}
C {lab_pin.sym} 400 320 0 0 {name=p8 lab=csp}
N 550 320 580 320 {}
N 580 320 580 120 {}
N 550 120 580 120 {}
N 580 120 1000 120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 3 1 {name=MAIN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 460 520 430 {}
C {lab_pin.sym} 520 430 0 0 {name=p9 lab=calb}
C {lab_pin.sym} 520 500 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 3 0 {name=MACN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 740 520 770 {}
C {lab_pin.sym} 520 770 0 0 {name=p11 lab=cal}
C {lab_pin.sym} 520 700 0 0 {name=p12 lab=vss}
N 400 500 490 500 {}
N 400 700 490 700 {}
C {lab_pin.sym} 400 500 0 0 {name=p13 lab=in}
C {lab_pin.sym} 400 700 0 0 {name=p14 lab=csn}
N 550 700 580 700 {}
N 580 700 580 500 {}
N 550 500 580 500 {}
N 580 500 1000 500 {}
T {160 ohm at ss_cold with 0.15 V overdrive} 600 70 0 0 0.2 0.2 {}
T {line q} 400 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 840 3 1 {name=MLQP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 820 520 790 {}
C {lab_pin.sym} 520 790 0 0 {name=p15 lab=calb}
C {lab_pin.sym} 520 860 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1080 3 0 {name=MLCP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 1100 520 1130 {}
C {lab_pin.sym} 520 1130 0 0 {name=p17 lab=cal}
C {lab_pin.sym} 520 1060 0 0 {name=p18 lab=vss}
N 400 860 490 860 {}
N 400 1060 490 1060 {}
C {lab_pin.sym} 400 860 0 0 {name=p19 lab=qp}
C {lab_pin.sym} 400 1060 0 0 {name=p20 lab=csp}
N 550 1060 580 1060 {}
N 580 1060 580 860 {}
N 550 860 580 860 {}
N 580 860 1000 860 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1220 3 1 {name=MLQN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 1200 520 1170 {}
C {lab_pin.sym} 520 1170 0 0 {name=p21 lab=calb}
C {lab_pin.sym} 520 1240 0 0 {name=p22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1460 3 0 {name=MLCN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 1480 520 1510 {}
C {lab_pin.sym} 520 1510 0 0 {name=p23 lab=cal}
C {lab_pin.sym} 520 1440 0 0 {name=p24 lab=vss}
N 400 1240 490 1240 {}
N 400 1440 490 1440 {}
C {lab_pin.sym} 400 1240 0 0 {name=p25 lab=qn}
C {lab_pin.sym} 400 1440 0 0 {name=p26 lab=csn}
N 550 1440 580 1440 {}
N 580 1440 580 1240 {}
N 550 1240 580 1240 {}
N 580 1240 1000 1240 {}
T {mixer b} 400 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1580 3 1 {name=MBQP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 1560 520 1530 {}
C {lab_pin.sym} 520 1530 0 0 {name=p27 lab=vdd}
C {lab_pin.sym} 520 1600 0 0 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1820 3 0 {name=MBCP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 1840 520 1870 {}
C {lab_pin.sym} 520 1870 0 0 {name=p29 lab=vss}
C {lab_pin.sym} 520 1800 0 0 {name=p30 lab=vss}
N 400 1600 490 1600 {}
N 400 1800 490 1800 {}
C {lab_pin.sym} 400 1600 0 0 {name=p31 lab=qp}
C {lab_pin.sym} 400 1800 0 0 {name=p32 lab=csp}
N 550 1800 580 1800 {}
N 580 1800 580 1600 {}
N 550 1600 580 1600 {}
N 580 1600 1000 1600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1960 3 1 {name=MBQN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 1940 520 1910 {}
C {lab_pin.sym} 520 1910 0 0 {name=p33 lab=vdd}
C {lab_pin.sym} 520 1980 0 0 {name=p34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 3 0 {name=MBCN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 2220 520 2250 {}
C {lab_pin.sym} 520 2250 0 0 {name=p35 lab=vss}
C {lab_pin.sym} 520 2180 0 0 {name=p36 lab=vss}
N 400 1980 490 1980 {}
N 400 2180 490 2180 {}
C {lab_pin.sym} 400 1980 0 0 {name=p37 lab=qn}
C {lab_pin.sym} 400 2180 0 0 {name=p38 lab=csn}
N 550 2180 580 2180 {}
N 580 2180 580 1980 {}
N 550 1980 580 1980 {}
N 580 1980 1000 1980 {}
T {held in data position to load I and Q alike} 600 1550 0 0 0.2 0.2 {}
T {line i} 400 2250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2320 3 1 {name=MLIP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 2300 520 2270 {}
C {lab_pin.sym} 520 2270 0 0 {name=p39 lab=vdd}
C {lab_pin.sym} 520 2340 0 0 {name=p40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2560 3 0 {name=MLICP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 2580 520 2610 {}
C {lab_pin.sym} 520 2610 0 0 {name=p41 lab=vss}
C {lab_pin.sym} 520 2540 0 0 {name=p42 lab=vss}
N 400 2340 490 2340 {}
N 400 2540 490 2540 {}
C {lab_pin.sym} 400 2340 0 0 {name=p43 lab=ip}
C {lab_pin.sym} 400 2540 0 0 {name=p44 lab=csp}
N 550 2540 580 2540 {}
N 580 2540 580 2340 {}
N 550 2340 580 2340 {}
N 580 2340 1000 2340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2700 3 1 {name=MLIN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 2680 520 2650 {}
C {lab_pin.sym} 520 2650 0 0 {name=p45 lab=vdd}
C {lab_pin.sym} 520 2720 0 0 {name=p46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2940 3 0 {name=MLICN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 2960 520 2990 {}
C {lab_pin.sym} 520 2990 0 0 {name=p47 lab=vss}
C {lab_pin.sym} 520 2920 0 0 {name=p48 lab=vss}
N 400 2720 490 2720 {}
N 400 2920 490 2920 {}
C {lab_pin.sym} 400 2720 0 0 {name=p49 lab=in}
C {lab_pin.sym} 400 2920 0 0 {name=p50 lab=csn}
N 550 2920 580 2920 {}
N 580 2920 580 2720 {}
N 550 2720 580 2720 {}
N 580 2720 1000 2720 {}
T {wire load} -40 3100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 180 3090 2 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 180 3120 0 0 {name=p51 lab=calb}
C {sg13g2_pr/cap_cpara.sym} 270 3090 2 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 270 3120 0 0 {name=p52 lab=ma_p}
C {sg13g2_pr/cap_cpara.sym} 360 3090 2 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 3120 0 0 {name=p53 lab=ma_n}
C {sg13g2_pr/cap_cpara.sym} 450 3090 2 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 450 3120 0 0 {name=p54 lab=mb_p}
C {sg13g2_pr/cap_cpara.sym} 540 3090 2 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 540 3120 0 0 {name=p55 lab=mb_n}
C {sg13g2_pr/cap_cpara.sym} 630 3090 2 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 630 3120 0 0 {name=p56 lab=li_p}
C {sg13g2_pr/cap_cpara.sym} 720 3090 2 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 3120 0 0 {name=p57 lab=li_n}
C {sg13g2_pr/cap_cpara.sym} 810 3090 2 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 810 3120 0 0 {name=p58 lab=lq_p}
C {sg13g2_pr/cap_cpara.sym} 900 3090 2 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 3120 0 0 {name=p59 lab=lq_n}
N -40 0 1000 0 {}
N -40 3060 1000 3060 {}
C {ipin.sym} -40 420 0 0 {name=p60 lab=ip}
C {ipin.sym} -40 480 0 0 {name=p61 lab=in}
C {ipin.sym} -40 540 0 0 {name=p62 lab=qp}
C {ipin.sym} -40 600 0 0 {name=p63 lab=qn}
C {ipin.sym} -40 660 0 0 {name=p64 lab=csp}
C {ipin.sym} -40 720 0 0 {name=p65 lab=csn}
C {ipin.sym} -40 200 0 0 {name=p66 lab=cal}
C {opin.sym} 1000 120 0 0 {name=p67 lab=ma_p}
C {opin.sym} 1000 500 0 0 {name=p68 lab=ma_n}
C {opin.sym} 1000 1600 0 0 {name=p69 lab=mb_p}
C {opin.sym} 1000 1980 0 0 {name=p70 lab=mb_n}
C {opin.sym} 1000 2340 0 0 {name=p71 lab=li_p}
C {opin.sym} 1000 2720 0 0 {name=p72 lab=li_n}
C {opin.sym} 1000 860 0 0 {name=p73 lab=lq_p}
C {opin.sym} 1000 1240 0 0 {name=p74 lab=lq_n}
C {iopin.sym} -40 0 0 1 {name=p75 lab=vdd}
C {iopin.sym} -40 3060 0 1 {name=p76 lab=vss}
