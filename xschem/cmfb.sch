v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSP w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100k, light against the 10k loads} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=vcm}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RSN w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100k, light against the 10k loads} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 0 {name=p3 lab=outn}
C {lab_pin.sym} 300 30 0 0 {name=p4 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MREF l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=p6 lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=p7 lab=vref}
C {lab_pin.sym} 620 0 0 0 {name=p8 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RREF w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {125k at 2 uA sets 0.25 V} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 0 {name=p9 lab=vref}
C {lab_pin.sym} 900 30 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MTAIL l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=p12 lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=p13 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=p14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MINA l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=p15 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=p16 lab=vcm}
C {lab_pin.sym} 1520 30 0 0 {name=p17 lab=x}
C {lab_pin.sym} 1520 0 0 0 {name=p18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MINB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=p19 lab=tail}
C {lab_pin.sym} 1780 0 0 0 {name=p20 lab=vref}
C {lab_pin.sym} 1820 30 0 0 {name=p21 lab=cmo}
C {lab_pin.sym} 1820 0 0 0 {name=p22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MLA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=p23 lab=x}
C {lab_pin.sym} 2080 0 0 0 {name=p24 lab=x}
C {lab_pin.sym} 2120 30 0 0 {name=p25 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=p26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MLB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=p27 lab=cmo}
C {lab_pin.sym} -20 250 0 0 {name=p28 lab=x}
C {lab_pin.sym} 20 280 0 0 {name=p29 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=p30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150f sets the loop crossover} 340 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 220 0 0 {name=p31 lab=cmo}
C {lab_pin.sym} 300 280 0 0 {name=p32 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=p33 lab=vcm}
C {lab_pin.sym} 600 280 0 0 {name=p34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 250 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=p35 lab=tail}
C {lab_pin.sym} 900 280 0 0 {name=p36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 250 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=p37 lab=x}
C {lab_pin.sym} 1200 280 0 0 {name=p38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 250 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 220 0 0 {name=p39 lab=vref}
C {lab_pin.sym} 1500 280 0 0 {name=p40 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p41 lab=outp}
C {ipin.sym} -400 20 0 0 {name=p42 lab=outn}
C {opin.sym} -400 40 0 0 {name=p43 lab=cmo}
C {ipin.sym} -400 60 0 0 {name=p44 lab=vbp}
C {iopin.sym} -400 80 0 0 {name=p45 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p46 lab=vss}
