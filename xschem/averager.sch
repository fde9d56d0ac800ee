v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mode} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 100 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 220 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 100 100 70 {}
N 100 220 100 250 {}
N 100 70 100 0 {}
N 60 100 60 160 {}
N 60 160 60 220 {}
N 100 130 100 160 {}
N 100 160 100 190 {}
N -40 160 60 160 {}
N 100 250 100 270 {}
C {lab_pin.sym} 100 270 0 0 {name=p1 lab=vss}
N 100 160 180 160 {}
N 180 160 240 160 {}
C {lab_pin.sym} 240 160 0 1 {name=p2 lab=calb}
C {sg13g2_pr/cap_cpara.sym} 180 230 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
N 180 160 180 200 {}
C {lab_pin.sym} 180 260 0 1 {name=p3 lab=vss}
N -40 400 320 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 420 3 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 440 0 1 {name=p4 lab=cal}
C {lab_pin.sym} 420 400 0 0 {name=p5 lab=vss}
N 320 400 390 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 3 1 {name=MHP l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 1 {name=p6 lab=calb}
C {lab_pin.sym} 420 280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 140 3 1 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 1 {name=p8 lab=calb}
C {lab_pin.sym} 770 160 0 0 {name=p9 lab=vss}
N 320 400 320 280 {}
N 320 280 390 280 {}
N 320 280 320 160 {}
N 320 160 740 160 {}
N 450 280 500 280 {}
N 500 280 500 400 {}
N 450 400 500 400 {}
N 500 400 540 400 {}
N 540 400 590 400 {}
C {lab_wire.sym} 520 400 0 1 {name=p10 lab=ap}
C {sg13g2_pr/rppd.sym} 620 400 3 0 {name=R1P w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 650 400 700 400 {}
N 700 400 780 400 {}
N 780 400 870 400 {}
C {sg13g2_pr/rppd.sym} 900 400 3 0 {name=R2P w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 930 400 980 400 {}
N 980 400 1060 400 {}
N 1060 400 1110 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 420 3 0 {name=MOP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 440 0 1 {name=p11 lab=cal}
C {lab_pin.sym} 1140 400 0 0 {name=p12 lab=vss}
N 1170 400 1220 400 {}
N 1220 400 1280 400 {}
N 1280 400 1340 400 {}
N 800 160 1220 160 {}
N 1220 160 1220 400 {}
C {sg13g2_pr/cap_cpara.sym} 540 480 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
N 540 400 540 450 {}
C {lab_pin.sym} 540 510 0 1 {name=p13 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 480 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
N 1280 400 1280 450 {}
C {lab_pin.sym} 1280 510 0 1 {name=p14 lab=vss}
N -40 700 320 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 680 3 1 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 660 0 1 {name=p15 lab=cal}
C {lab_pin.sym} 420 700 0 0 {name=p16 lab=vss}
N 320 700 390 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 3 0 {name=MHN l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 860 0 1 {name=p17 lab=calb}
C {lab_pin.sym} 420 820 0 0 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 960 3 0 {name=MBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 980 0 1 {name=p19 lab=calb}
C {lab_pin.sym} 770 940 0 0 {name=p20 lab=vss}
N 320 700 320 820 {}
N 320 820 390 820 {}
N 320 820 320 940 {}
N 320 940 740 940 {}
N 450 820 500 820 {}
N 500 820 500 700 {}
N 450 700 500 700 {}
N 500 700 540 700 {}
N 540 700 590 700 {}
C {lab_wire.sym} 520 700 0 1 {name=p21 lab=an}
C {sg13g2_pr/rppd.sym} 620 700 3 1 {name=R1N w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 650 700 700 700 {}
N 700 700 780 700 {}
N 780 700 870 700 {}
C {sg13g2_pr/rppd.sym} 900 700 3 1 {name=R2N w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 930 700 980 700 {}
N 980 700 1060 700 {}
N 1060 700 1110 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 680 3 1 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 660 0 1 {name=p22 lab=cal}
C {lab_pin.sym} 1140 700 0 0 {name=p23 lab=vss}
N 1170 700 1220 700 {}
N 1220 700 1280 700 {}
N 1280 700 1340 700 {}
N 800 940 1220 940 {}
N 1220 940 1220 700 {}
C {sg13g2_pr/cap_cpara.sym} 540 620 2 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
N 540 700 540 650 {}
C {lab_pin.sym} 540 590 0 1 {name=p24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 620 2 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
N 1280 700 1280 650 {}
C {lab_pin.sym} 1280 590 0 1 {name=p25 lab=vss}
T {50k} 605 412 0 0 0.2 0.2 {}
T {200k, four times the first section
to keep the poles apart} 885 412 0 0 0.2 0.2 {}
T {bypass in data mode} 820 120 0 0 0.2 0.2 {}
T {about 1 MOhm in data mode, so the sections never float at DC
(the ss_cold operating point failed without it)
and the mixer sees under 1% more load} 520 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 550 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=p26 lab=clear}
C {lab_pin.sym} 700 550 0 1 {name=p27 lab=vss}
N 700 400 700 520 {}
N 700 580 700 700 {}
C {sg13g2_pr/cap_cmim.sym} 780 550 0 0 {name=C1 model=cap_cmim w=65e-6 l=65e-6 m=1 spiceprefix=X}
N 780 400 780 520 {}
N 780 580 780 700 {}
C {lab_wire.sym} 740 400 0 1 {name=p28 lab=m1p}
C {lab_wire.sym} 740 700 0 1 {name=p29 lab=m1n}
T {6.4p across 2x50k, 250 kHz} 795 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 550 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 550 0 0 {name=p30 lab=clear}
C {lab_pin.sym} 980 550 0 1 {name=p31 lab=vss}
N 980 400 980 520 {}
N 980 580 980 700 {}
C {sg13g2_pr/cap_cmim.sym} 1060 550 0 0 {name=C2 model=cap_cmim w=33e-6 l=33e-6 m=1 spiceprefix=X}
N 1060 400 1060 520 {}
N 1060 580 1060 700 {}
C {lab_wire.sym} 1020 400 0 1 {name=p32 lab=m2p}
C {lab_wire.sym} 1020 700 0 1 {name=p33 lab=m2n}
T {1.6p across 2x200k} 1075 620 0 0 0.2 0.2 {}
N -40 0 100 0 {}
N 100 0 260 0 {}
C {ipin.sym} -40 400 0 0 {name=p34 lab=inp}
C {ipin.sym} -40 700 0 0 {name=p35 lab=inn}
C {opin.sym} 1340 400 0 0 {name=p36 lab=outp}
C {opin.sym} 1340 700 0 0 {name=p37 lab=outn}
C {ipin.sym} -40 160 0 0 {name=p38 lab=cal}
C {ipin.sym} -40 -120 0 0 {name=p39 lab=clear}
C {iopin.sym} -40 0 0 1 {name=p40 lab=vdd}
C {iopin.sym} -40 -80 0 1 {name=p41 lab=vss}
