v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 290 0 1 {name=MCP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 390 0 1 {name=MCN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 290 0 1 {name=MCP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 390 0 1 {name=MCN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 290 0 1 {name=MCP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 390 0 1 {name=MCN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 290 0 1 {name=MCP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 390 0 1 {name=MCN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 290 0 1 {name=MCP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 390 0 1 {name=MCN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5020 290 0 1 {name=MCP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5020 390 0 1 {name=MCN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5740 290 0 1 {name=MCP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5740 390 0 1 {name=MCN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 560 0 0 {name=MU0 l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 560 0 0 {name=MU1[1:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 560 0 0 {name=MU2[3:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 560 0 0 {name=MU3[7:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 560 0 0 {name=MU4[15:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 560 0 0 {name=MU5[31:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5380 560 0 0 {name=MU6[63:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 560 0 0 {name=MUD[3:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 340 0 0 {name=MSO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 1 {name=MSD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 340 0 0 {name=MSO1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 340 0 1 {name=MSD1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 340 0 0 {name=MSO2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 340 0 1 {name=MSD2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 340 0 0 {name=MSO3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 340 0 1 {name=MSD3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 340 0 0 {name=MSO4 l=0.13u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 340 0 1 {name=MSD4 l=0.13u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 340 0 0 {name=MSO5 l=0.13u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4820 340 0 1 {name=MSD5 l=0.13u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 340 0 0 {name=MSO6 l=0.13u w=32u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5540 340 0 1 {name=MSD6 l=0.13u w=32u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 100 0 0 {name=MPD1 l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 1 {name=MPD2 l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 100 0 1 {name=MPI l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MPQ l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 160 540 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 540 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 540 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {output diode and 1:1 split} 0 -80 0 0 0.3 0.3 {}
C {lab_wire.sym} 370 200 0 0 {name=p1 lab=sum}
T {0.5% sigma per half} 280 150 0 0 0.2 0.2 {}
T {0.5% sigma} 90 180 0 1 0.2 0.2 {}
T {0.5% sigma} 660 172 0 0 0.2 0.2 {}
T {steering} 900 -80 0 0 0.3 0.3 {}
T {code inverters} 1340 -80 0 0 0.3 0.3 {}
T {unit sinks, one
instance per unit} 760 470 0 0 0.3 0.3 {}
C {lab_pin.sym} 920 340 0 0 {name=p2 lab=code0}
C {lab_pin.sym} 960 340 0 1 {name=p3 lab=vss}
C {lab_pin.sym} 1200 340 0 0 {name=p4 lab=vss}
C {lab_wire.sym} 1080 470 0 1 {name=p5 lab=bit0}
C {lab_pin.sym} 1640 340 0 0 {name=p6 lab=code1}
C {lab_pin.sym} 1680 340 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 1920 340 0 0 {name=p8 lab=vss}
C {lab_wire.sym} 1800 470 0 1 {name=p9 lab=bit1}
C {lab_pin.sym} 2360 340 0 0 {name=p10 lab=code2}
C {lab_pin.sym} 2400 340 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 2640 340 0 0 {name=p12 lab=vss}
C {lab_wire.sym} 2520 470 0 1 {name=p13 lab=bit2}
C {lab_pin.sym} 3080 340 0 0 {name=p14 lab=code3}
C {lab_pin.sym} 3120 340 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 3360 340 0 0 {name=p16 lab=vss}
C {lab_wire.sym} 3240 470 0 1 {name=p17 lab=bit3}
C {lab_pin.sym} 3800 340 0 0 {name=p18 lab=code4}
C {lab_pin.sym} 3840 340 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 4080 340 0 0 {name=p20 lab=vss}
C {lab_wire.sym} 3960 470 0 1 {name=p21 lab=bit4}
C {lab_pin.sym} 4520 340 0 0 {name=p22 lab=code5}
C {lab_pin.sym} 4560 340 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 4800 340 0 0 {name=p24 lab=vss}
C {lab_wire.sym} 4680 470 0 1 {name=p25 lab=bit5}
C {lab_pin.sym} 5240 340 0 0 {name=p26 lab=code6}
C {lab_pin.sym} 5280 340 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 5520 340 0 0 {name=p28 lab=vss}
C {lab_wire.sym} 5400 470 0 1 {name=p29 lab=bit6}
T {one 0.5u finger per unit, so every
bit node sits at the same voltage} 900 380 0 1 0.2 0.2 {}
T {dump to vdd keeps the unit
drain near the output level} 1210 215 0 0 0.2 0.2 {}
T {60 um2 for 1.2% sigma, long so the
drain voltage barely moves the current} 1100 610 0 0 0.2 0.2 {}
T {dummies at the array ends} 5940 615 0 0 0.2 0.2 {}
T {wire load} 100 420 0 0 0.3 0.3 {}
C {lab_pin.sym} 160 510 0 0 {name=p30 lab=sum}
C {lab_pin.sym} 320 510 0 0 {name=p31 lab=out_i}
C {lab_pin.sym} 480 510 0 0 {name=p32 lab=out_q}
N 260 0 260 70 {}
N 260 70 260 100 {}
N 480 0 480 70 {}
N 480 70 480 100 {}
N 100 0 100 70 {}
N 100 70 100 100 {}
N 640 0 640 70 {}
N 640 70 640 100 {}
N 140 100 180 100 {}
N 180 100 220 100 {}
N 180 100 180 200 {}
N 520 100 560 100 {}
N 560 100 600 100 {}
N 560 100 560 200 {}
N 260 130 260 200 {}
N 480 130 480 200 {}
N 100 130 100 160 {}
N 20 160 100 160 {}
N 640 130 640 160 {}
N 640 160 720 160 {}
N 960 200 960 310 {}
N 1200 0 1200 310 {}
N 960 370 960 400 {}
N 960 400 1080 400 {}
N 1080 400 1200 400 {}
N 1200 370 1200 400 {}
N 1080 400 1080 530 {}
N 1080 560 1080 590 {}
N 1080 590 1080 760 {}
N 1040 560 1040 680 {}
N 1400 0 1400 260 {}
N 1400 260 1400 290 {}
N 1400 390 1400 420 {}
N 1400 420 1400 760 {}
N 1400 320 1400 340 {}
N 1400 340 1400 360 {}
N 1240 340 1400 340 {}
N 1440 240 1440 290 {}
N 1440 290 1440 390 {}
N 1440 240 1500 240 {}
N 1680 200 1680 310 {}
N 1920 0 1920 310 {}
N 1680 370 1680 400 {}
N 1680 400 1800 400 {}
N 1800 400 1920 400 {}
N 1920 370 1920 400 {}
N 1800 400 1800 530 {}
N 1800 560 1800 590 {}
N 1800 590 1800 760 {}
N 1760 560 1760 680 {}
N 2120 0 2120 260 {}
N 2120 260 2120 290 {}
N 2120 390 2120 420 {}
N 2120 420 2120 760 {}
N 2120 320 2120 340 {}
N 2120 340 2120 360 {}
N 1960 340 2120 340 {}
N 2160 240 2160 290 {}
N 2160 290 2160 390 {}
N 2160 240 2220 240 {}
N 2400 200 2400 310 {}
N 2640 0 2640 310 {}
N 2400 370 2400 400 {}
N 2400 400 2520 400 {}
N 2520 400 2640 400 {}
N 2640 370 2640 400 {}
N 2520 400 2520 530 {}
N 2520 560 2520 590 {}
N 2520 590 2520 760 {}
N 2480 560 2480 680 {}
N 2840 0 2840 260 {}
N 2840 260 2840 290 {}
N 2840 390 2840 420 {}
N 2840 420 2840 760 {}
N 2840 320 2840 340 {}
N 2840 340 2840 360 {}
N 2680 340 2840 340 {}
N 2880 240 2880 290 {}
N 2880 290 2880 390 {}
N 2880 240 2940 240 {}
N 3120 200 3120 310 {}
N 3360 0 3360 310 {}
N 3120 370 3120 400 {}
N 3120 400 3240 400 {}
N 3240 400 3360 400 {}
N 3360 370 3360 400 {}
N 3240 400 3240 530 {}
N 3240 560 3240 590 {}
N 3240 590 3240 760 {}
N 3200 560 3200 680 {}
N 3560 0 3560 260 {}
N 3560 260 3560 290 {}
N 3560 390 3560 420 {}
N 3560 420 3560 760 {}
N 3560 320 3560 340 {}
N 3560 340 3560 360 {}
N 3400 340 3560 340 {}
N 3600 240 3600 290 {}
N 3600 290 3600 390 {}
N 3600 240 3660 240 {}
N 3840 200 3840 310 {}
N 4080 0 4080 310 {}
N 3840 370 3840 400 {}
N 3840 400 3960 400 {}
N 3960 400 4080 400 {}
N 4080 370 4080 400 {}
N 3960 400 3960 530 {}
N 3960 560 3960 590 {}
N 3960 590 3960 760 {}
N 3920 560 3920 680 {}
N 4280 0 4280 260 {}
N 4280 260 4280 290 {}
N 4280 390 4280 420 {}
N 4280 420 4280 760 {}
N 4280 320 4280 340 {}
N 4280 340 4280 360 {}
N 4120 340 4280 340 {}
N 4320 240 4320 290 {}
N 4320 290 4320 390 {}
N 4320 240 4380 240 {}
N 4560 200 4560 310 {}
N 4800 0 4800 310 {}
N 4560 370 4560 400 {}
N 4560 400 4680 400 {}
N 4680 400 4800 400 {}
N 4800 370 4800 400 {}
N 4680 400 4680 530 {}
N 4680 560 4680 590 {}
N 4680 590 4680 760 {}
N 4640 560 4640 680 {}
N 5000 0 5000 260 {}
N 5000 260 5000 290 {}
N 5000 390 5000 420 {}
N 5000 420 5000 760 {}
N 5000 320 5000 340 {}
N 5000 340 5000 360 {}
N 4840 340 5000 340 {}
N 5040 240 5040 290 {}
N 5040 290 5040 390 {}
N 5040 240 5100 240 {}
N 5280 200 5280 310 {}
N 5520 0 5520 310 {}
N 5280 370 5280 400 {}
N 5280 400 5400 400 {}
N 5400 400 5520 400 {}
N 5520 370 5520 400 {}
N 5400 400 5400 530 {}
N 5400 560 5400 590 {}
N 5400 590 5400 760 {}
N 5360 560 5360 680 {}
N 5720 0 5720 260 {}
N 5720 260 5720 290 {}
N 5720 390 5720 420 {}
N 5720 420 5720 760 {}
N 5720 320 5720 340 {}
N 5720 340 5720 360 {}
N 5560 340 5720 340 {}
N 5760 240 5760 290 {}
N 5760 290 5760 390 {}
N 5760 240 5820 240 {}
N 820 680 1040 680 {}
N 1040 680 1760 680 {}
N 1760 680 2480 680 {}
N 2480 680 3200 680 {}
N 3200 680 3920 680 {}
N 3920 680 4640 680 {}
N 4640 680 5360 680 {}
N 180 200 260 200 {}
N 260 200 480 200 {}
N 480 200 560 200 {}
N 560 200 960 200 {}
N 960 200 1680 200 {}
N 1680 200 2400 200 {}
N 2400 200 3120 200 {}
N 3120 200 3840 200 {}
N 3840 200 4560 200 {}
N 4560 200 5280 200 {}
N 5920 530 5920 560 {}
N 5920 560 5920 590 {}
N 5920 590 5920 760 {}
N 5880 560 5880 760 {}
N 160 570 160 760 {}
N 320 570 320 760 {}
N 480 570 480 760 {}
N -40 0 100 0 {}
N 100 0 260 0 {}
N 260 0 480 0 {}
N 480 0 640 0 {}
N 640 0 1200 0 {}
N 1200 0 1400 0 {}
N 1400 0 1920 0 {}
N 1920 0 2120 0 {}
N 2120 0 2640 0 {}
N 2640 0 2840 0 {}
N 2840 0 3360 0 {}
N 3360 0 3560 0 {}
N 3560 0 4080 0 {}
N 4080 0 4280 0 {}
N 4280 0 4800 0 {}
N 4800 0 5000 0 {}
N 5000 0 5520 0 {}
N 5520 0 5720 0 {}
N 5720 0 6120 0 {}
N -40 760 160 760 {}
N 160 760 320 760 {}
N 320 760 480 760 {}
N 480 760 1080 760 {}
N 1080 760 1400 760 {}
N 1400 760 1800 760 {}
N 1800 760 2120 760 {}
N 2120 760 2520 760 {}
N 2520 760 2840 760 {}
N 2840 760 3240 760 {}
N 3240 760 3560 760 {}
N 3560 760 3960 760 {}
N 3960 760 4280 760 {}
N 4280 760 4680 760 {}
N 4680 760 5000 760 {}
N 5000 760 5400 760 {}
N 5400 760 5720 760 {}
N 5720 760 5880 760 {}
N 5880 760 5920 760 {}
N 5920 760 6120 760 {}
C {ipin.sym} 1500 240 0 1 {name=p33 lab=code0}
C {ipin.sym} 2220 240 0 1 {name=p34 lab=code1}
C {ipin.sym} 2940 240 0 1 {name=p35 lab=code2}
C {ipin.sym} 3660 240 0 1 {name=p36 lab=code3}
C {ipin.sym} 4380 240 0 1 {name=p37 lab=code4}
C {ipin.sym} 5100 240 0 1 {name=p38 lab=code5}
C {ipin.sym} 5820 240 0 1 {name=p39 lab=code6}
C {ipin.sym} 820 680 0 0 {name=p40 lab=vn_dac}
C {opin.sym} 20 160 0 1 {name=p41 lab=out_i}
C {opin.sym} 720 160 0 0 {name=p42 lab=out_q}
C {iopin.sym} -40 0 0 1 {name=p43 lab=vdd}
C {iopin.sym} -40 760 0 1 {name=p44 lab=vss}
