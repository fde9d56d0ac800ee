v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=cal}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=calb}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p5 lab=calb}
C {lab_pin.sym} 280 0 0 0 {name=p6 lab=cal}
C {lab_pin.sym} 320 30 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MAIP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {160 ohm at ss_cold with 0.15 V overdrive} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=p9 lab=ip}
C {lab_pin.sym} 580 0 0 0 {name=p10 lab=calb}
C {lab_pin.sym} 620 30 0 0 {name=p11 lab=ma_p}
C {lab_pin.sym} 620 0 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MAIN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=p13 lab=in}
C {lab_pin.sym} 880 0 0 0 {name=p14 lab=calb}
C {lab_pin.sym} 920 30 0 0 {name=p15 lab=ma_n}
C {lab_pin.sym} 920 0 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MACP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p17 lab=csp}
C {lab_pin.sym} 1180 0 0 0 {name=p18 lab=cal}
C {lab_pin.sym} 1220 30 0 0 {name=p19 lab=ma_p}
C {lab_pin.sym} 1220 0 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MACN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=p21 lab=csn}
C {lab_pin.sym} 1480 0 0 0 {name=p22 lab=cal}
C {lab_pin.sym} 1520 30 0 0 {name=p23 lab=ma_n}
C {lab_pin.sym} 1520 0 0 0 {name=p24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MLQP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=p25 lab=qp}
C {lab_pin.sym} 1780 0 0 0 {name=p26 lab=calb}
C {lab_pin.sym} 1820 30 0 0 {name=p27 lab=lq_p}
C {lab_pin.sym} 1820 0 0 0 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MLQN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=p29 lab=qn}
C {lab_pin.sym} 2080 0 0 0 {name=p30 lab=calb}
C {lab_pin.sym} 2120 30 0 0 {name=p31 lab=lq_n}
C {lab_pin.sym} 2120 0 0 0 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MLCP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=p33 lab=csp}
C {lab_pin.sym} -20 250 0 0 {name=p34 lab=cal}
C {lab_pin.sym} 20 280 0 0 {name=p35 lab=lq_p}
C {lab_pin.sym} 20 250 0 0 {name=p36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MLCN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=p37 lab=csn}
C {lab_pin.sym} 280 250 0 0 {name=p38 lab=cal}
C {lab_pin.sym} 320 280 0 0 {name=p39 lab=lq_n}
C {lab_pin.sym} 320 250 0 0 {name=p40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MBQP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {held in data position to load I and Q alike} 640 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 220 0 0 {name=p41 lab=qp}
C {lab_pin.sym} 580 250 0 0 {name=p42 lab=vdd}
C {lab_pin.sym} 620 280 0 0 {name=p43 lab=mb_p}
C {lab_pin.sym} 620 250 0 0 {name=p44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MBQN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=p45 lab=qn}
C {lab_pin.sym} 880 250 0 0 {name=p46 lab=vdd}
C {lab_pin.sym} 920 280 0 0 {name=p47 lab=mb_n}
C {lab_pin.sym} 920 250 0 0 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MBCP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=p49 lab=csp}
C {lab_pin.sym} 1180 250 0 0 {name=p50 lab=vss}
C {lab_pin.sym} 1220 280 0 0 {name=p51 lab=mb_p}
C {lab_pin.sym} 1220 250 0 0 {name=p52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MBCN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=p53 lab=csn}
C {lab_pin.sym} 1480 250 0 0 {name=p54 lab=vss}
C {lab_pin.sym} 1520 280 0 0 {name=p55 lab=mb_n}
C {lab_pin.sym} 1520 250 0 0 {name=p56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MLIP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=p57 lab=ip}
C {lab_pin.sym} 1780 250 0 0 {name=p58 lab=vdd}
C {lab_pin.sym} 1820 280 0 0 {name=p59 lab=li_p}
C {lab_pin.sym} 1820 250 0 0 {name=p60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=MLIN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=p61 lab=in}
C {lab_pin.sym} 2080 250 0 0 {name=p62 lab=vdd}
C {lab_pin.sym} 2120 280 0 0 {name=p63 lab=li_n}
C {lab_pin.sym} 2120 250 0 0 {name=p64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MLICP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=p65 lab=csp}
C {lab_pin.sym} -20 500 0 0 {name=p66 lab=vss}
C {lab_pin.sym} 20 530 0 0 {name=p67 lab=li_p}
C {lab_pin.sym} 20 500 0 0 {name=p68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MLICN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=p69 lab=csn}
C {lab_pin.sym} 280 500 0 0 {name=p70 lab=vss}
C {lab_pin.sym} 320 530 0 0 {name=p71 lab=li_n}
C {lab_pin.sym} 320 500 0 0 {name=p72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=p73 lab=calb}
C {lab_pin.sym} 600 530 0 0 {name=p74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 500 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=p75 lab=ma_p}
C {lab_pin.sym} 900 530 0 0 {name=p76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=p77 lab=ma_n}
C {lab_pin.sym} 1200 530 0 0 {name=p78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 500 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=p79 lab=mb_p}
C {lab_pin.sym} 1500 530 0 0 {name=p80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 500 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=p81 lab=mb_n}
C {lab_pin.sym} 1800 530 0 0 {name=p82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 500 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=p83 lab=li_p}
C {lab_pin.sym} 2100 530 0 0 {name=p84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=p85 lab=li_n}
C {lab_pin.sym} 0 780 0 0 {name=p86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 750 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=p87 lab=lq_p}
C {lab_pin.sym} 300 780 0 0 {name=p88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 750 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=p89 lab=lq_n}
C {lab_pin.sym} 600 780 0 0 {name=p90 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p91 lab=ip}
C {ipin.sym} -400 20 0 0 {name=p92 lab=in}
C {ipin.sym} -400 40 0 0 {name=p93 lab=qp}
C {ipin.sym} -400 60 0 0 {name=p94 lab=qn}
C {ipin.sym} -400 80 0 0 {name=p95 lab=csp}
C {ipin.sym} -400 100 0 0 {name=p96 lab=csn}
C {ipin.sym} -400 120 0 0 {name=p97 lab=cal}
C {opin.sym} -400 140 0 0 {name=p98 lab=ma_p}
C {opin.sym} -400 160 0 0 {name=p99 lab=ma_n}
C {opin.sym} -400 180 0 0 {name=p100 lab=mb_p}
C {opin.sym} -400 200 0 0 {name=p101 lab=mb_n}
C {opin.sym} -400 220 0 0 {name=p102 lab=li_p}
C {opin.sym} -400 240 0 0 {name=p103 lab=li_n}
C {opin.sym} -400 260 0 0 {name=p104 lab=lq_p}
C {opin.sym} -400 280 0 0 {name=p105 lab=lq_n}
C {iopin.sym} -400 300 0 0 {name=p106 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p107 lab=vss}
