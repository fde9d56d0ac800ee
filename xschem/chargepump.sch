v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p77 lab=up}
C {ipin.sym} -300 -180 0 0 {name=p78 lab=upb}
C {ipin.sym} -300 -160 0 0 {name=p79 lab=dn}
C {ipin.sym} -300 -140 0 0 {name=p80 lab=dnb}
C {iopin.sym} -300 -120 0 0 {name=p81 lab=icp}
C {ipin.sym} -300 -100 0 0 {name=p82 lab=vbn}
C {iopin.sym} -300 -80 0 0 {name=p83 lab=vtune}
C {iopin.sym} -300 -60 0 0 {name=p84 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p85 lab=vss}
T {reference and floor} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPD l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pump reference diode} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=p2 lab=icp}
C {lab_pin.sym} 320 330 0 0 {name=p3 lab=icp}
C {lab_pin.sym} 320 300 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNF l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {floor of 0.5 uA for start-up} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=p5 lab=icp}
C {lab_pin.sym} 580 300 0 0 {name=p6 lab=vbn}
C {lab_pin.sym} 620 330 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=p8 lab=vss}
T {up source} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPS l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long for output resistance, VDS down to 0.25 V} 340 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=p10 lab=icp}
C {lab_pin.sym} 320 630 0 0 {name=p11 lab=up_source}
C {lab_pin.sym} 320 600 0 0 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=p13 lab=up_source}
C {lab_pin.sym} 580 600 0 0 {name=p14 lab=upb}
C {lab_pin.sym} 620 630 0 0 {name=p15 lab=vtune}
C {lab_pin.sym} 620 600 0 0 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPUD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=p17 lab=up_source}
C {lab_pin.sym} 880 600 0 0 {name=p18 lab=up}
C {lab_pin.sym} 920 630 0 0 {name=p19 lab=dump}
C {lab_pin.sym} 920 600 0 0 {name=p20 lab=vdd}
T {down source} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MPM l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=p21 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=p22 lab=icp}
C {lab_pin.sym} 320 930 0 0 {name=p23 lab=down_ref}
C {lab_pin.sym} 320 900 0 0 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNR l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=p25 lab=down_ref}
C {lab_pin.sym} 580 900 0 0 {name=p26 lab=down_ref}
C {lab_pin.sym} 620 930 0 0 {name=p27 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MNS l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long for output resistance, VDS down to 0.25 V} 940 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 0 {name=p29 lab=down_source}
C {lab_pin.sym} 880 900 0 0 {name=p30 lab=down_ref}
C {lab_pin.sym} 920 930 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=p33 lab=vtune}
C {lab_pin.sym} 1180 900 0 0 {name=p34 lab=dn}
C {lab_pin.sym} 1220 930 0 0 {name=p35 lab=down_source}
C {lab_pin.sym} 1220 900 0 0 {name=p36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNDD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=p37 lab=dump}
C {lab_pin.sym} 1480 900 0 0 {name=p38 lab=dnb}
C {lab_pin.sym} 1520 930 0 0 {name=p39 lab=down_source}
C {lab_pin.sym} 1520 900 0 0 {name=p40 lab=vss}
T {dump buffer} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion, works from 0.45 V input} 340 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 0 {name=p41 lab=mirror}
C {lab_pin.sym} 280 1200 0 0 {name=p42 lab=vtune}
C {lab_pin.sym} 320 1230 0 0 {name=p43 lab=tail}
C {lab_pin.sym} 320 1200 0 0 {name=p44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=p45 lab=dump}
C {lab_pin.sym} 580 1200 0 0 {name=p46 lab=dump}
C {lab_pin.sym} 620 1230 0 0 {name=p47 lab=tail}
C {lab_pin.sym} 620 1200 0 0 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MB3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=p49 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=p50 lab=mirror}
C {lab_pin.sym} 920 1230 0 0 {name=p51 lab=mirror}
C {lab_pin.sym} 920 1200 0 0 {name=p52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MB4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=p53 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=p54 lab=mirror}
C {lab_pin.sym} 1220 1230 0 0 {name=p55 lab=dump}
C {lab_pin.sym} 1220 1200 0 0 {name=p56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MBT l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=p57 lab=tail}
C {lab_pin.sym} 1480 1200 0 0 {name=p58 lab=vbn}
C {lab_pin.sym} 1520 1230 0 0 {name=p59 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=p60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CD model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {dominant pole of the buffer} 1840 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1170 0 0 {name=p61 lab=dump}
C {lab_pin.sym} 1800 1230 0 0 {name=p62 lab=vss}
T {wire load} 0 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=p63 lab=icp}
C {lab_pin.sym} 300 1530 0 0 {name=p64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=p65 lab=up_source}
C {lab_pin.sym} 600 1530 0 0 {name=p66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1500 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=p67 lab=down_source}
C {lab_pin.sym} 900 1530 0 0 {name=p68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=p69 lab=down_ref}
C {lab_pin.sym} 1200 1530 0 0 {name=p70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1500 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=p71 lab=dump}
C {lab_pin.sym} 1500 1530 0 0 {name=p72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1500 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 0 {name=p73 lab=mirror}
C {lab_pin.sym} 1800 1530 0 0 {name=p74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1500 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=p75 lab=tail}
C {lab_pin.sym} 2100 1530 0 0 {name=p76 lab=vss}
