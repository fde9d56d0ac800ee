v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {code inverters} -40 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p1 lab=codeb0}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=code0}
C {lab_pin.sym} 20 -30 0 0 {name=p3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MCN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=p5 lab=codeb0}
C {lab_pin.sym} 220 0 0 0 {name=p6 lab=code0}
C {lab_pin.sym} 260 30 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MCP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=p9 lab=codeb1}
C {lab_pin.sym} 460 0 0 0 {name=p10 lab=code1}
C {lab_pin.sym} 500 -30 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MCN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=p13 lab=codeb1}
C {lab_pin.sym} 700 0 0 0 {name=p14 lab=code1}
C {lab_pin.sym} 740 30 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MCP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=p17 lab=codeb2}
C {lab_pin.sym} 940 0 0 0 {name=p18 lab=code2}
C {lab_pin.sym} 980 -30 0 0 {name=p19 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MCN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p21 lab=codeb2}
C {lab_pin.sym} 1180 0 0 0 {name=p22 lab=code2}
C {lab_pin.sym} 1220 30 0 0 {name=p23 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=p24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MCP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=p25 lab=codeb3}
C {lab_pin.sym} 1420 0 0 0 {name=p26 lab=code3}
C {lab_pin.sym} 1460 -30 0 0 {name=p27 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=p28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MCN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=p29 lab=codeb3}
C {lab_pin.sym} 1660 0 0 0 {name=p30 lab=code3}
C {lab_pin.sym} 1700 30 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p33 lab=codeb4}
C {lab_pin.sym} -20 200 0 0 {name=p34 lab=code4}
C {lab_pin.sym} 20 170 0 0 {name=p35 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=p36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MCN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=p37 lab=codeb4}
C {lab_pin.sym} 220 200 0 0 {name=p38 lab=code4}
C {lab_pin.sym} 260 230 0 0 {name=p39 lab=vss}
C {lab_pin.sym} 260 200 0 0 {name=p40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MCP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=p41 lab=codeb5}
C {lab_pin.sym} 460 200 0 0 {name=p42 lab=code5}
C {lab_pin.sym} 500 170 0 0 {name=p43 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MCN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=p45 lab=codeb5}
C {lab_pin.sym} 700 200 0 0 {name=p46 lab=code5}
C {lab_pin.sym} 740 230 0 0 {name=p47 lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MCP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=p49 lab=codeb6}
C {lab_pin.sym} 940 200 0 0 {name=p50 lab=code6}
C {lab_pin.sym} 980 170 0 0 {name=p51 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=p52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MCN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=p53 lab=codeb6}
C {lab_pin.sym} 1180 200 0 0 {name=p54 lab=code6}
C {lab_pin.sym} 1220 230 0 0 {name=p55 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=p56 lab=vss}
T {unit sinks, one instance per unit} -40 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MU0 l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p57 lab=bit0}
C {lab_pin.sym} -20 400 0 0 {name=p58 lab=vn_dac}
C {lab_pin.sym} 20 430 0 0 {name=p59 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=p60 lab=vss}
T {60 um2 for 1.2% sigma, long so the drain voltage barely moves the current} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=MU1[1:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=p61 lab=bit1}
C {lab_pin.sym} 220 400 0 0 {name=p62 lab=vn_dac}
C {lab_pin.sym} 260 430 0 0 {name=p63 lab=vss}
C {lab_pin.sym} 260 400 0 0 {name=p64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MU2[3:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=p65 lab=bit2}
C {lab_pin.sym} 460 400 0 0 {name=p66 lab=vn_dac}
C {lab_pin.sym} 500 430 0 0 {name=p67 lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=p68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MU3[7:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=p69 lab=bit3}
C {lab_pin.sym} 700 400 0 0 {name=p70 lab=vn_dac}
C {lab_pin.sym} 740 430 0 0 {name=p71 lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=p72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MU4[15:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=p73 lab=bit4}
C {lab_pin.sym} 940 400 0 0 {name=p74 lab=vn_dac}
C {lab_pin.sym} 980 430 0 0 {name=p75 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=p76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MU5[31:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=p77 lab=bit5}
C {lab_pin.sym} 1180 400 0 0 {name=p78 lab=vn_dac}
C {lab_pin.sym} 1220 430 0 0 {name=p79 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MU6[63:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=p81 lab=bit6}
C {lab_pin.sym} 1420 400 0 0 {name=p82 lab=vn_dac}
C {lab_pin.sym} 1460 430 0 0 {name=p83 lab=vss}
C {lab_pin.sym} 1460 400 0 0 {name=p84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MUD[3:0] l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=p85 lab=vss}
C {lab_pin.sym} 1660 400 0 0 {name=p86 lab=vss}
C {lab_pin.sym} 1700 430 0 0 {name=p87 lab=vss}
C {lab_pin.sym} 1700 400 0 0 {name=p88 lab=vss}
T {dummies at the array ends} 1720 380 0 0 0.2 0.2 {}
T {steering} -40 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p89 lab=sum}
C {lab_pin.sym} -20 600 0 0 {name=p90 lab=code0}
C {lab_pin.sym} 20 630 0 0 {name=p91 lab=bit0}
C {lab_pin.sym} 20 600 0 0 {name=p92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MSD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=p93 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=p94 lab=codeb0}
C {lab_pin.sym} 260 630 0 0 {name=p95 lab=bit0}
C {lab_pin.sym} 260 600 0 0 {name=p96 lab=vss}
T {dump to vdd keeps the unit drain near the output level} 280 580 0 0 0.2 0.2 {}
T {one 0.5u finger per unit, so every bit node sits at the same voltage} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MSO1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=p97 lab=sum}
C {lab_pin.sym} 460 600 0 0 {name=p98 lab=code1}
C {lab_pin.sym} 500 630 0 0 {name=p99 lab=bit1}
C {lab_pin.sym} 500 600 0 0 {name=p100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MSD1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=p101 lab=vdd}
C {lab_pin.sym} 700 600 0 0 {name=p102 lab=codeb1}
C {lab_pin.sym} 740 630 0 0 {name=p103 lab=bit1}
C {lab_pin.sym} 740 600 0 0 {name=p104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MSO2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=p105 lab=sum}
C {lab_pin.sym} 940 600 0 0 {name=p106 lab=code2}
C {lab_pin.sym} 980 630 0 0 {name=p107 lab=bit2}
C {lab_pin.sym} 980 600 0 0 {name=p108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MSD2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=p109 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=p110 lab=codeb2}
C {lab_pin.sym} 1220 630 0 0 {name=p111 lab=bit2}
C {lab_pin.sym} 1220 600 0 0 {name=p112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MSO3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=p113 lab=sum}
C {lab_pin.sym} 1420 600 0 0 {name=p114 lab=code3}
C {lab_pin.sym} 1460 630 0 0 {name=p115 lab=bit3}
C {lab_pin.sym} 1460 600 0 0 {name=p116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MSD3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=p117 lab=vdd}
C {lab_pin.sym} 1660 600 0 0 {name=p118 lab=codeb3}
C {lab_pin.sym} 1700 630 0 0 {name=p119 lab=bit3}
C {lab_pin.sym} 1700 600 0 0 {name=p120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MSO4 l=0.13u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=p121 lab=sum}
C {lab_pin.sym} -20 800 0 0 {name=p122 lab=code4}
C {lab_pin.sym} 20 830 0 0 {name=p123 lab=bit4}
C {lab_pin.sym} 20 800 0 0 {name=p124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 0 0 {name=MSD4 l=0.13u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=p125 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=p126 lab=codeb4}
C {lab_pin.sym} 260 830 0 0 {name=p127 lab=bit4}
C {lab_pin.sym} 260 800 0 0 {name=p128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=MSO5 l=0.13u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=p129 lab=sum}
C {lab_pin.sym} 460 800 0 0 {name=p130 lab=code5}
C {lab_pin.sym} 500 830 0 0 {name=p131 lab=bit5}
C {lab_pin.sym} 500 800 0 0 {name=p132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MSD5 l=0.13u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=p133 lab=vdd}
C {lab_pin.sym} 700 800 0 0 {name=p134 lab=codeb5}
C {lab_pin.sym} 740 830 0 0 {name=p135 lab=bit5}
C {lab_pin.sym} 740 800 0 0 {name=p136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MSO6 l=0.13u w=32u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=p137 lab=sum}
C {lab_pin.sym} 940 800 0 0 {name=p138 lab=code6}
C {lab_pin.sym} 980 830 0 0 {name=p139 lab=bit6}
C {lab_pin.sym} 980 800 0 0 {name=p140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MSD6 l=0.13u w=32u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=p141 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=p142 lab=codeb6}
C {lab_pin.sym} 1220 830 0 0 {name=p143 lab=bit6}
C {lab_pin.sym} 1220 800 0 0 {name=p144 lab=vss}
T {output diode and 1:1 split} -40 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPD1 l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=p145 lab=sum}
C {lab_pin.sym} -20 1000 0 0 {name=p146 lab=sum}
C {lab_pin.sym} 20 970 0 0 {name=p147 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=p148 lab=vdd}
T {0.5% sigma per half} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1000 0 0 {name=MPD2 l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1030 0 0 {name=p149 lab=sum}
C {lab_pin.sym} 220 1000 0 0 {name=p150 lab=sum}
C {lab_pin.sym} 260 970 0 0 {name=p151 lab=vdd}
C {lab_pin.sym} 260 1000 0 0 {name=p152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=MPI l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1030 0 0 {name=p153 lab=out_i}
C {lab_pin.sym} 460 1000 0 0 {name=p154 lab=sum}
C {lab_pin.sym} 500 970 0 0 {name=p155 lab=vdd}
C {lab_pin.sym} 500 1000 0 0 {name=p156 lab=vdd}
T {0.5% sigma} 520 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MPQ l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1030 0 0 {name=p157 lab=out_q}
C {lab_pin.sym} 700 1000 0 0 {name=p158 lab=sum}
C {lab_pin.sym} 740 970 0 0 {name=p159 lab=vdd}
C {lab_pin.sym} 740 1000 0 0 {name=p160 lab=vdd}
T {0.5% sigma} 760 980 0 0 0.2 0.2 {}
T {wire load} -40 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=p161 lab=sum}
C {lab_pin.sym} 0 1230 0 0 {name=p162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=p163 lab=out_i}
C {lab_pin.sym} 240 1230 0 0 {name=p164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=p165 lab=out_q}
C {lab_pin.sym} 480 1230 0 0 {name=p166 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p167 lab=code0}
C {ipin.sym} -400 -380 0 0 {name=p168 lab=code1}
C {ipin.sym} -400 -360 0 0 {name=p169 lab=code2}
C {ipin.sym} -400 -340 0 0 {name=p170 lab=code3}
C {ipin.sym} -400 -320 0 0 {name=p171 lab=code4}
C {ipin.sym} -400 -300 0 0 {name=p172 lab=code5}
C {ipin.sym} -400 -280 0 0 {name=p173 lab=code6}
C {ipin.sym} -400 -260 0 0 {name=p174 lab=vn_dac}
C {opin.sym} -400 -240 0 0 {name=p175 lab=out_i}
C {opin.sym} -400 -220 0 0 {name=p176 lab=out_q}
C {iopin.sym} -400 -200 0 0 {name=p177 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p178 lab=vss}
