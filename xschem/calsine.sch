v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MGPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=ring_p}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=gp}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MGPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=p6 lab=cal}
C {lab_pin.sym} 320 30 0 0 {name=p7 lab=gp}
C {lab_pin.sym} 320 0 0 0 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MGPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p9 lab=gp}
C {lab_pin.sym} 580 0 0 0 {name=p10 lab=ring_p}
C {lab_pin.sym} 620 30 0 0 {name=p11 lab=sp}
C {lab_pin.sym} 620 0 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MGPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=p13 lab=sp}
C {lab_pin.sym} 880 0 0 0 {name=p14 lab=cal}
C {lab_pin.sym} 920 30 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MGNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=p18 lab=ring_n}
C {lab_pin.sym} 1220 30 0 0 {name=p19 lab=gn}
C {lab_pin.sym} 1220 0 0 0 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MGNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=p21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=p22 lab=cal}
C {lab_pin.sym} 1520 30 0 0 {name=p23 lab=gn}
C {lab_pin.sym} 1520 0 0 0 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MGNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=p25 lab=gn}
C {lab_pin.sym} 1780 0 0 0 {name=p26 lab=ring_n}
C {lab_pin.sym} 1820 30 0 0 {name=p27 lab=sn}
C {lab_pin.sym} 1820 0 0 0 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MGND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=p29 lab=sn}
C {lab_pin.sym} 2080 0 0 0 {name=p30 lab=cal}
C {lab_pin.sym} 2120 30 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MDPP l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 200 ohm, inside the divider ratio} 40 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 0 {name=p33 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=p34 lab=gp}
C {lab_pin.sym} 20 280 0 0 {name=p35 lab=bp}
C {lab_pin.sym} 20 250 0 0 {name=p36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MDPN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=p37 lab=bp}
C {lab_pin.sym} 280 250 0 0 {name=p38 lab=gp}
C {lab_pin.sym} 320 280 0 0 {name=p39 lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=p40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MDNP l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=p41 lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=p42 lab=gn}
C {lab_pin.sym} 620 280 0 0 {name=p43 lab=bn}
C {lab_pin.sym} 620 250 0 0 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MDNN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=p45 lab=bn}
C {lab_pin.sym} 880 250 0 0 {name=p46 lab=gn}
C {lab_pin.sym} 920 280 0 0 {name=p47 lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=p48 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=R1P w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider 0.43 and 0.15 of vdd, 1k source} 1240 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 220 0 0 {name=p49 lab=bp}
C {lab_pin.sym} 1200 280 0 0 {name=p50 lab=csp}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=R2P w=2e-6 l=48.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=p51 lab=bn}
C {lab_pin.sym} 1500 280 0 0 {name=p52 lab=csp}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=R3P w=2e-6 l=18.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=p53 lab=csp}
C {lab_pin.sym} 1800 280 0 0 {name=p54 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 250 0 0 {name=R1N w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 220 0 0 {name=p55 lab=bn}
C {lab_pin.sym} 2100 280 0 0 {name=p56 lab=csn}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R2N w=2e-6 l=48.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=p57 lab=bp}
C {lab_pin.sym} 0 530 0 0 {name=p58 lab=csn}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R3N w=2e-6 l=18.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=p59 lab=csn}
C {lab_pin.sym} 300 530 0 0 {name=p60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CF model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
T {8p, 10 MHz differential pole} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 470 0 0 {name=p61 lab=csp}
C {lab_pin.sym} 600 530 0 0 {name=p62 lab=csn}
C {sg13g2_pr/cap_cpara.sym} 900 500 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=p63 lab=gp}
C {lab_pin.sym} 900 530 0 0 {name=p64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=p65 lab=gn}
C {lab_pin.sym} 1200 530 0 0 {name=p66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 500 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=p67 lab=bp}
C {lab_pin.sym} 1500 530 0 0 {name=p68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 500 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=p69 lab=bn}
C {lab_pin.sym} 1800 530 0 0 {name=p70 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p71 lab=ring_p}
C {ipin.sym} -400 20 0 0 {name=p72 lab=ring_n}
C {ipin.sym} -400 40 0 0 {name=p73 lab=cal}
C {opin.sym} -400 60 0 0 {name=p74 lab=csp}
C {opin.sym} -400 80 0 0 {name=p75 lab=csn}
C {iopin.sym} -400 100 0 0 {name=p76 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p77 lab=vss}
