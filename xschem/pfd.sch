v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p249 lab=ref}
C {ipin.sym} -300 -180 0 0 {name=p250 lab=fb}
C {ipin.sym} -300 -160 0 0 {name=p251 lab=en}
C {opin.sym} -300 -140 0 0 {name=p252 lab=up}
C {opin.sym} -300 -120 0 0 {name=p253 lab=upb}
C {opin.sym} -300 -100 0 0 {name=p254 lab=dn}
C {opin.sym} -300 -80 0 0 {name=p255 lab=dnb}
C {iopin.sym} -300 -60 0 0 {name=p256 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p257 lab=vss}
T {input buffers} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MBR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sharpen slow input edges} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=p2 lab=ref}
C {lab_pin.sym} 320 330 0 0 {name=p3 lab=ref_b}
C {lab_pin.sym} 320 300 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MBR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=p5 lab=ref_b}
C {lab_pin.sym} 580 300 0 0 {name=p6 lab=ref}
C {lab_pin.sym} 620 330 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MBR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=p10 lab=ref_b}
C {lab_pin.sym} 920 330 0 0 {name=p11 lab=ref_clock}
C {lab_pin.sym} 920 300 0 0 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MBR4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=p13 lab=ref_clock}
C {lab_pin.sym} 1180 300 0 0 {name=p14 lab=ref_b}
C {lab_pin.sym} 1220 330 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=p16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=CBR1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=p17 lab=ref_b}
C {lab_pin.sym} 1500 330 0 0 {name=p18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=CBR2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=p19 lab=ref_clock}
C {lab_pin.sym} 1800 330 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MBF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=p21 lab=vdd}
C {lab_pin.sym} 2080 300 0 0 {name=p22 lab=fb}
C {lab_pin.sym} 2120 330 0 0 {name=p23 lab=fb_b}
C {lab_pin.sym} 2120 300 0 0 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MBF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=p25 lab=fb_b}
C {lab_pin.sym} 2380 300 0 0 {name=p26 lab=fb}
C {lab_pin.sym} 2420 330 0 0 {name=p27 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 0 {name=MBF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=p29 lab=vdd}
C {lab_pin.sym} 2680 300 0 0 {name=p30 lab=fb_b}
C {lab_pin.sym} 2720 330 0 0 {name=p31 lab=fb_clock}
C {lab_pin.sym} 2720 300 0 0 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MBF4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=p33 lab=fb_clock}
C {lab_pin.sym} 2980 300 0 0 {name=p34 lab=fb_b}
C {lab_pin.sym} 3020 330 0 0 {name=p35 lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=p36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 300 0 0 {name=CBF1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 270 0 0 {name=p37 lab=fb_b}
C {lab_pin.sym} 3300 330 0 0 {name=p38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 300 0 0 {name=CBF2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 270 0 0 {name=p39 lab=fb_clock}
C {lab_pin.sym} 3600 330 0 0 {name=p40 lab=vss}
T {up flip-flop} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=p41 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=p42 lab=rst}
C {lab_pin.sym} 320 630 0 0 {name=p43 lab=up_pre}
C {lab_pin.sym} 320 600 0 0 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=p45 lab=up_pre}
C {lab_pin.sym} 580 600 0 0 {name=p46 lab=ref_clock}
C {lab_pin.sym} 620 630 0 0 {name=p47 lab=up_arm}
C {lab_pin.sym} 620 600 0 0 {name=p48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=p49 lab=up_arm}
C {lab_pin.sym} 880 600 0 0 {name=p50 lab=rst}
C {lab_pin.sym} 920 630 0 0 {name=p51 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=p52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPU3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=p53 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=p54 lab=up_arm}
C {lab_pin.sym} 1220 630 0 0 {name=p55 lab=up_latch}
C {lab_pin.sym} 1220 600 0 0 {name=p56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=p57 lab=up_latch}
C {lab_pin.sym} 1480 600 0 0 {name=p58 lab=ref_clock}
C {lab_pin.sym} 1520 630 0 0 {name=p59 lab=up_tail}
C {lab_pin.sym} 1520 600 0 0 {name=p60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNU3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=p61 lab=up_tail}
C {lab_pin.sym} 1780 600 0 0 {name=p62 lab=up_arm}
C {lab_pin.sym} 1820 630 0 0 {name=p63 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=p64 lab=vss}
T {up keepers} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MKU1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, holds arm high while out is high} 340 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 0 {name=p65 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=p66 lab=up_latch}
C {lab_pin.sym} 320 930 0 0 {name=p67 lab=up_arm}
C {lab_pin.sym} 320 900 0 0 {name=p68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MKU2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, holds latch against leakage} 640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=p69 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=p70 lab=up}
C {lab_pin.sym} 620 930 0 0 {name=p71 lab=up_latch}
C {lab_pin.sym} 620 900 0 0 {name=p72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MKU3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=p73 lab=up_latch}
C {lab_pin.sym} 880 900 0 0 {name=p74 lab=up}
C {lab_pin.sym} 920 930 0 0 {name=p75 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=p76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MKU4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, holds arm low after reset} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=p77 lab=up_arm}
C {lab_pin.sym} 1180 900 0 0 {name=p78 lab=up_latch}
C {lab_pin.sym} 1220 930 0 0 {name=p79 lab=up_hold}
C {lab_pin.sym} 1220 900 0 0 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MKU5 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=p81 lab=up_hold}
C {lab_pin.sym} 1480 900 0 0 {name=p82 lab=ref_clock}
C {lab_pin.sym} 1520 930 0 0 {name=p83 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=p84 lab=vss}
T {up drivers} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPU4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=p85 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=p86 lab=up_latch}
C {lab_pin.sym} 320 1230 0 0 {name=p87 lab=up}
C {lab_pin.sym} 320 1200 0 0 {name=p88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNU4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=p89 lab=up}
C {lab_pin.sym} 580 1200 0 0 {name=p90 lab=up_latch}
C {lab_pin.sym} 620 1230 0 0 {name=p91 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=p92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MPU5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=p93 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=p94 lab=up}
C {lab_pin.sym} 920 1230 0 0 {name=p95 lab=upb}
C {lab_pin.sym} 920 1200 0 0 {name=p96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNU5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=p97 lab=upb}
C {lab_pin.sym} 1180 1200 0 0 {name=p98 lab=up}
C {lab_pin.sym} 1220 1230 0 0 {name=p99 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=p100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CU1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=p101 lab=up_arm}
C {lab_pin.sym} 1500 1230 0 0 {name=p102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=CU2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=p103 lab=up_pre}
C {lab_pin.sym} 1800 1230 0 0 {name=p104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=CU3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=p105 lab=up_tail}
C {lab_pin.sym} 2100 1230 0 0 {name=p106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=CU4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=p107 lab=up_latch}
C {lab_pin.sym} 2400 1230 0 0 {name=p108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1200 0 0 {name=CU5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 1170 0 0 {name=p109 lab=up_hold}
C {lab_pin.sym} 2700 1230 0 0 {name=p110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 1200 0 0 {name=CU6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=p111 lab=up}
C {lab_pin.sym} 3000 1230 0 0 {name=p112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 1200 0 0 {name=CU7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 1170 0 0 {name=p113 lab=upb}
C {lab_pin.sym} 3300 1230 0 0 {name=p114 lab=vss}
T {dn flip-flop} 0 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MPD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=p115 lab=vdd}
C {lab_pin.sym} 280 1500 0 0 {name=p116 lab=rst}
C {lab_pin.sym} 320 1530 0 0 {name=p117 lab=dn_pre}
C {lab_pin.sym} 320 1500 0 0 {name=p118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=p119 lab=dn_pre}
C {lab_pin.sym} 580 1500 0 0 {name=p120 lab=fb_clock}
C {lab_pin.sym} 620 1530 0 0 {name=p121 lab=dn_arm}
C {lab_pin.sym} 620 1500 0 0 {name=p122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=p123 lab=dn_arm}
C {lab_pin.sym} 880 1500 0 0 {name=p124 lab=rst}
C {lab_pin.sym} 920 1530 0 0 {name=p125 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=p126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=p127 lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=p128 lab=dn_arm}
C {lab_pin.sym} 1220 1530 0 0 {name=p129 lab=dn_latch}
C {lab_pin.sym} 1220 1500 0 0 {name=p130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=p131 lab=dn_latch}
C {lab_pin.sym} 1480 1500 0 0 {name=p132 lab=fb_clock}
C {lab_pin.sym} 1520 1530 0 0 {name=p133 lab=dn_tail}
C {lab_pin.sym} 1520 1500 0 0 {name=p134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MND3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=p135 lab=dn_tail}
C {lab_pin.sym} 1780 1500 0 0 {name=p136 lab=dn_arm}
C {lab_pin.sym} 1820 1530 0 0 {name=p137 lab=vss}
C {lab_pin.sym} 1820 1500 0 0 {name=p138 lab=vss}
T {dn keepers} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MKD1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, holds arm high while out is high} 340 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1770 0 0 {name=p139 lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=p140 lab=dn_latch}
C {lab_pin.sym} 320 1830 0 0 {name=p141 lab=dn_arm}
C {lab_pin.sym} 320 1800 0 0 {name=p142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MKD2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, holds latch against leakage} 640 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1770 0 0 {name=p143 lab=vdd}
C {lab_pin.sym} 580 1800 0 0 {name=p144 lab=dn}
C {lab_pin.sym} 620 1830 0 0 {name=p145 lab=dn_latch}
C {lab_pin.sym} 620 1800 0 0 {name=p146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MKD3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=p147 lab=dn_latch}
C {lab_pin.sym} 880 1800 0 0 {name=p148 lab=dn}
C {lab_pin.sym} 920 1830 0 0 {name=p149 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=p150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MKD4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, holds arm low after reset} 1240 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 0 {name=p151 lab=dn_arm}
C {lab_pin.sym} 1180 1800 0 0 {name=p152 lab=dn_latch}
C {lab_pin.sym} 1220 1830 0 0 {name=p153 lab=dn_hold}
C {lab_pin.sym} 1220 1800 0 0 {name=p154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MKD5 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=p155 lab=dn_hold}
C {lab_pin.sym} 1480 1800 0 0 {name=p156 lab=fb_clock}
C {lab_pin.sym} 1520 1830 0 0 {name=p157 lab=vss}
C {lab_pin.sym} 1520 1800 0 0 {name=p158 lab=vss}
T {dn drivers} 0 2020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MPD4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=p159 lab=vdd}
C {lab_pin.sym} 280 2100 0 0 {name=p160 lab=dn_latch}
C {lab_pin.sym} 320 2130 0 0 {name=p161 lab=dn}
C {lab_pin.sym} 320 2100 0 0 {name=p162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MND4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=p163 lab=dn}
C {lab_pin.sym} 580 2100 0 0 {name=p164 lab=dn_latch}
C {lab_pin.sym} 620 2130 0 0 {name=p165 lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=p166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=MPD5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=p167 lab=vdd}
C {lab_pin.sym} 880 2100 0 0 {name=p168 lab=dn}
C {lab_pin.sym} 920 2130 0 0 {name=p169 lab=dnb}
C {lab_pin.sym} 920 2100 0 0 {name=p170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MND5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=p171 lab=dnb}
C {lab_pin.sym} 1180 2100 0 0 {name=p172 lab=dn}
C {lab_pin.sym} 1220 2130 0 0 {name=p173 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=p174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2100 0 0 {name=CD1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2070 0 0 {name=p175 lab=dn_arm}
C {lab_pin.sym} 1500 2130 0 0 {name=p176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2100 0 0 {name=CD2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 2070 0 0 {name=p177 lab=dn_pre}
C {lab_pin.sym} 1800 2130 0 0 {name=p178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2100 0 0 {name=CD3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 0 {name=p179 lab=dn_tail}
C {lab_pin.sym} 2100 2130 0 0 {name=p180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2100 0 0 {name=CD4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 0 {name=p181 lab=dn_latch}
C {lab_pin.sym} 2400 2130 0 0 {name=p182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 2100 0 0 {name=CD5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 2070 0 0 {name=p183 lab=dn_hold}
C {lab_pin.sym} 2700 2130 0 0 {name=p184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 2100 0 0 {name=CD6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 2070 0 0 {name=p185 lab=dn}
C {lab_pin.sym} 3000 2130 0 0 {name=p186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 2100 0 0 {name=CD7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 2070 0 0 {name=p187 lab=dnb}
C {lab_pin.sym} 3300 2130 0 0 {name=p188 lab=vss}
T {reset, about 1 ns} 0 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=p189 lab=both_n}
C {lab_pin.sym} 280 2400 0 0 {name=p190 lab=up}
C {lab_pin.sym} 320 2430 0 0 {name=p191 lab=rst_tail}
C {lab_pin.sym} 320 2400 0 0 {name=p192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=p193 lab=rst_tail}
C {lab_pin.sym} 580 2400 0 0 {name=p194 lab=dn}
C {lab_pin.sym} 620 2430 0 0 {name=p195 lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=p196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2400 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=p197 lab=vdd}
C {lab_pin.sym} 880 2400 0 0 {name=p198 lab=up}
C {lab_pin.sym} 920 2430 0 0 {name=p199 lab=both_n}
C {lab_pin.sym} 920 2400 0 0 {name=p200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=p201 lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=p202 lab=dn}
C {lab_pin.sym} 1220 2430 0 0 {name=p203 lab=both_n}
C {lab_pin.sym} 1220 2400 0 0 {name=p204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MR5 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long gates set the reset delay} 1540 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2370 0 0 {name=p205 lab=vdd}
C {lab_pin.sym} 1480 2400 0 0 {name=p206 lab=both_n}
C {lab_pin.sym} 1520 2430 0 0 {name=p207 lab=both}
C {lab_pin.sym} 1520 2400 0 0 {name=p208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MR6 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=p209 lab=both}
C {lab_pin.sym} 1780 2400 0 0 {name=p210 lab=both_n}
C {lab_pin.sym} 1820 2430 0 0 {name=p211 lab=vss}
C {lab_pin.sym} 1820 2400 0 0 {name=p212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=MR7 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 0 {name=p213 lab=vdd}
C {lab_pin.sym} 2080 2400 0 0 {name=p214 lab=both}
C {lab_pin.sym} 2120 2430 0 0 {name=p215 lab=late_n}
C {lab_pin.sym} 2120 2400 0 0 {name=p216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=MR8 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=p217 lab=late_n}
C {lab_pin.sym} 2380 2400 0 0 {name=p218 lab=both}
C {lab_pin.sym} 2420 2430 0 0 {name=p219 lab=vss}
C {lab_pin.sym} 2420 2400 0 0 {name=p220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2400 0 0 {name=MR9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2370 0 0 {name=p221 lab=rst}
C {lab_pin.sym} 2680 2400 0 0 {name=p222 lab=late_n}
C {lab_pin.sym} 2720 2430 0 0 {name=p223 lab=en_tail}
C {lab_pin.sym} 2720 2400 0 0 {name=p224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2400 0 0 {name=MR10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 0 {name=p225 lab=en_tail}
C {lab_pin.sym} 2980 2400 0 0 {name=p226 lab=en}
C {lab_pin.sym} 3020 2430 0 0 {name=p227 lab=vss}
C {lab_pin.sym} 3020 2400 0 0 {name=p228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 2400 0 0 {name=MR11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 2370 0 0 {name=p229 lab=vdd}
C {lab_pin.sym} 3280 2400 0 0 {name=p230 lab=late_n}
C {lab_pin.sym} 3320 2430 0 0 {name=p231 lab=rst}
C {lab_pin.sym} 3320 2400 0 0 {name=p232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2400 0 0 {name=MR12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2370 0 0 {name=p233 lab=vdd}
C {lab_pin.sym} 3580 2400 0 0 {name=p234 lab=en}
C {lab_pin.sym} 3620 2430 0 0 {name=p235 lab=rst}
C {lab_pin.sym} 3620 2400 0 0 {name=p236 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 3900 2400 0 0 {name=CR1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3900 2370 0 0 {name=p237 lab=both_n}
C {lab_pin.sym} 3900 2430 0 0 {name=p238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 2400 0 0 {name=CR2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4200 2370 0 0 {name=p239 lab=rst_tail}
C {lab_pin.sym} 4200 2430 0 0 {name=p240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4500 2400 0 0 {name=CR3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4500 2370 0 0 {name=p241 lab=both}
C {lab_pin.sym} 4500 2430 0 0 {name=p242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4800 2400 0 0 {name=CR4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4800 2370 0 0 {name=p243 lab=late_n}
C {lab_pin.sym} 4800 2430 0 0 {name=p244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5100 2400 0 0 {name=CR5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5100 2370 0 0 {name=p245 lab=en_tail}
C {lab_pin.sym} 5100 2430 0 0 {name=p246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5400 2400 0 0 {name=CR6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5400 2370 0 0 {name=p247 lab=rst}
C {lab_pin.sym} 5400 2430 0 0 {name=p248 lab=vss}
