v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 200 260 0 1 {name=RSP w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=RSN w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -40 200 200 200 {}
N 200 200 200 230 {}
N -40 160 320 160 {}
N 320 160 320 230 {}
N 200 290 200 330 {}
N 200 330 320 330 {}
N 320 330 320 290 {}
N 320 330 480 330 {}
N 480 330 480 260 {}
C {lab_wire.sym} 400 330 0 0 {name=p1 lab=vcm}
T {100k, light against the 10k loads} 185 340 0 1 0.2 0.2 {}
T {100k, light against the 10k loads} 335 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 100 0 0 {name=MTAIL l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 100 700 70 {}
N 700 70 700 0 {}
N -40 100 660 100 {}
N 700 130 700 170 {}
N 600 230 600 170 {}
N 600 170 700 170 {}
N 700 170 800 170 {}
N 800 170 800 230 {}
C {lab_wire.sym} 650 170 0 0 {name=p2 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 260 0 0 {name=MINA l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 260 0 1 {name=MINB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 260 0 1 {name=p3 lab=vdd}
C {lab_pin.sym} 800 260 0 0 {name=p4 lab=vdd}
N 480 260 560 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 440 0 1 {name=MLA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MLB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 440 600 470 {}
N 600 470 600 600 {}
N 800 440 800 470 {}
N 800 470 800 600 {}
N 640 440 680 440 {}
N 680 440 760 440 {}
N 600 290 600 350 {}
N 600 350 600 410 {}
N 600 350 680 350 {}
N 680 350 680 440 {}
C {lab_wire.sym} 640 350 0 0 {name=p5 lab=x}
N 800 290 800 350 {}
N 800 350 800 410 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=MREF l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 100 1000 70 {}
N 1000 70 1000 0 {}
C {lab_pin.sym} 960 100 0 0 {name=p6 lab=vbp}
C {sg13g2_pr/rppd.sym} 1000 470 0 0 {name=RREF w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1000 130 1000 260 {}
N 1000 260 1000 440 {}
N 1000 260 840 260 {}
C {lab_wire.sym} 920 260 0 0 {name=p7 lab=vref}
N 1000 500 1000 600 {}
T {125k at 2 uA sets 0.25 V} 1015 520 0 0 0.2 0.2 {}
N 800 350 1120 350 {}
N 1120 350 1180 350 {}
C {sg13g2_pr/cap_cmim.sym} 1120 200 2 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 1120 170 1120 0 {}
N 1120 230 1120 350 {}
T {150f sets the loop crossover} 1130 250 0 0 0.2 0.2 {}
T {wire load} 0 410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 510 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 40 480 0 0 {name=p8 lab=vcm}
N 40 540 40 600 {}
C {sg13g2_pr/cap_cpara.sym} 140 510 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 140 480 0 0 {name=p9 lab=tail}
N 140 540 140 600 {}
C {sg13g2_pr/cap_cpara.sym} 240 510 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 480 0 0 {name=p10 lab=x}
N 240 540 240 600 {}
C {sg13g2_pr/cap_cpara.sym} 340 510 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 340 480 0 0 {name=p11 lab=vref}
N 340 540 340 600 {}
N -40 0 700 0 {}
N 700 0 1000 0 {}
N 1000 0 1120 0 {}
N 1120 0 1240 0 {}
N -40 600 40 600 {}
N 40 600 140 600 {}
N 140 600 240 600 {}
N 240 600 340 600 {}
N 340 600 600 600 {}
N 600 600 800 600 {}
N 800 600 1000 600 {}
N 1000 600 1240 600 {}
C {ipin.sym} -40 200 0 0 {name=p12 lab=outp}
C {ipin.sym} -40 160 0 0 {name=p13 lab=outn}
C {opin.sym} 1180 350 0 0 {name=p14 lab=cmo}
C {ipin.sym} -40 100 0 0 {name=p15 lab=vbp}
C {iopin.sym} -40 0 0 1 {name=p16 lab=vdd}
C {iopin.sym} -40 600 0 1 {name=p17 lab=vss}
