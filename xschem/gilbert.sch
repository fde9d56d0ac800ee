v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 100 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 220 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 100 100 70 {}
N 100 220 100 250 {}
N 100 70 100 0 {}
N 100 250 100 760 {}
N 60 100 60 160 {}
N 60 160 60 220 {}
N 100 130 100 160 {}
N 100 160 100 190 {}
N -40 160 60 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 300 0 0 {name=MGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 420 0 0 {name=MGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 300 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} 300 420 0 1 {name=p2 lab=vss}
N 100 160 200 160 {}
N 200 160 200 300 {}
N 200 300 260 300 {}
C {lab_wire.sym} 150 160 0 0 {name=p3 lab=enb}
C {lab_pin.sym} 260 420 0 0 {name=p4 lab=en}
N 300 330 300 360 {}
N 300 360 300 390 {}
N -40 360 300 360 {}
N 300 270 300 240 {}
N 300 240 380 240 {}
N 380 240 420 240 {}
N 420 240 640 240 {}
N 300 450 300 480 {}
N 300 480 420 480 {}
N 420 480 420 240 {}
T {nmos half passes vbp near 0.5 V at ss_cold} 310 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 100 380 70 {}
N 380 70 380 0 {}
C {lab_pin.sym} 340 100 0 0 {name=p5 lab=en}
N 380 130 380 240 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 80 0 1 {name=MTA l=2u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 80 0 0 {name=MTB l=2u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 80 700 50 {}
N 700 50 700 0 {}
N 1200 80 1200 50 {}
N 1200 50 1200 0 {}
N 740 80 780 80 {}
N 780 80 1160 80 {}
N 640 240 640 30 {}
N 640 30 780 30 {}
N 780 30 780 80 {}
C {lab_wire.sym} 640 200 0 0 {name=p6 lab=tail}
T {15 uA, 2u fingers as the bias reference} 630 150 0 1 0.2 0.2 {}
T {15 uA, 2u fingers as the bias reference} 1230 124 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 180 0 1 {name=RDEG w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 110 700 130 {}
N 700 130 700 270 {}
N 700 130 950 130 {}
N 950 130 950 150 {}
N 1200 110 1200 210 {}
N 1200 210 1200 270 {}
N 950 210 1200 210 {}
C {lab_wire.sym} 700 250 0 0 {name=p7 lab=sa}
C {lab_wire.sym} 1200 250 0 1 {name=p8 lab=sb}
T {21.5k, near linear to 300 mV peak
at 15 uA a side} 965 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 300 0 0 {name=MIA l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 300 0 1 {name=MIB l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 300 700 270 {}
N 1200 300 1200 270 {}
N 580 300 660 300 {}
N 1240 300 1320 300 {}
T {vsg 0.47 at 15 uA and ss_cold} 650 316 0 1 0.2 0.2 {}
T {vsg 0.47 at 15 uA and ss_cold} 1250 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 440 0 0 {name=MQ1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 440 0 1 {name=p9 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=MQ3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 440 0 1 {name=p10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 440 0 1 {name=MQ2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 440 0 0 {name=p11 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 440 0 1 {name=MQ4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 440 0 0 {name=p12 lab=vdd}
N 700 330 700 380 {}
N 600 410 600 380 {}
N 600 380 700 380 {}
N 700 380 800 380 {}
N 800 380 800 410 {}
N 1200 330 1200 380 {}
N 1100 410 1100 380 {}
N 1100 380 1200 380 {}
N 1200 380 1300 380 {}
N 1300 380 1300 410 {}
C {lab_wire.sym} 650 380 0 0 {name=p13 lab=da}
C {lab_wire.sym} 1250 380 0 1 {name=p14 lab=db}
C {lab_pin.sym} 560 440 0 0 {name=p15 lab=lon}
C {lab_pin.sym} 760 440 0 0 {name=p16 lab=lop}
C {lab_pin.sym} 1140 440 0 1 {name=p17 lab=lon}
C {lab_pin.sym} 1340 440 0 1 {name=p18 lab=lop}
T {wide for a low vsg, so the pair keeps its vsd} 610 582 0 0 0.2 0.2 {}
N 800 470 800 520 {}
N 800 520 1100 520 {}
N 1100 520 1100 470 {}
N 1100 520 1480 520 {}
N 600 470 600 570 {}
N 600 570 1300 570 {}
N 1300 570 1300 470 {}
N 1300 570 1480 570 {}
T {wire load} 160 580 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 160 670 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 160 640 0 0 {name=p19 lab=tail}
N 160 700 160 760 {}
C {sg13g2_pr/cap_cpara.sym} 260 670 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 640 0 0 {name=p20 lab=sa}
N 260 700 260 760 {}
C {sg13g2_pr/cap_cpara.sym} 360 670 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 640 0 0 {name=p21 lab=sb}
N 360 700 360 760 {}
C {sg13g2_pr/cap_cpara.sym} 460 670 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 460 640 0 0 {name=p22 lab=da}
N 460 700 460 760 {}
C {sg13g2_pr/cap_cpara.sym} 560 670 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 640 0 0 {name=p23 lab=db}
N 560 700 560 760 {}
C {sg13g2_pr/cap_cpara.sym} 660 670 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 660 640 0 0 {name=p24 lab=enb}
N 660 700 660 760 {}
N -40 0 100 0 {}
N 100 0 380 0 {}
N 380 0 700 0 {}
N 700 0 1200 0 {}
N 1200 0 1540 0 {}
N -40 760 100 760 {}
N 100 760 160 760 {}
N 160 760 260 760 {}
N 260 760 360 760 {}
N 360 760 460 760 {}
N 460 760 560 760 {}
N 560 760 660 760 {}
N 660 760 1540 760 {}
C {ipin.sym} 580 300 0 0 {name=p25 lab=inp}
C {ipin.sym} 1320 300 0 1 {name=p26 lab=inn}
C {ipin.sym} -40 -120 0 0 {name=p27 lab=lop}
C {ipin.sym} -40 -90 0 0 {name=p28 lab=lon}
C {opin.sym} 1480 520 0 0 {name=p29 lab=outp}
C {opin.sym} 1480 570 0 0 {name=p30 lab=outn}
C {ipin.sym} -40 160 0 0 {name=p31 lab=en}
C {ipin.sym} -40 360 0 0 {name=p32 lab=vbp}
C {iopin.sym} -40 0 0 1 {name=p33 lab=vdd}
C {iopin.sym} -40 760 0 1 {name=p34 lab=vss}
