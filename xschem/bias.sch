v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -200 0 0 {name=p39 lab=vbp}
C {opin.sym} -300 -180 0 0 {name=p40 lab=vbn}
C {iopin.sym} -300 -160 0 0 {name=p41 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p42 lab=vss}
T {pmos mirror} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vbp reference, 1 uA} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=p2 lab=vbp}
C {lab_pin.sym} 320 330 0 0 {name=p3 lab=vbp}
C {lab_pin.sym} 320 300 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=p6 lab=vbp}
C {lab_pin.sym} 620 330 0 0 {name=p7 lab=vbn}
C {lab_pin.sym} 620 300 0 0 {name=p8 lab=vdd}
T {nmos pair, 1:4} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vbn reference, 1 uA} 340 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=p9 lab=vbn}
C {lab_pin.sym} 280 600 0 0 {name=p10 lab=vbn}
C {lab_pin.sym} 320 630 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN2[3:0] l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four units, ln 4 of gate drive} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=p13 lab=vbp}
C {lab_pin.sym} 580 600 0 0 {name=p14 lab=vbn}
C {lab_pin.sym} 620 630 0 0 {name=p15 lab=source}
C {lab_pin.sym} 620 600 0 0 {name=p16 lab=vss}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R1 w=0.5e-6 l=152e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets 1 uA at tt} 940 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 570 0 0 {name=p17 lab=source}
C {lab_pin.sym} 900 630 0 0 {name=p18 lab=vss}
T {start-up} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 50 nA pull-up} 340 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 0 {name=p19 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=p20 lab=vss}
C {lab_pin.sym} 320 930 0 0 {name=p21 lab=kick}
C {lab_pin.sym} 320 900 0 0 {name=p22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MS2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=p23 lab=kick}
C {lab_pin.sym} 580 900 0 0 {name=p24 lab=vbn}
C {lab_pin.sym} 620 930 0 0 {name=p25 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=p26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=p27 lab=vbp}
C {lab_pin.sym} 880 900 0 0 {name=p28 lab=kick}
C {lab_pin.sym} 920 930 0 0 {name=p29 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=p30 lab=vss}
T {wire load} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=p31 lab=vbp}
C {lab_pin.sym} 300 1230 0 0 {name=p32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=p33 lab=vbn}
C {lab_pin.sym} 600 1230 0 0 {name=p34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=p35 lab=source}
C {lab_pin.sym} 900 1230 0 0 {name=p36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=p37 lab=kick}
C {lab_pin.sym} 1200 1230 0 0 {name=p38 lab=vss}
