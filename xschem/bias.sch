v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 0 80 0 {}
N 80 0 400 0 {}
N 400 0 460 0 {}
N 460 0 660 0 {}
N 660 0 1020 0 {}
N -40 420 80 420 {}
N 80 420 180 420 {}
N 180 420 260 420 {}
N 260 420 460 420 {}
N 460 420 540 420 {}
N 540 420 660 420 {}
N 660 420 840 420 {}
N 840 420 960 420 {}
N 960 420 1020 420 {}
T {start-up} 0 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 100 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 100 80 70 {}
N 80 70 80 0 {}
C {lab_pin.sym} 40 100 0 0 {name=p1 lab=vss}
T {about 50 nA pull-up} 100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=MS2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 300 80 330 {}
N 80 330 80 420 {}
C {lab_pin.sym} 40 300 0 0 {name=p2 lab=vbn}
N 80 130 80 200 {}
N 80 200 80 270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 200 260 230 {}
N 260 230 260 420 {}
N 80 200 180 200 {}
N 180 200 220 200 {}
C {lab_wire.sym} 120 200 0 0 {name=p3 lab=kick}
C {sg13g2_pr/cap_cpara.sym} 180 300 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
N 180 200 180 270 {}
N 180 330 180 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 1 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 100 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 100 460 70 {}
N 460 70 460 0 {}
N 660 100 660 70 {}
N 660 70 660 0 {}
N 500 100 540 100 {}
N 540 100 620 100 {}
N 540 100 540 150 {}
N 540 150 460 150 {}
T {vbp reference, 1 uA} 450 146 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 260 0 1 {name=MN2[3:0] l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 260 660 290 {}
C {lab_pin.sym} 460 260 0 0 {name=p4 lab=vss}
N 660 290 660 420 {}
N 500 260 580 260 {}
N 580 260 620 260 {}
N 660 190 580 190 {}
N 580 190 580 260 {}
T {vbn reference, 1 uA} 670 306 0 0 0.2 0.2 {}
T {four units, ln 4 of gate drive} 448 304 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 350 0 1 {name=R1 w=0.5e-6 l=152e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 460 290 460 300 {}
N 460 300 460 320 {}
C {lab_wire.sym} 460 300 0 1 {name=p5 lab=source}
N 460 380 460 420 {}
T {sets 1 uA at tt} 285 342 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 540 350 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
N 460 300 540 300 {}
N 540 300 540 320 {}
N 540 380 540 420 {}
N 460 130 460 150 {}
N 460 150 460 170 {}
N 460 170 460 230 {}
N 260 170 460 170 {}
N 660 130 660 190 {}
N 660 190 660 230 {}
N 540 150 960 150 {}
N 960 150 1020 150 {}
N 660 190 840 190 {}
N 840 190 880 190 {}
C {sg13g2_pr/cap_cpara.sym} 840 300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
N 840 190 840 270 {}
N 840 330 840 420 {}
C {sg13g2_pr/cap_cpara.sym} 960 300 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
N 960 150 960 270 {}
N 960 330 960 420 {}
C {opin.sym} 1020 150 0 0 {name=p6 lab=vbp}
C {opin.sym} 880 190 0 0 {name=p7 lab=vbn}
C {iopin.sym} -40 0 0 1 {name=p8 lab=vdd}
C {iopin.sym} -40 420 0 1 {name=p9 lab=vss}
