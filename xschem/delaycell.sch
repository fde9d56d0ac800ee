v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {y_p inverter, starved} -40 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSP1 l=2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p1 lab=sp_p}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=vp}
C {lab_pin.sym} 20 -30 0 0 {name=p3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vdd}
T {l as masters, so the ratio tracks} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=p5 lab=y_p}
C {lab_pin.sym} 220 0 0 0 {name=p6 lab=a_p}
C {lab_pin.sym} 260 -30 0 0 {name=p7 lab=sp_p}
C {lab_pin.sym} 260 0 0 0 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=p9 lab=y_p}
C {lab_pin.sym} 460 0 0 0 {name=p10 lab=a_p}
C {lab_pin.sym} 500 30 0 0 {name=p11 lab=sn_p}
C {lab_pin.sym} 500 0 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MSN1 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=p13 lab=sn_p}
C {lab_pin.sym} 700 0 0 0 {name=p14 lab=vn}
C {lab_pin.sym} 740 30 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=p16 lab=vss}
T {l as masters, so the ratio tracks} 760 -20 0 0 0.2 0.2 {}
T {y_p keeper, starved} -40 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MKSP1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p17 lab=kp_p}
C {lab_pin.sym} -20 200 0 0 {name=p18 lab=vp}
C {lab_pin.sym} 20 170 0 0 {name=p19 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=p20 lab=vdd}
T {a quarter of the inverter current} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MKP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=p21 lab=y_p}
C {lab_pin.sym} 220 200 0 0 {name=p22 lab=y_n}
C {lab_pin.sym} 260 170 0 0 {name=p23 lab=kp_p}
C {lab_pin.sym} 260 200 0 0 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MKN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=p25 lab=y_p}
C {lab_pin.sym} 460 200 0 0 {name=p26 lab=y_n}
C {lab_pin.sym} 500 230 0 0 {name=p27 lab=kn_p}
C {lab_pin.sym} 500 200 0 0 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MKSN1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=p29 lab=kn_p}
C {lab_pin.sym} 700 200 0 0 {name=p30 lab=vn}
C {lab_pin.sym} 740 230 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=p32 lab=vss}
T {a quarter of the inverter current} 760 180 0 0 0.2 0.2 {}
T {y_n inverter, starved} -40 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MSP2 l=2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=p33 lab=sp_n}
C {lab_pin.sym} -20 400 0 0 {name=p34 lab=vp}
C {lab_pin.sym} 20 370 0 0 {name=p35 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=p36 lab=vdd}
T {l as masters, so the ratio tracks} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 430 0 0 {name=p37 lab=y_n}
C {lab_pin.sym} 220 400 0 0 {name=p38 lab=a_n}
C {lab_pin.sym} 260 370 0 0 {name=p39 lab=sp_n}
C {lab_pin.sym} 260 400 0 0 {name=p40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=p41 lab=y_n}
C {lab_pin.sym} 460 400 0 0 {name=p42 lab=a_n}
C {lab_pin.sym} 500 430 0 0 {name=p43 lab=sn_n}
C {lab_pin.sym} 500 400 0 0 {name=p44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MSN2 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=p45 lab=sn_n}
C {lab_pin.sym} 700 400 0 0 {name=p46 lab=vn}
C {lab_pin.sym} 740 430 0 0 {name=p47 lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=p48 lab=vss}
T {l as masters, so the ratio tracks} 760 380 0 0 0.2 0.2 {}
T {y_n keeper, starved} -40 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MKSP2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p49 lab=kp_n}
C {lab_pin.sym} -20 600 0 0 {name=p50 lab=vp}
C {lab_pin.sym} 20 570 0 0 {name=p51 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=p52 lab=vdd}
T {a quarter of the inverter current} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=MKP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 630 0 0 {name=p53 lab=y_n}
C {lab_pin.sym} 220 600 0 0 {name=p54 lab=y_p}
C {lab_pin.sym} 260 570 0 0 {name=p55 lab=kp_n}
C {lab_pin.sym} 260 600 0 0 {name=p56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MKN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=p57 lab=y_n}
C {lab_pin.sym} 460 600 0 0 {name=p58 lab=y_p}
C {lab_pin.sym} 500 630 0 0 {name=p59 lab=kn_n}
C {lab_pin.sym} 500 600 0 0 {name=p60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MKSN2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=p61 lab=kn_n}
C {lab_pin.sym} 700 600 0 0 {name=p62 lab=vn}
C {lab_pin.sym} 740 630 0 0 {name=p63 lab=vss}
C {lab_pin.sym} 740 600 0 0 {name=p64 lab=vss}
T {a quarter of the inverter current} 760 580 0 0 0.2 0.2 {}
T {start force} -40 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=p65 lab=y_n}
C {lab_pin.sym} -20 800 0 0 {name=p66 lab=force}
C {lab_pin.sym} 20 830 0 0 {name=p67 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=p68 lab=vss}
T {outruns the starved pull-up} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 0 0 {name=MF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=p69 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=p70 lab=force}
C {lab_pin.sym} 260 830 0 0 {name=p71 lab=y_p}
C {lab_pin.sym} 260 800 0 0 {name=p72 lab=vss}
T {lifts y_p, which the keeper alone cannot do against the inverter} 280 780 0 0 0.2 0.2 {}
T {wire load} -40 900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=p73 lab=y_p}
C {lab_pin.sym} 0 1030 0 0 {name=p74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1000 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 970 0 0 {name=p75 lab=y_n}
C {lab_pin.sym} 240 1030 0 0 {name=p76 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p77 lab=a_p}
C {ipin.sym} -400 -380 0 0 {name=p78 lab=a_n}
C {opin.sym} -400 -360 0 0 {name=p79 lab=y_p}
C {opin.sym} -400 -340 0 0 {name=p80 lab=y_n}
C {ipin.sym} -400 -320 0 0 {name=p81 lab=vp}
C {ipin.sym} -400 -300 0 0 {name=p82 lab=vn}
C {ipin.sym} -400 -280 0 0 {name=p83 lab=force}
C {iopin.sym} -400 -260 0 0 {name=p84 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p85 lab=vss}
