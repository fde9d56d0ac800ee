v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -520 -130 0 1 {name=p900 lab=vtune}
C {ipin.sym} -480 -310 0 1 {name=p901 lab=knee}
C {ipin.sym} -440 -450 0 1 {name=p902 lab=en}
C {ipin.sym} -200 -630 0 1 {name=p908 lab=up}
C {ipin.sym} -400 -150 0 1 {name=p903 lab=upb}
C {ipin.sym} -160 -650 0 1 {name=p909 lab=dn}
C {ipin.sym} -360 -550 0 1 {name=p904 lab=dnb}
C {ipin.sym} -320 -330 0 1 {name=p905 lab=icp}
C {iopin.sym} -280 -590 0 1 {name=p906 lab=vdd}
C {iopin.sym} -240 470 0 1 {name=p907 lab=vss}
T {loop filter} -40 -670 0 0 0.3 0.3 {}
T {knee follower, on while en is low} 1120 -670 0 0 0.3 0.3 {}
T {hold switch} 3720 -670 0 0 0.3 0.3 {}
T {acquisition timer reference} 5120 -670 0 0 0.3 0.3 {}
T {up timer} 6760 -670 0 0 0.3 0.3 {}
T {up boost} 8880 -670 0 0 0.3 0.3 {}
T {down timer} 9800 -670 0 0 0.3 0.3 {}
T {down boost} 12640 -670 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=154e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {80 kOhm, 5.1 times a tuning unit's resistor,} -20 40 0 0 0.2 0.2 {}
T {zero near 51 kHz} -20 56 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C1 model=cap_cmim w=161e-6 l=161e-6 m=1 spiceprefix=X}
T {38.9 pF, most of the 40 pF allowed} 220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {54 fF, pole above 10 MHz because} 460 40 0 0 0.2 0.2 {}
T {the bias-node poles near 3 MHz take the margin} 460 56 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MQ1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MQ2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel sets about 1 uA} 1380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 0 0 0 {name=MQT l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 24 uA, slews C1 at 0.6 V/us} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MQA l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos pair for a knee near 0.35 V,} 1860 40 0 0 0.2 0.2 {}
T {8u for the 24 uA tail} 1860 56 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 0 0 0 {name=MQB l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 0 0 0 {name=MQC l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MQD l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2840 0 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3080 0 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3320 0 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 0 0 0 {name=MH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u, because only the nmos half conducts at the knee} 3740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 0 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 0 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4720 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5160 0 0 0 {name=MAT l=16u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one tuning unit on C1, so the timer} 5140 40 0 0 0.2 0.2 {}
T {current follows the ring current} 5140 56 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5400 0 0 0 {name=RAT w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as RT} 5380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5640 0 0 0 {name=MAE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MENR} 5620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 0 0 0 {name=MAP l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as one MP0 unit} 5860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6120 0 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6360 0 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 0 0 0 {name=MUT l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7040 0 0 0 {name=MUF l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one pump current, keeps the threshold} 7020 40 0 0 0.2 0.2 {}
T {short while the ring is slow} 7020 56 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 0 0 0 {name=MUR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7520 0 0 0 {name=CUT model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {threshold near 6 ns at 10 MHz, short because the error left} 7500 40 0 0 0.2 0.2 {}
T {at hand-over decays with R1 C1 (3.1 us), long against 2 ns pulses at lock} 7500 56 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7760 0 0 0 {name=MUIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 0 0 0 {name=MUIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 8240 0 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 8480 0 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8920 0 0 0 {name=MUB l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3 pump currents, because 4 overshot to 12.4 MHz at ff_hot} 8900 40 0 0 0.2 0.2 {}
T {fingers as MPD, because a single pmos finger wider} 8900 56 0 0 0.2 0.2 {}
T {than about 16 um carries far less} 8900 72 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9160 0 0 0 {name=MUS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 9400 0 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9840 0 0 0 {name=MDT l=8u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 10080 0 0 0 {name=MDF l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MUF} 10060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10320 0 0 0 {name=MDR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 10560 0 0 0 {name=CDT model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {as CUT} 10540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10800 0 0 0 {name=MDIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11040 0 0 0 {name=MDIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 11280 0 0 0 {name=MDJP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11520 0 0 0 {name=MDJN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 11760 0 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 12000 0 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 12240 0 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 12680 0 0 0 {name=MSP l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPD} 12660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 12920 0 0 0 {name=MSN l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MNR} 12900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 13160 0 0 0 {name=MDB l=4u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MUB, fingers as MNR} 13140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 13400 0 0 0 {name=MDS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 13640 0 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 13880 0 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
N 0 -30 0 -130 {}
N 0 30 0 110 {}
N 240 -30 240 -110 {}
N 240 30 240 470 {}
N 480 -30 480 -130 {}
N 480 30 480 470 {}
N 720 -30 720 -110 {}
N 720 30 720 470 {}
N 1180 -30 1180 -590 {}
N 1180 30 1180 310 {}
N 1140 0 1140 -390 {}
N 1420 -30 1420 -390 {}
N 1420 30 1420 470 {}
N 1380 0 1380 -430 {}
N 1660 -30 1660 -590 {}
N 1660 30 1660 270 {}
N 1620 0 1620 -390 {}
N 1900 -30 1900 -350 {}
N 1900 30 1900 290 {}
N 1860 0 1860 -310 {}
N 2140 -30 2140 -350 {}
N 2140 30 2140 330 {}
N 2100 0 2100 -410 {}
N 2380 -30 2380 -370 {}
N 2380 30 2380 470 {}
N 2340 0 2340 -370 {}
N 2620 -30 2620 -410 {}
N 2620 30 2620 470 {}
N 2580 0 2580 -370 {}
N 2840 -30 2840 -410 {}
N 2840 30 2840 470 {}
N 3080 -30 3080 -370 {}
N 3080 30 3080 470 {}
N 3320 -30 3320 -350 {}
N 3320 30 3320 470 {}
N 3780 -30 3780 -110 {}
N 3780 30 3780 330 {}
N 3740 0 3740 -430 {}
N 4020 -30 4020 -410 {}
N 4020 30 4020 110 {}
N 3980 0 3980 -450 {}
N 4260 -30 4260 -590 {}
N 4260 30 4260 350 {}
N 4220 0 4220 -450 {}
N 4500 -30 4500 -430 {}
N 4500 30 4500 470 {}
N 4460 0 4460 -450 {}
N 4720 -30 4720 -430 {}
N 4720 30 4720 470 {}
N 5180 -30 5180 -270 {}
N 5180 30 5180 210 {}
N 5140 0 5140 -110 {}
N 5400 -30 5400 -250 {}
N 5400 30 5400 190 {}
N 5660 -30 5660 -230 {}
N 5660 30 5660 470 {}
N 5620 0 5620 -450 {}
N 5900 -30 5900 -590 {}
N 5900 30 5900 230 {}
N 5860 0 5860 -270 {}
N 6120 -30 6120 -270 {}
N 6120 30 6120 470 {}
N 6360 -30 6360 -250 {}
N 6360 30 6360 470 {}
N 6820 -30 6820 -590 {}
N 6820 30 6820 130 {}
N 6780 0 6780 -270 {}
N 7060 -30 7060 -590 {}
N 7060 30 7060 130 {}
N 7020 0 7020 -330 {}
N 7300 -30 7300 -170 {}
N 7300 30 7300 470 {}
N 7260 0 7260 -150 {}
N 7520 -30 7520 -170 {}
N 7520 30 7520 470 {}
N 7780 -30 7780 -590 {}
N 7780 30 7780 150 {}
N 7740 0 7740 -170 {}
N 8020 -30 8020 -190 {}
N 8020 30 8020 470 {}
N 7980 0 7980 -170 {}
N 8240 -30 8240 -170 {}
N 8240 30 8240 470 {}
N 8480 -30 8480 -190 {}
N 8480 30 8480 470 {}
N 8940 -30 8940 -590 {}
N 8940 30 8940 170 {}
N 8900 0 8900 -330 {}
N 9180 -30 9180 -210 {}
N 9180 30 9180 110 {}
N 9140 0 9140 -190 {}
N 9400 -30 9400 -210 {}
N 9400 30 9400 470 {}
N 9860 -30 9860 -590 {}
N 9860 30 9860 370 {}
N 9820 0 9820 -270 {}
N 10100 -30 10100 -590 {}
N 10100 30 10100 370 {}
N 10060 0 10060 -330 {}
N 10340 -30 10340 -470 {}
N 10340 30 10340 470 {}
N 10300 0 10300 -550 {}
N 10560 -30 10560 -470 {}
N 10560 30 10560 470 {}
N 10820 -30 10820 -590 {}
N 10820 30 10820 390 {}
N 10780 0 10780 -470 {}
N 11060 -30 11060 -490 {}
N 11060 30 11060 470 {}
N 11020 0 11020 -470 {}
N 11300 -30 11300 -590 {}
N 11300 30 11300 410 {}
N 11260 0 11260 -490 {}
N 11540 -30 11540 -510 {}
N 11540 30 11540 470 {}
N 11500 0 11500 -490 {}
N 11760 -30 11760 -470 {}
N 11760 30 11760 470 {}
N 12000 -30 12000 -490 {}
N 12000 30 12000 470 {}
N 12240 -30 12240 -510 {}
N 12240 30 12240 470 {}
N 12700 -30 12700 -590 {}
N 12700 30 12700 250 {}
N 12660 0 12660 -330 {}
N 12940 -30 12940 -290 {}
N 12940 30 12940 470 {}
N 12900 0 12900 -290 {}
N 13180 -30 13180 -530 {}
N 13180 30 13180 470 {}
N 13140 0 13140 -290 {}
N 13420 -30 13420 -110 {}
N 13420 30 13420 430 {}
N 13380 0 13380 -510 {}
N 13640 -30 13640 -530 {}
N 13640 30 13640 470 {}
N 13880 -30 13880 -290 {}
N 13880 30 13880 470 {}
N 13940 -530 13940 430 {}
N 12300 -510 12300 410 {}
N 12320 -490 12320 390 {}
N 9780 -470 9780 370 {}
N 3700 -430 3700 350 {}
N 3380 -410 3380 330 {}
N 1100 -390 1100 310 {}
N 3400 -370 3400 290 {}
N 3420 -350 3420 270 {}
N 12620 -290 12620 250 {}
N 6600 -270 6600 230 {}
N 5100 -250 5100 210 {}
N 5080 -230 5080 190 {}
N 9460 -210 9460 170 {}
N 8540 -190 8540 150 {}
N 6740 -170 6740 130 {}
N 4780 -110 4780 110 {}
N -360 -550 10300 -550 {}
N 13420 430 13940 430 {}
N 13180 -530 13640 -530 {}
N 13640 -530 13940 -530 {}
N 11300 410 12300 410 {}
N 11540 -510 12240 -510 {}
N 12240 -510 12300 -510 {}
N 12300 -510 13380 -510 {}
N 10820 390 12320 390 {}
N 11060 -490 11260 -490 {}
N 11260 -490 11500 -490 {}
N 11500 -490 12000 -490 {}
N 12000 -490 12320 -490 {}
N 9780 370 9860 370 {}
N 9860 370 10100 370 {}
N 9780 -470 10340 -470 {}
N 10340 -470 10460 -470 {}
N 10460 -470 10560 -470 {}
N 10560 -470 10780 -470 {}
N 10780 -470 11020 -470 {}
N 11020 -470 11760 -470 {}
N -440 -450 3980 -450 {}
N 3980 -450 4220 -450 {}
N 4220 -450 4460 -450 {}
N 4460 -450 5620 -450 {}
N 3700 350 4260 350 {}
N 1380 -430 3700 -430 {}
N 3700 -430 3740 -430 {}
N 3740 -430 4500 -430 {}
N 4500 -430 4720 -430 {}
N 2140 330 3380 330 {}
N 3380 330 3780 330 {}
N 2100 -410 2620 -410 {}
N 2620 -410 2840 -410 {}
N 2840 -410 3380 -410 {}
N 3380 -410 4020 -410 {}
N 1100 310 1180 310 {}
N 1100 -390 1140 -390 {}
N 1140 -390 1420 -390 {}
N 1420 -390 1620 -390 {}
N 1900 290 3400 290 {}
N 2340 -370 2380 -370 {}
N 2380 -370 2580 -370 {}
N 2580 -370 3080 -370 {}
N 3080 -370 3400 -370 {}
N 1660 270 3420 270 {}
N 1900 -350 2140 -350 {}
N 2140 -350 3320 -350 {}
N 3320 -350 3420 -350 {}
N -320 -330 7020 -330 {}
N 7020 -330 8900 -330 {}
N 8900 -330 10060 -330 {}
N 10060 -330 12660 -330 {}
N -480 -310 1860 -310 {}
N 12620 250 12700 250 {}
N 12620 -290 12900 -290 {}
N 12900 -290 12940 -290 {}
N 12940 -290 13140 -290 {}
N 13140 -290 13880 -290 {}
N 5900 230 6600 230 {}
N 5180 -270 5860 -270 {}
N 5860 -270 6120 -270 {}
N 6120 -270 6600 -270 {}
N 6600 -270 6780 -270 {}
N 6780 -270 9820 -270 {}
N 5100 210 5180 210 {}
N 5100 -250 5400 -250 {}
N 5400 -250 6360 -250 {}
N 5080 190 5400 190 {}
N 5080 -230 5660 -230 {}
N 8940 170 9460 170 {}
N 9180 -210 9400 -210 {}
N 9400 -210 9460 -210 {}
N 7780 150 8540 150 {}
N 8020 -190 8480 -190 {}
N 8480 -190 8540 -190 {}
N 8540 -190 9140 -190 {}
N 6740 130 6820 130 {}
N 6820 130 7060 130 {}
N 6740 -170 7300 -170 {}
N 7300 -170 7420 -170 {}
N 7420 -170 7520 -170 {}
N 7520 -170 7740 -170 {}
N 7740 -170 7980 -170 {}
N 7980 -170 8240 -170 {}
N -400 -150 7260 -150 {}
N -280 -590 1180 -590 {}
N 1180 -590 1660 -590 {}
N 1660 -590 4260 -590 {}
N 4260 -590 5900 -590 {}
N 5900 -590 6820 -590 {}
N 6820 -590 7060 -590 {}
N 7060 -590 7780 -590 {}
N 7780 -590 8940 -590 {}
N 8940 -590 9860 -590 {}
N 9860 -590 10100 -590 {}
N 10100 -590 10820 -590 {}
N 10820 -590 11300 -590 {}
N 11300 -590 12700 -590 {}
N -240 470 240 470 {}
N 240 470 480 470 {}
N 480 470 720 470 {}
N 720 470 1420 470 {}
N 1420 470 2380 470 {}
N 2380 470 2620 470 {}
N 2620 470 2840 470 {}
N 2840 470 3080 470 {}
N 3080 470 3320 470 {}
N 3320 470 4500 470 {}
N 4500 470 4720 470 {}
N 4720 470 5660 470 {}
N 5660 470 6120 470 {}
N 6120 470 6360 470 {}
N 6360 470 7300 470 {}
N 7300 470 7420 470 {}
N 7420 470 7520 470 {}
N 7520 470 8020 470 {}
N 8020 470 8240 470 {}
N 8240 470 8480 470 {}
N 8480 470 9400 470 {}
N 9400 470 10340 470 {}
N 10340 470 10460 470 {}
N 10460 470 10560 470 {}
N 10560 470 11060 470 {}
N 11060 470 11540 470 {}
N 11540 470 11760 470 {}
N 11760 470 12000 470 {}
N 12000 470 12240 470 {}
N 12240 470 12940 470 {}
N 12940 470 13180 470 {}
N 13180 470 13640 470 {}
N 13640 470 13880 470 {}
N -520 -130 0 -130 {}
N 0 -130 480 -130 {}
N 0 110 4020 110 {}
N 4020 110 4780 110 {}
N 4780 110 9180 110 {}
N 240 -110 720 -110 {}
N 720 -110 3780 -110 {}
N 3780 -110 4780 -110 {}
N 4780 -110 5140 -110 {}
N 5140 -110 13420 -110 {}
C {lab_pin.sym} 1180 0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 1900 0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 2140 0 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 2380 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 3780 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 4020 0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 4260 0 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 4500 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 5180 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 5660 0 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 5900 0 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 6820 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 7060 0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 7300 0 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 7780 0 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 8020 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 8940 0 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 9180 0 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 9860 0 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 10100 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 10340 0 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 10820 0 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 11060 0 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 11300 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 11540 0 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 12700 0 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 12940 0 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 13180 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 13420 0 0 1 {name=l32 lab=vss}
C {lab_wire.sym} 13420 430 0 0 {name=l33 lab=down_boost}
C {lab_wire.sym} 11300 410 0 0 {name=l34 lab=down_fire}
C {lab_wire.sym} 10820 390 0 0 {name=l35 lab=down_fire_b}
C {lab_wire.sym} 9780 370 0 0 {name=l36 lab=down_ramp}
C {lab_wire.sym} 3700 350 0 0 {name=l37 lab=en_b}
C {lab_wire.sym} 2140 330 0 0 {name=l38 lab=follower}
C {lab_wire.sym} 1100 310 0 0 {name=l39 lab=follower_bias}
C {lab_wire.sym} 1900 290 0 0 {name=l40 lab=follower_mirror}
C {lab_wire.sym} 1660 270 0 0 {name=l41 lab=follower_tail}
C {lab_wire.sym} 12620 250 0 0 {name=l42 lab=sink_bias}
C {lab_wire.sym} 5900 230 0 0 {name=l43 lab=timer_bias}
C {lab_wire.sym} 5100 210 0 0 {name=l44 lab=timer_source}
C {lab_wire.sym} 5080 190 0 0 {name=l45 lab=timer_switch}
C {lab_wire.sym} 8940 170 0 0 {name=l46 lab=up_boost}
C {lab_wire.sym} 7780 150 0 0 {name=l47 lab=up_fire_b}
C {lab_wire.sym} 6740 130 0 0 {name=l48 lab=up_ramp}
C {lab_wire.sym} 0 110 0 0 {name=l49 lab=zero}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MQE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {idle follower clamps: with its bias off, the tail and output are held only by leakage} 1560 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 770 0 0 {name=p171 lab=follower_tail}
C {lab_pin.sym} 1580 800 0 0 {name=p172 lab=en}
C {lab_pin.sym} 1620 830 0 0 {name=p173 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=p174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=MQF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=p175 lab=follower}
C {lab_pin.sym} 1880 800 0 0 {name=p176 lab=en}
C {lab_pin.sym} 1920 830 0 0 {name=p177 lab=vss}
C {lab_pin.sym} 1920 800 0 0 {name=p178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 0 0 0 {name=MURD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dn also resets the up timer, so only the phase error counts} 7380 80 0 0 0.2 0.2 {}
T {and the aid idles while the pfd resets} 7380 96 0 0 0.2 0.2 {}
C {lab_pin.sym} 7420 0 0 1 {name=l90 lab=vss}
N 7420 -30 7420 -170 {}
N 7420 30 7420 470 {}
N 7380 0 7380 -650 {}
N -160 -650 7380 -650 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10440 0 0 0 {name=MDRU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MURD} 10420 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 10460 0 0 1 {name=l91 lab=vss}
N 10460 -30 10460 -470 {}
N 10460 30 10460 470 {}
N 10420 0 10420 -630 {}
N -200 -630 10420 -630 {}
