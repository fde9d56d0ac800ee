v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 100 0 0 {name=MGPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 100 0 0 {name=MGPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 210 0 0 {name=MGPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 300 0 0 {name=MGPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 100 200 70 {}
N 400 100 400 70 {}
N 200 300 200 330 {}
C {lab_pin.sym} 200 210 0 1 {name=p1 lab=vss}
N 200 70 200 0 {}
N 400 70 400 0 {}
N 200 330 200 400 {}
N 200 130 200 150 {}
N 200 150 200 180 {}
N 400 130 400 150 {}
N 200 150 400 150 {}
N 400 150 520 150 {}
N 520 150 620 150 {}
C {lab_wire.sym} 570 150 0 1 {name=p2 lab=gp}
N 200 240 200 270 {}
C {lab_wire.sym} 200 255 0 1 {name=p3 lab=sp}
N -40 100 120 100 {}
N 120 100 160 100 {}
N 120 100 120 210 {}
N 120 210 160 210 {}
C {lab_pin.sym} 360 100 0 0 {name=p4 lab=cal}
N -40 300 160 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 100 0 0 {name=MDPP l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 270 0 0 {name=MDPN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 100 660 70 {}
N 660 270 660 300 {}
N 660 70 660 0 {}
N 660 300 660 400 {}
N 620 100 620 150 {}
N 620 150 620 270 {}
N 660 130 660 175 {}
N 660 175 660 240 {}
N 660 175 760 175 {}
C {lab_wire.sym} 710 175 0 1 {name=p5 lab=bp}
C {sg13g2_pr/cap_cpara.sym} 520 200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
N 520 150 520 170 {}
N 520 230 520 400 {}
C {sg13g2_pr/cap_cpara.sym} 760 245 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
N 760 175 760 215 {}
N 760 275 760 400 {}
N -40 0 200 0 {}
N 200 0 400 0 {}
N 400 0 660 0 {}
N 40 400 200 400 {}
N 200 400 520 400 {}
N 520 400 660 400 {}
N 660 400 760 400 {}
C {lab_pin.sym} 40 400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 600 0 0 {name=MGNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 600 0 0 {name=MGNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 710 0 0 {name=MGNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 800 0 0 {name=MGND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 600 200 570 {}
N 400 600 400 570 {}
N 200 800 200 830 {}
C {lab_pin.sym} 200 710 0 1 {name=p7 lab=vss}
N 200 570 200 500 {}
N 400 570 400 500 {}
N 200 830 200 900 {}
N 200 630 200 650 {}
N 200 650 200 680 {}
N 400 630 400 650 {}
N 200 650 400 650 {}
N 400 650 520 650 {}
N 520 650 620 650 {}
C {lab_wire.sym} 570 650 0 1 {name=p8 lab=gn}
N 200 740 200 770 {}
C {lab_wire.sym} 200 755 0 1 {name=p9 lab=sn}
N -40 600 120 600 {}
N 120 600 160 600 {}
N 120 600 120 710 {}
N 120 710 160 710 {}
C {lab_pin.sym} 360 600 0 0 {name=p10 lab=cal}
N 120 800 160 800 {}
C {lab_pin.sym} 120 800 0 0 {name=p11 lab=cal}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MDNP l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 770 0 0 {name=MDNN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 600 660 570 {}
N 660 770 660 800 {}
N 660 570 660 500 {}
N 660 800 660 900 {}
N 620 600 620 650 {}
N 620 650 620 770 {}
N 660 630 660 675 {}
N 660 675 660 740 {}
N 660 675 760 675 {}
C {lab_wire.sym} 710 675 0 1 {name=p12 lab=bn}
C {sg13g2_pr/cap_cpara.sym} 520 700 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
N 520 650 520 670 {}
N 520 730 520 900 {}
C {sg13g2_pr/cap_cpara.sym} 760 745 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
N 760 675 760 715 {}
N 760 775 760 900 {}
N 40 500 200 500 {}
N 200 500 400 500 {}
N 400 500 660 500 {}
N -40 900 200 900 {}
N 200 900 520 900 {}
N 520 900 660 900 {}
N 660 900 760 900 {}
C {lab_pin.sym} 40 500 0 0 {name=p13 lab=vdd}
T {about 200 ohm, inside the divider ratio} 680 24 0 0 0.2 0.2 {}
T {p phase} 0 -60 0 0 0.3 0.3 {}
T {n phase} 0 440 0 0 0.3 0.3 {}
T {divider} 900 110 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 900 385 0 1 {name=R2N w=2e-6 l=48.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 230 0 0 {name=R1P w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 510 2 0 {name=R2P w=2e-6 l=48.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 635 2 1 {name=R1N w=2e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 760 175 900 175 {}
N 900 175 1000 175 {}
N 1000 175 1000 200 {}
N 900 175 900 355 {}
N 900 415 900 460 {}
N 1000 260 1000 300 {}
N 760 675 1100 675 {}
N 1100 675 1200 675 {}
N 1200 675 1200 665 {}
N 1100 675 1100 540 {}
N 1200 605 1200 460 {}
N 1100 480 1100 300 {}
T {divider 0.43 and 0.15 of vdd, 1k source} 1015 278 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 380 0 0 {name=CF model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 1320 300 1320 350 {}
N 1320 410 1320 460 {}
T {8p, 10 MHz differential pole} 1335 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1580 340 0 0 {name=R3P w=2e-6 l=18.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1580 505 0 0 {name=R3N w=2e-6 l=18.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1580 300 1580 310 {}
N 1580 370 1580 390 {}
C {lab_pin.sym} 1580 390 0 0 {name=p14 lab=vss}
N 1580 460 1580 475 {}
N 1580 535 1580 555 {}
C {lab_pin.sym} 1580 555 0 0 {name=p15 lab=vss}
N 1000 300 1100 300 {}
N 1100 300 1320 300 {}
N 1320 300 1580 300 {}
N 1580 300 1720 300 {}
N 900 460 1200 460 {}
N 1200 460 1320 460 {}
N 1320 460 1580 460 {}
N 1580 460 1720 460 {}
C {ipin.sym} -40 100 0 0 {name=p16 lab=ring_p}
C {ipin.sym} -40 600 0 0 {name=p17 lab=ring_n}
C {ipin.sym} -40 300 0 0 {name=p18 lab=cal}
C {opin.sym} 1720 300 0 0 {name=p19 lab=csp}
C {opin.sym} 1720 460 0 0 {name=p20 lab=csn}
C {iopin.sym} -40 0 0 1 {name=p21 lab=vdd}
C {iopin.sym} -40 900 0 1 {name=p22 lab=vss}
