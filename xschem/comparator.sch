v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock} 20 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 500 0 0 {name=MCKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 600 0 0 {name=MCKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 500 100 470 {}
N 100 600 100 630 {}
N 100 470 100 450 {}
C {lab_pin.sym} 100 450 0 1 {name=p1 lab=vdd}
N 100 630 100 700 {}
N -40 550 60 550 {}
N 60 500 60 550 {}
N 60 550 60 600 {}
N 100 530 100 550 {}
N 100 550 100 570 {}
N 100 550 240 550 {}
C {lab_pin.sym} 240 550 0 1 {name=p2 lab=clkb}
T {preamp} 660 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 80 0 0 {name=MPT l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 80 860 50 {}
N 860 50 860 0 {}
N -40 80 820 80 {}
N 860 110 860 170 {}
N 720 220 720 170 {}
N 720 170 860 170 {}
N 860 170 1000 170 {}
N 1000 170 1000 220 {}
C {lab_wire.sym} 760 170 0 0 {name=p3 lab=pt}
T {8 uA preamp tail} 875 132 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MPA l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 250 0 1 {name=MPB l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 250 720 220 {}
N 1000 250 1000 220 {}
N -40 250 680 250 {}
N 1040 250 1140 250 {}
T {large for offset} 670 262 0 1 0.2 0.2 {}
T {large for offset} 1050 262 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 360 0 1 {name=RPA w=1e-6 l=230e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 360 0 0 {name=RPB w=1e-6 l=230e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 720 280 720 330 {}
N 1000 280 1000 330 {}
C {lab_wire.sym} 720 305 0 0 {name=p4 lab=an}
C {lab_wire.sym} 1000 305 0 1 {name=p5 lab=ap}
N 720 390 720 700 {}
N 1000 390 1000 700 {}
T {60k, gain of 7 ahead of the latch offset} 700 410 0 1 0.2 0.2 {}
T {60k, gain of 7 ahead of the latch offset} 1020 410 0 0 0.2 0.2 {}
T {latch} 1760 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2230 80 0 0 {name=MST l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2250 80 2250 50 {}
N 2250 50 2250 0 {}
C {lab_pin.sym} 2210 80 0 0 {name=p6 lab=clkb}
N 2250 110 2250 170 {}
N 2100 200 2100 170 {}
N 2100 170 2250 170 {}
N 2250 170 2400 170 {}
N 2400 170 2400 200 {}
C {lab_wire.sym} 2140 170 0 0 {name=p7 lab=st}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 230 0 0 {name=MSA l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 230 0 1 {name=MSB l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 230 0 0 {name=p8 lab=an}
C {lab_pin.sym} 2440 230 0 1 {name=p9 lab=ap}
C {lab_pin.sym} 2100 230 0 1 {name=p10 lab=vdd}
C {lab_pin.sym} 2400 230 0 0 {name=p11 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 330 0 1 {name=MLPA l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 330 0 0 {name=MLPB l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 450 0 1 {name=MLNA l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 450 0 0 {name=MLNB l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 330 0 0 {name=p12 lab=vdd}
C {lab_pin.sym} 2400 330 0 1 {name=p13 lab=vdd}
N 2100 450 2100 480 {}
N 2400 450 2400 480 {}
N 2100 480 2100 700 {}
N 2400 480 2400 700 {}
N 2100 260 2100 280 {}
N 2100 280 2100 300 {}
N 2400 260 2400 280 {}
N 2400 280 2400 300 {}
N 2100 360 2100 370 {}
N 2100 370 2100 420 {}
N 2400 360 2400 400 {}
N 2400 400 2400 420 {}
N 2140 330 2140 400 {}
N 2140 400 2140 450 {}
N 2360 330 2360 370 {}
N 2360 370 2360 450 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 540 0 0 {name=MRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 540 0 1 {name=MRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 310 0 0 {name=MRXA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 310 0 1 {name=MRXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 540 1940 570 {}
N 1940 570 1940 700 {}
C {lab_pin.sym} 1900 540 0 0 {name=p14 lab=clkb}
N 2560 540 2560 570 {}
N 2560 570 2560 700 {}
C {lab_pin.sym} 2600 540 0 1 {name=p15 lab=clkb}
N 1780 310 1780 340 {}
N 1780 340 1780 700 {}
C {lab_pin.sym} 1740 310 0 0 {name=p16 lab=clkb}
N 2720 310 2720 340 {}
N 2720 340 2720 700 {}
C {lab_pin.sym} 2760 310 0 1 {name=p17 lab=clkb}
N 1940 510 1940 370 {}
N 1940 370 2100 370 {}
N 2100 370 2360 370 {}
N 2560 510 2560 400 {}
N 2560 400 2400 400 {}
N 2400 400 2140 400 {}
N 1780 280 2100 280 {}
N 2720 280 2400 280 {}
C {lab_wire.sym} 1840 280 0 0 {name=p18 lab=xa}
C {lab_wire.sym} 2660 280 0 1 {name=p19 lab=xb}
C {lab_wire.sym} 2000 370 0 0 {name=p20 lab=oa}
C {lab_wire.sym} 2500 400 0 1 {name=p21 lab=ob}
T {set-reset latch} 2900 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 100 0 0 {name=MS1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 200 0 1 {name=MS1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 330 0 0 {name=MS1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 330 0 1 {name=MS1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 100 0 1 {name=MS2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 200 0 0 {name=MS2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 330 0 1 {name=MS2C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 330 0 0 {name=MS2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2960 100 2960 70 {}
N 2960 70 2960 0 {}
N 3480 100 3480 70 {}
N 3480 70 3480 0 {}
N 2960 330 2960 360 {}
N 2960 360 2960 700 {}
N 3140 330 3140 360 {}
N 3140 360 3140 700 {}
N 3480 330 3480 360 {}
N 3480 360 3480 700 {}
N 3300 330 3300 360 {}
N 3300 360 3300 700 {}
C {lab_pin.sym} 2960 200 0 0 {name=p22 lab=vdd}
C {lab_pin.sym} 3480 200 0 1 {name=p23 lab=vdd}
C {lab_pin.sym} 2920 100 0 0 {name=p24 lab=ob}
C {lab_pin.sym} 2920 330 0 0 {name=p25 lab=ob}
C {lab_pin.sym} 3520 100 0 1 {name=p26 lab=oa}
C {lab_pin.sym} 3520 330 0 1 {name=p27 lab=oa}
N 2960 130 2960 170 {}
N 3480 130 3480 170 {}
C {lab_wire.sym} 2960 150 0 1 {name=p28 lab=ns1}
C {lab_wire.sym} 3480 150 0 0 {name=p29 lab=ns2}
N 2960 230 2960 270 {}
N 2960 270 2960 300 {}
N 2960 300 3140 300 {}
N 2960 270 3260 270 {}
N 3260 330 3260 270 {}
N 3260 270 3260 200 {}
N 3260 200 3440 200 {}
N 3480 230 3480 250 {}
N 3480 250 3480 300 {}
N 3480 300 3300 300 {}
N 3480 250 3180 250 {}
N 3000 200 3180 200 {}
N 3180 200 3180 250 {}
N 3180 250 3180 330 {}
C {lab_wire.sym} 3040 270 0 0 {name=p30 lab=q}
C {lab_wire.sym} 3400 250 0 1 {name=p31 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 190 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 310 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3720 190 3720 160 {}
N 3720 310 3720 340 {}
N 3720 160 3720 0 {}
N 3720 340 3720 700 {}
N 3480 250 3680 250 {}
N 3680 190 3680 250 {}
N 3680 250 3680 310 {}
N 3720 220 3720 250 {}
N 3720 250 3720 280 {}
N 3720 250 3840 250 {}
T {wire load} 1520 720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1700 730 2 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 760 0 0 {name=p32 lab=pt}
C {sg13g2_pr/cap_cpara.sym} 1800 730 2 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 760 0 0 {name=p33 lab=an}
C {sg13g2_pr/cap_cpara.sym} 1900 730 2 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 760 0 0 {name=p34 lab=ap}
C {sg13g2_pr/cap_cpara.sym} 2000 730 2 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 760 0 0 {name=p35 lab=st}
C {sg13g2_pr/cap_cpara.sym} 2100 730 2 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 760 0 0 {name=p36 lab=xa}
C {sg13g2_pr/cap_cpara.sym} 2200 730 2 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2200 760 0 0 {name=p37 lab=xb}
C {sg13g2_pr/cap_cpara.sym} 2300 730 2 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 760 0 0 {name=p38 lab=oa}
C {sg13g2_pr/cap_cpara.sym} 2400 730 2 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 760 0 0 {name=p39 lab=ob}
C {sg13g2_pr/cap_cpara.sym} 2500 730 2 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 760 0 0 {name=p40 lab=q}
C {sg13g2_pr/cap_cpara.sym} 2600 730 2 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2600 760 0 0 {name=p41 lab=qb}
C {sg13g2_pr/cap_cpara.sym} 2700 730 2 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2700 760 0 0 {name=p42 lab=clkb}
N -40 0 860 0 {}
N 860 0 2250 0 {}
N 2250 0 2960 0 {}
N 2960 0 3480 0 {}
N 3480 0 3720 0 {}
N 3720 0 3880 0 {}
N -40 700 100 700 {}
N 100 700 720 700 {}
N 720 700 1000 700 {}
N 1000 700 1700 700 {}
N 1700 700 1780 700 {}
N 1780 700 1800 700 {}
N 1800 700 1900 700 {}
N 1900 700 1940 700 {}
N 1940 700 2000 700 {}
N 2000 700 2100 700 {}
N 2100 700 2200 700 {}
N 2200 700 2300 700 {}
N 2300 700 2400 700 {}
N 2400 700 2500 700 {}
N 2500 700 2560 700 {}
N 2560 700 2600 700 {}
N 2600 700 2700 700 {}
N 2700 700 2720 700 {}
N 2720 700 2960 700 {}
N 2960 700 3140 700 {}
N 3140 700 3300 700 {}
N 3300 700 3480 700 {}
N 3480 700 3720 700 {}
N 3720 700 3880 700 {}
C {ipin.sym} -40 250 0 0 {name=p43 lab=inp}
C {ipin.sym} 1140 250 0 1 {name=p44 lab=inn}
C {ipin.sym} -40 550 0 0 {name=p45 lab=clk}
C {opin.sym} 3840 250 0 0 {name=p46 lab=dout}
C {ipin.sym} -40 80 0 0 {name=p47 lab=vbp}
C {ipin.sym} -40 -80 0 0 {name=p48 lab=vbn}
C {iopin.sym} -40 0 0 1 {name=p49 lab=vdd}
C {iopin.sym} -40 700 0 1 {name=p50 lab=vss}
