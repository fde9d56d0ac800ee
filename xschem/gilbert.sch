v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p5 lab=enb}
C {lab_pin.sym} 280 0 0 0 {name=p6 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=p10 lab=enb}
C {lab_pin.sym} 620 30 0 0 {name=p11 lab=vbp}
C {lab_pin.sym} 620 0 0 0 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos half passes vbp near 0.5 V at ss_cold} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=p13 lab=vbp}
C {lab_pin.sym} 880 0 0 0 {name=p14 lab=en}
C {lab_pin.sym} 920 30 0 0 {name=p15 lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=p18 lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=p19 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MTA l=2u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
T {15 uA, 2u fingers as the bias reference} 1540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=p21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=p22 lab=tail}
C {lab_pin.sym} 1520 30 0 0 {name=p23 lab=sa}
C {lab_pin.sym} 1520 0 0 0 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MTB l=2u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
T {15 uA, 2u fingers as the bias reference} 1840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=p25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=p26 lab=tail}
C {lab_pin.sym} 1820 30 0 0 {name=p27 lab=sb}
C {lab_pin.sym} 1820 0 0 0 {name=p28 lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RDEG w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {21.5k, near linear to 300 mV peak at 15 uA a side} 2140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 0 {name=p29 lab=sa}
C {lab_pin.sym} 2100 30 0 0 {name=p30 lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MIA l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vsg 0.47 at 15 uA and ss_cold} 40 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 0 {name=p31 lab=sa}
C {lab_pin.sym} -20 250 0 0 {name=p32 lab=inp}
C {lab_pin.sym} 20 280 0 0 {name=p33 lab=da}
C {lab_pin.sym} 20 250 0 0 {name=p34 lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MIB l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vsg 0.47 at 15 uA and ss_cold} 340 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 220 0 0 {name=p35 lab=sb}
C {lab_pin.sym} 280 250 0 0 {name=p36 lab=inn}
C {lab_pin.sym} 320 280 0 0 {name=p37 lab=db}
C {lab_pin.sym} 320 250 0 0 {name=p38 lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MQ1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide for a low vsg, so the pair keeps its vsd} 640 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 220 0 0 {name=p39 lab=da}
C {lab_pin.sym} 580 250 0 0 {name=p40 lab=lon}
C {lab_pin.sym} 620 280 0 0 {name=p41 lab=outn}
C {lab_pin.sym} 620 250 0 0 {name=p42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=MQ2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=p43 lab=db}
C {lab_pin.sym} 880 250 0 0 {name=p44 lab=lon}
C {lab_pin.sym} 920 280 0 0 {name=p45 lab=outp}
C {lab_pin.sym} 920 250 0 0 {name=p46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MQ3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=p47 lab=da}
C {lab_pin.sym} 1180 250 0 0 {name=p48 lab=lop}
C {lab_pin.sym} 1220 280 0 0 {name=p49 lab=outp}
C {lab_pin.sym} 1220 250 0 0 {name=p50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=MQ4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=p51 lab=db}
C {lab_pin.sym} 1480 250 0 0 {name=p52 lab=lop}
C {lab_pin.sym} 1520 280 0 0 {name=p53 lab=outn}
C {lab_pin.sym} 1520 250 0 0 {name=p54 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1800 250 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 220 0 0 {name=p55 lab=tail}
C {lab_pin.sym} 1800 280 0 0 {name=p56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 250 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 220 0 0 {name=p57 lab=sa}
C {lab_pin.sym} 2100 280 0 0 {name=p58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=p59 lab=sb}
C {lab_pin.sym} 0 530 0 0 {name=p60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=p61 lab=da}
C {lab_pin.sym} 300 530 0 0 {name=p62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=p63 lab=db}
C {lab_pin.sym} 600 530 0 0 {name=p64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 500 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=p65 lab=enb}
C {lab_pin.sym} 900 530 0 0 {name=p66 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p67 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p68 lab=inn}
C {ipin.sym} -400 40 0 0 {name=p69 lab=lop}
C {ipin.sym} -400 60 0 0 {name=p70 lab=lon}
C {opin.sym} -400 80 0 0 {name=p71 lab=outp}
C {opin.sym} -400 100 0 0 {name=p72 lab=outn}
C {ipin.sym} -400 120 0 0 {name=p73 lab=en}
C {ipin.sym} -400 140 0 0 {name=p74 lab=vbp}
C {iopin.sym} -400 160 0 0 {name=p75 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p76 lab=vss}
