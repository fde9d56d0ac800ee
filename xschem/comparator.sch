v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=clkb}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MCKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p5 lab=clkb}
C {lab_pin.sym} 280 0 0 0 {name=p6 lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPT l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 uA preamp tail} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=p10 lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=p11 lab=pt}
C {lab_pin.sym} 620 0 0 0 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPA l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {large for offset} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=p13 lab=pt}
C {lab_pin.sym} 880 0 0 0 {name=p14 lab=inp}
C {lab_pin.sym} 920 30 0 0 {name=p15 lab=an}
C {lab_pin.sym} 920 0 0 0 {name=p16 lab=pt}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {large for offset} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=p17 lab=pt}
C {lab_pin.sym} 1180 0 0 0 {name=p18 lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=p19 lab=ap}
C {lab_pin.sym} 1220 0 0 0 {name=p20 lab=pt}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RPA w=1e-6 l=230e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {60k, gain of 7 ahead of the latch offset} 1540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 0 {name=p21 lab=an}
C {lab_pin.sym} 1500 30 0 0 {name=p22 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RPB w=1e-6 l=230e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {60k, gain of 7 ahead of the latch offset} 1840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 0 {name=p23 lab=ap}
C {lab_pin.sym} 1800 30 0 0 {name=p24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MST l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=p25 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=p26 lab=clkb}
C {lab_pin.sym} 2120 30 0 0 {name=p27 lab=st}
C {lab_pin.sym} 2120 0 0 0 {name=p28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MSA l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=p29 lab=st}
C {lab_pin.sym} -20 250 0 0 {name=p30 lab=an}
C {lab_pin.sym} 20 280 0 0 {name=p31 lab=xa}
C {lab_pin.sym} 20 250 0 0 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MSB l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=p33 lab=st}
C {lab_pin.sym} 280 250 0 0 {name=p34 lab=ap}
C {lab_pin.sym} 320 280 0 0 {name=p35 lab=xb}
C {lab_pin.sym} 320 250 0 0 {name=p36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MLPA l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=p37 lab=xa}
C {lab_pin.sym} 580 250 0 0 {name=p38 lab=ob}
C {lab_pin.sym} 620 280 0 0 {name=p39 lab=oa}
C {lab_pin.sym} 620 250 0 0 {name=p40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=MLPB l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=p41 lab=xb}
C {lab_pin.sym} 880 250 0 0 {name=p42 lab=oa}
C {lab_pin.sym} 920 280 0 0 {name=p43 lab=ob}
C {lab_pin.sym} 920 250 0 0 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MLNA l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=p45 lab=oa}
C {lab_pin.sym} 1180 250 0 0 {name=p46 lab=ob}
C {lab_pin.sym} 1220 280 0 0 {name=p47 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MLNB l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=p49 lab=ob}
C {lab_pin.sym} 1480 250 0 0 {name=p50 lab=oa}
C {lab_pin.sym} 1520 280 0 0 {name=p51 lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=p52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=p53 lab=oa}
C {lab_pin.sym} 1780 250 0 0 {name=p54 lab=clkb}
C {lab_pin.sym} 1820 280 0 0 {name=p55 lab=vss}
C {lab_pin.sym} 1820 250 0 0 {name=p56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=MRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=p57 lab=ob}
C {lab_pin.sym} 2080 250 0 0 {name=p58 lab=clkb}
C {lab_pin.sym} 2120 280 0 0 {name=p59 lab=vss}
C {lab_pin.sym} 2120 250 0 0 {name=p60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MRXA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=p61 lab=xa}
C {lab_pin.sym} -20 500 0 0 {name=p62 lab=clkb}
C {lab_pin.sym} 20 530 0 0 {name=p63 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=p64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MRXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=p65 lab=xb}
C {lab_pin.sym} 280 500 0 0 {name=p66 lab=clkb}
C {lab_pin.sym} 320 530 0 0 {name=p67 lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=p68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MS1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=p69 lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=p70 lab=ob}
C {lab_pin.sym} 620 530 0 0 {name=p71 lab=ns1}
C {lab_pin.sym} 620 500 0 0 {name=p72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MS1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=p73 lab=ns1}
C {lab_pin.sym} 880 500 0 0 {name=p74 lab=qb}
C {lab_pin.sym} 920 530 0 0 {name=p75 lab=q}
C {lab_pin.sym} 920 500 0 0 {name=p76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MS1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=p77 lab=q}
C {lab_pin.sym} 1180 500 0 0 {name=p78 lab=ob}
C {lab_pin.sym} 1220 530 0 0 {name=p79 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MS1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=p81 lab=q}
C {lab_pin.sym} 1480 500 0 0 {name=p82 lab=qb}
C {lab_pin.sym} 1520 530 0 0 {name=p83 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=p84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MS2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=p85 lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=p86 lab=oa}
C {lab_pin.sym} 1820 530 0 0 {name=p87 lab=ns2}
C {lab_pin.sym} 1820 500 0 0 {name=p88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MS2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=p89 lab=ns2}
C {lab_pin.sym} 2080 500 0 0 {name=p90 lab=q}
C {lab_pin.sym} 2120 530 0 0 {name=p91 lab=qb}
C {lab_pin.sym} 2120 500 0 0 {name=p92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MS2C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=p93 lab=qb}
C {lab_pin.sym} -20 750 0 0 {name=p94 lab=oa}
C {lab_pin.sym} 20 780 0 0 {name=p95 lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=p96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MS2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=p97 lab=qb}
C {lab_pin.sym} 280 750 0 0 {name=p98 lab=q}
C {lab_pin.sym} 320 780 0 0 {name=p99 lab=vss}
C {lab_pin.sym} 320 750 0 0 {name=p100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=p101 lab=vdd}
C {lab_pin.sym} 580 750 0 0 {name=p102 lab=qb}
C {lab_pin.sym} 620 780 0 0 {name=p103 lab=dout}
C {lab_pin.sym} 620 750 0 0 {name=p104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=p105 lab=dout}
C {lab_pin.sym} 880 750 0 0 {name=p106 lab=qb}
C {lab_pin.sym} 920 780 0 0 {name=p107 lab=vss}
C {lab_pin.sym} 920 750 0 0 {name=p108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 750 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=p109 lab=pt}
C {lab_pin.sym} 1200 780 0 0 {name=p110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 750 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 720 0 0 {name=p111 lab=an}
C {lab_pin.sym} 1500 780 0 0 {name=p112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 750 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 720 0 0 {name=p113 lab=ap}
C {lab_pin.sym} 1800 780 0 0 {name=p114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 750 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 720 0 0 {name=p115 lab=st}
C {lab_pin.sym} 2100 780 0 0 {name=p116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=p117 lab=xa}
C {lab_pin.sym} 0 1030 0 0 {name=p118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=p119 lab=xb}
C {lab_pin.sym} 300 1030 0 0 {name=p120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=p121 lab=oa}
C {lab_pin.sym} 600 1030 0 0 {name=p122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=p123 lab=ob}
C {lab_pin.sym} 900 1030 0 0 {name=p124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=p125 lab=q}
C {lab_pin.sym} 1200 1030 0 0 {name=p126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=p127 lab=qb}
C {lab_pin.sym} 1500 1030 0 0 {name=p128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=p129 lab=clkb}
C {lab_pin.sym} 1800 1030 0 0 {name=p130 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p131 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p132 lab=inn}
C {ipin.sym} -400 40 0 0 {name=p133 lab=clk}
C {opin.sym} -400 60 0 0 {name=p134 lab=dout}
C {ipin.sym} -400 80 0 0 {name=p135 lab=vbp}
C {ipin.sym} -400 100 0 0 {name=p136 lab=vbn}
C {iopin.sym} -400 120 0 0 {name=p137 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p138 lab=vss}
