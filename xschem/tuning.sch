v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 60 170 0 0 {name=RG w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 300 0 0 {name=MT[8:0] l=16u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 420 0 0 {name=RT[8:0] w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 560 0 0 {name=MEN l=0.13u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 100 0 1 {name=MP0[8:0] l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 100 0 0 {name=MP1[5:0] l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 560 0 1 {name=MN0[5:0] l=17u w=2.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 300 0 0 {name=MTR l=16u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1200 420 0 0 {name=RR w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 560 0 0 {name=MENR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 100 0 1 {name=MP7 l=16u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 100 0 0 {name=MP2 l=16u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 560 0 1 {name=MN1 l=17u w=2.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 560 0 0 {name=MN2 l=17u w=2.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 100 0 0 {name=MP3 l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MP4 l=16u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 560 0 1 {name=MN3 l=17u w=2.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 560 0 0 {name=MN4 l=17u w=2.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=MP5 l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 560 0 0 {name=MN5 l=17u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 100 0 0 {name=MP6 l=40u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 560 0 0 {name=MN6[15:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 100 0 0 {name=MPK l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 300 0 0 {name=MTK l=16u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3720 420 0 0 {name=RK w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 560 0 0 {name=MENK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4200 260 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4380 260 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4560 260 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4740 260 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4920 260 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5100 260 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4290 560 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4470 560 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 300 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MC4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 100 0 0 {name=MPB l=32u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 300 0 0 {name=MCB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 560 0 0 {name=MNB l=17u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4650 560 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4830 560 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5010 560 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5190 560 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
T {voltage to current} -40 -80 0 0 0.3 0.3 {}
T {10 kOhm, keeps the 1.4 pF of tuning
gates off the filter node} -30 320 0 0 0.2 0.2 {}
C {lab_wire.sym} 180 300 0 0 {name=p1 lab=gate}
C {lab_pin.sym} 300 300 0 1 {name=p2 lab=vss}
C {lab_wire.sym} 300 360 0 1 {name=p3 lab=tsrc[8:0]}
T {nine units as MP3, so the pole at vp_ring
stays near 4 MHz with the larger stages} 400 20 0 0 0.2 0.2 {}
T {long and narrow for a high knee,
so ff_hot still stalls at 0.25 V
nine units carry the
ring master's current} 410 270 0 0 0.2 0.2 {}
T {nine MENK widths, one per unit} 410 545 0 0 0.2 0.2 {}
T {ring master} 240 -80 0 0 0.3 0.3 {}
T {six units as MP3, so the pole at vn_ring
stays near 4 MHz with the larger stages} 720 150 0 0 0.2 0.2 {}
T {six units as MN1} 690 615 0 1 0.2 0.2 {}
T {pump reference} 840 -80 0 0 0.3 0.3 {}
T {icp = a quarter of one tuning unit,
plus the pump floor} 920 610 0 0 0.2 0.2 {}
T {line and dac reference} 1100 -80 0 0 0.3 0.3 {}
C {lab_wire.sym} 1200 240 0 1 {name=p4 lab=vp_master}
C {lab_pin.sym} 1160 300 0 0 {name=p5 lab=gate}
C {lab_pin.sym} 1200 300 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 1160 560 0 0 {name=p7 lab=en}
T {w/l of one MP0 unit, l as MP2} 1190 150 0 1 0.2 0.2 {}
T {one tuning unit, so line and dac
masters load vp_master, not vp_ring} 1140 330 0 1 0.2 0.2 {}
T {line I master} 1400 -80 0 0 0.3 0.3 {}
C {lab_pin.sym} 1620 300 0 0 {name=p8 lab=vcas}
C {lab_pin.sym} 1660 300 0 1 {name=p9 lab=vss}
C {lab_wire.sym} 1660 430 0 1 {name=p10 lab=cas_i}
T {0.75 of a tuning unit, for 22 degrees
of span below 90 at ss_cold, 115 um2} 1480 150 0 0 0.2 0.2 {}
T {narrow and long for a low gm/Id,
as an MN0 unit so the line tracks the ring} 1450 615 0 1 0.2 0.2 {}
T {0.5% sigma} 1680 615 0 0 0.2 0.2 {}
T {0.5% sigma, as an MP0 unit} 1680 150 0 0 0.2 0.2 {}
T {holds the MN2 drain near vn_li, since
a long nMOS in weak inversion gains
11 to 20% between 0.2 and 0.9 V of drain} 1760 280 0 0 0.2 0.2 {}
T {line Q master} 2160 -80 0 0 0.3 0.3 {}
C {lab_pin.sym} 2180 100 0 0 {name=p11 lab=vp_master}
C {lab_pin.sym} 2380 300 0 0 {name=p12 lab=vcas}
C {lab_pin.sym} 2420 300 0 1 {name=p13 lab=vss}
C {lab_wire.sym} 2420 430 0 1 {name=p14 lab=cas_q}
T {0.75 of a tuning unit, for 22 degrees
of span below 90 at ss_cold, 115 um2} 2240 150 0 0 0.2 0.2 {}
T {narrow and long for a low gm/Id,
as an MN0 unit so the line tracks the ring} 2210 615 0 1 0.2 0.2 {}
T {0.5% sigma} 2440 615 0 0 0.2 0.2 {}
T {0.5% sigma, as an MP0 unit} 2440 150 0 0 0.2 0.2 {}
T {cascode bias} 2800 -80 0 0 0.3 0.3 {}
C {lab_pin.sym} 2820 100 0 0 {name=p15 lab=vp_master}
C {lab_pin.sym} 2860 300 0 1 {name=p16 lab=vss}
C {lab_wire.sym} 2860 250 0 1 {name=p17 lab=vcas}
C {lab_wire.sym} 2860 420 0 1 {name=p18 lab=ycas}
T {a quarter of the line master,
its density at mid code} 2880 150 0 0 0.2 0.2 {}
T {quarter of MC2} 2880 350 0 0 0.2 0.2 {}
T {quarter of MN1, so
ycas sits near vn_li} 2880 610 0 0 0.2 0.2 {}
T {dac unit bias} 3160 -80 0 0 0.3 0.3 {}
C {lab_pin.sym} 3180 100 0 0 {name=p19 lab=vp_master}
T {0.275 of a tuning unit, so code 127 adds 1.1 units,
for the span below 90 degrees at ss_cold on the extraction} 3240 150 0 0 0.2 0.2 {}
T {16 dac units, so the
diode matches the sinks} 3240 610 0 0 0.2 0.2 {}
T {knee replica} 3660 -80 0 0 0.3 0.3 {}
C {lab_pin.sym} 3720 300 0 1 {name=p20 lab=vss}
C {lab_pin.sym} 3680 560 0 0 {name=p21 lab=vdd}
T {0.3 uA, where the ring just runs} 3740 145 0 0 0.2 0.2 {}
T {matches MENR} 3740 610 0 0 0.2 0.2 {}
T {wire load} 4140 -80 0 0 0.3 0.3 {}
C {lab_pin.sym} 4200 230 0 0 {name=p22 lab=vp_ring}
C {lab_pin.sym} 4380 230 0 0 {name=p23 lab=vn_ring}
C {lab_pin.sym} 4560 230 0 0 {name=p24 lab=vp_li}
C {lab_pin.sym} 4740 230 0 0 {name=p25 lab=vn_li}
C {lab_pin.sym} 4920 230 0 0 {name=p26 lab=vp_lq}
C {lab_pin.sym} 5100 230 0 0 {name=p27 lab=vn_lq}
C {lab_pin.sym} 4290 530 0 0 {name=p28 lab=vp_master}
C {lab_pin.sym} 4470 530 0 0 {name=p29 lab=gate}
C {lab_pin.sym} 4650 530 0 0 {name=p30 lab=cas_i}
C {lab_pin.sym} 4830 530 0 0 {name=p31 lab=cas_q}
C {lab_pin.sym} 5010 530 0 0 {name=p32 lab=vcas}
C {lab_pin.sym} 5190 530 0 0 {name=p33 lab=ycas}
N -40 110 60 110 {}
N 60 110 60 140 {}
N 300 0 300 70 {}
N 300 70 300 100 {}
N 60 200 60 300 {}
N 60 300 260 300 {}
N 300 330 300 390 {}
N 300 450 300 530 {}
N 300 560 300 590 {}
N 300 590 300 760 {}
N -40 560 260 560 {}
N 700 0 700 70 {}
N 700 70 700 100 {}
N 340 100 380 100 {}
N 380 100 660 100 {}
N 380 100 380 170 {}
N 300 170 380 170 {}
N 300 130 300 170 {}
N 300 170 300 270 {}
N 380 170 520 170 {}
N 700 560 700 590 {}
N 700 590 700 760 {}
N 700 130 700 250 {}
N 700 250 700 480 {}
N 700 480 700 530 {}
N 700 250 800 250 {}
N 900 560 900 590 {}
N 900 590 900 760 {}
N 740 560 780 560 {}
N 780 560 860 560 {}
N 780 480 780 560 {}
N 700 480 780 480 {}
N 900 400 900 530 {}
N 900 400 960 400 {}
N 1200 0 1200 70 {}
N 1200 70 1200 100 {}
N 1200 130 1200 170 {}
N 1200 170 1200 270 {}
N 1200 330 1200 390 {}
N 1200 450 1200 530 {}
N 1200 560 1200 590 {}
N 1200 590 1200 760 {}
N 1460 0 1460 70 {}
N 1460 70 1460 100 {}
N 1460 560 1460 590 {}
N 1460 590 1460 760 {}
N 1460 130 1460 250 {}
N 1460 250 1460 480 {}
N 1460 480 1460 530 {}
N 1460 250 1560 250 {}
N 1660 560 1660 590 {}
N 1660 590 1660 760 {}
N 1500 560 1540 560 {}
N 1540 560 1620 560 {}
N 1540 480 1540 560 {}
N 1460 480 1540 480 {}
N 1660 330 1660 530 {}
N 1660 0 1660 70 {}
N 1660 70 1660 100 {}
N 1620 100 1620 170 {}
N 1620 170 1660 170 {}
N 1660 130 1660 170 {}
N 1660 170 1660 200 {}
N 1660 200 1660 270 {}
N 1660 200 1760 200 {}
N 1240 100 1280 100 {}
N 1280 100 1420 100 {}
N 1280 100 1280 170 {}
N 1200 170 1280 170 {}
N 2220 0 2220 70 {}
N 2220 70 2220 100 {}
N 2220 560 2220 590 {}
N 2220 590 2220 760 {}
N 2220 130 2220 250 {}
N 2220 250 2220 480 {}
N 2220 480 2220 530 {}
N 2220 250 2320 250 {}
N 2420 560 2420 590 {}
N 2420 590 2420 760 {}
N 2260 560 2300 560 {}
N 2300 560 2380 560 {}
N 2300 480 2300 560 {}
N 2220 480 2300 480 {}
N 2420 330 2420 530 {}
N 2420 0 2420 70 {}
N 2420 70 2420 100 {}
N 2380 100 2380 170 {}
N 2380 170 2420 170 {}
N 2420 130 2420 170 {}
N 2420 170 2420 200 {}
N 2420 200 2420 270 {}
N 2420 200 2520 200 {}
N 2860 0 2860 70 {}
N 2860 70 2860 100 {}
N 2860 130 2860 220 {}
N 2860 220 2860 270 {}
N 2820 220 2820 300 {}
N 2820 220 2860 220 {}
N 2860 560 2860 590 {}
N 2860 590 2860 760 {}
N 2860 330 2860 480 {}
N 2860 480 2860 530 {}
N 2820 480 2820 560 {}
N 2820 480 2860 480 {}
N 3220 0 3220 70 {}
N 3220 70 3220 100 {}
N 3220 560 3220 590 {}
N 3220 590 3220 760 {}
N 3220 130 3220 300 {}
N 3220 300 3220 480 {}
N 3220 480 3220 530 {}
N 3180 480 3180 560 {}
N 3180 480 3220 480 {}
N 3220 300 3320 300 {}
N 3720 0 3720 70 {}
N 3720 70 3720 100 {}
N 3620 100 3680 100 {}
N 3720 130 3720 190 {}
N 3720 190 3720 220 {}
N 3720 220 3720 270 {}
N 3680 220 3680 300 {}
N 3680 220 3720 220 {}
N 3720 190 3820 190 {}
N 3720 330 3720 390 {}
N 3720 450 3720 530 {}
N 3720 560 3720 590 {}
N 3720 590 3720 760 {}
N 4200 290 4200 760 {}
N 4380 290 4380 760 {}
N 4560 290 4560 760 {}
N 4740 290 4740 760 {}
N 4920 290 4920 760 {}
N 5100 290 5100 760 {}
N 4290 590 4290 760 {}
N 4470 590 4470 760 {}
N 4650 590 4650 760 {}
N 4830 590 4830 760 {}
N 5010 590 5010 760 {}
N 5190 590 5190 760 {}
N -40 0 300 0 {}
N 300 0 700 0 {}
N 700 0 1200 0 {}
N 1200 0 1460 0 {}
N 1460 0 1660 0 {}
N 1660 0 2220 0 {}
N 2220 0 2420 0 {}
N 2420 0 2860 0 {}
N 2860 0 3220 0 {}
N 3220 0 3720 0 {}
N 3720 0 5320 0 {}
N -40 760 300 760 {}
N 300 760 700 760 {}
N 700 760 900 760 {}
N 900 760 1200 760 {}
N 1200 760 1460 760 {}
N 1460 760 1660 760 {}
N 1660 760 2220 760 {}
N 2220 760 2420 760 {}
N 2420 760 2860 760 {}
N 2860 760 3220 760 {}
N 3220 760 3720 760 {}
N 3720 760 4200 760 {}
N 4200 760 4290 760 {}
N 4290 760 4380 760 {}
N 4380 760 4470 760 {}
N 4470 760 4560 760 {}
N 4560 760 4650 760 {}
N 4650 760 4740 760 {}
N 4740 760 4830 760 {}
N 4830 760 4920 760 {}
N 4920 760 5010 760 {}
N 5010 760 5100 760 {}
N 5100 760 5190 760 {}
N 5190 760 5320 760 {}
C {ipin.sym} -40 110 0 0 {name=p34 lab=vtune}
C {ipin.sym} -40 560 0 0 {name=p35 lab=en}
C {ipin.sym} 3620 100 0 0 {name=p36 lab=vbp}
C {opin.sym} 520 170 0 0 {name=p37 lab=vp_ring}
C {opin.sym} 800 250 0 0 {name=p38 lab=vn_ring}
C {opin.sym} 1760 200 0 0 {name=p39 lab=vp_li}
C {iopin.sym} 1560 250 0 0 {name=p40 lab=vn_li}
C {opin.sym} 2520 200 0 0 {name=p41 lab=vp_lq}
C {iopin.sym} 2320 250 0 0 {name=p42 lab=vn_lq}
C {opin.sym} 3320 300 0 0 {name=p43 lab=vn_dac}
C {iopin.sym} 960 400 0 0 {name=p44 lab=icp}
C {opin.sym} 3820 190 0 0 {name=p45 lab=knee}
C {iopin.sym} -40 0 0 1 {name=p46 lab=vdd}
C {iopin.sym} -40 760 0 1 {name=p47 lab=vss}
