v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {as, ad, ps and pd as drawn in layout/core.tcl} 100 560 0 0 0.2 0.2 {}
T {y_p inverter, starved} 100 -50 0 0 0.3 0.3 {}
T {y_p keeper, starved} 380 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 80 0 0 {name=MSP1 l=2u w=1.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.2959p ad=0.23705p ps=10.88u pd=2.05u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 170 0 0 {name=MIP1 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.23705p ad=0.1215p ps=2.05u pd=1.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 330 0 0 {name=MIN1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1375p ad=0.066p ps=1.38u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 420 0 0 {name=MSN1 l=5.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.37p ad=0.1375p ps=2.74u pd=1.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 160 80 160 50 {}
N 160 420 160 450 {}
C {lab_pin.sym} 160 170 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} 160 330 0 1 {name=p2 lab=vss}
N 160 50 160 0 {}
N 160 450 160 520 {}
N 160 110 160 140 {}
N 160 360 160 390 {}
C {lab_wire.sym} 160 130 0 0 {name=p3 lab=sp_p}
C {lab_wire.sym} 160 390 0 0 {name=p4 lab=sn_p}
N 160 200 160 250 {}
N 160 250 160 300 {}
C {lab_pin.sym} 120 80 0 0 {name=p5 lab=vp}
C {lab_pin.sym} 120 420 0 0 {name=p6 lab=vn}
N 120 170 120 250 {}
N 120 250 120 330 {}
N 60 250 120 250 {}
T {1.39 times an MP0 unit's w/l, for the larger stage load} 190 12 0 0 0.2 0.2 {}
T {5.4 um2 for 1.7 mV of Vt sigma, narrow
as the nMOS masters for a low gm/Id} 190 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 80 0 0 {name=MKSP1 l=2u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.5204p ad=0.0708p ps=7.66u pd=0.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 170 0 0 {name=MKP1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0708p ad=0.1215p ps=0.8u pd=1.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 330 0 0 {name=MKN1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.05325p ad=0.066p ps=0.68u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 420 0 0 {name=MKSN1 l=5.4u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.0625p ad=0.05325p ps=0.74u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 80 440 50 {}
N 440 420 440 450 {}
C {lab_pin.sym} 440 170 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} 440 330 0 1 {name=p8 lab=vss}
N 440 50 440 0 {}
N 440 450 440 520 {}
N 440 110 440 140 {}
N 440 360 440 390 {}
C {lab_wire.sym} 440 130 0 0 {name=p9 lab=kp_p}
C {lab_wire.sym} 440 390 0 0 {name=p10 lab=kn_p}
N 440 200 440 250 {}
N 440 250 440 300 {}
C {lab_pin.sym} 400 80 0 0 {name=p11 lab=vp}
C {lab_pin.sym} 400 420 0 0 {name=p12 lab=vn}
C {lab_pin.sym} 400 170 0 0 {name=p13 lab=y_n}
C {lab_pin.sym} 400 330 0 0 {name=p14 lab=y_n}
T {a quarter of the inverter current} 470 12 0 0 0.2 0.2 {}
T {a quarter of the inverter current, l as MSN} 470 470 0 0 0.2 0.2 {}
N 160 250 440 250 {}
N 440 250 720 250 {}
N 720 250 800 250 {}
N 800 250 860 250 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 130 0 0 {name=MF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 720 100 720 0 {}
N 720 160 720 250 {}
C {lab_pin.sym} 680 130 0 0 {name=p15 lab=force}
C {lab_pin.sym} 720 130 0 1 {name=p16 lab=vss}
T {start force} 640 -50 0 0 0.3 0.3 {}
T {lifts y_p, which the keeper alone
cannot do against the inverter} 730 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 380 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
N 800 250 800 350 {}
N 800 410 800 520 {}
T {y_n inverter, starved} 1100 -50 0 0 0.3 0.3 {}
T {y_n keeper, starved} 1380 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 80 0 0 {name=MSP2 l=2u w=1.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.2959p ad=0.23705p ps=10.88u pd=2.05u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 170 0 0 {name=MIP2 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.23705p ad=0.1215p ps=2.05u pd=1.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 330 0 0 {name=MIN2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1375p ad=0.066p ps=1.38u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 420 0 0 {name=MSN2 l=5.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.37p ad=0.1375p ps=2.74u pd=1.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1160 80 1160 50 {}
N 1160 420 1160 450 {}
C {lab_pin.sym} 1160 170 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 1160 330 0 1 {name=p18 lab=vss}
N 1160 50 1160 0 {}
N 1160 450 1160 520 {}
N 1160 110 1160 140 {}
N 1160 360 1160 390 {}
C {lab_wire.sym} 1160 130 0 0 {name=p19 lab=sp_n}
C {lab_wire.sym} 1160 390 0 0 {name=p20 lab=sn_n}
N 1160 200 1160 250 {}
N 1160 250 1160 300 {}
C {lab_pin.sym} 1120 80 0 0 {name=p21 lab=vp}
C {lab_pin.sym} 1120 420 0 0 {name=p22 lab=vn}
N 1120 170 1120 250 {}
N 1120 250 1120 330 {}
N 1060 250 1120 250 {}
T {1.39 times an MP0 unit's w/l, for the larger stage load} 1190 12 0 0 0.2 0.2 {}
T {5.4 um2 for 1.7 mV of Vt sigma, narrow
as the nMOS masters for a low gm/Id} 1190 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 80 0 0 {name=MKSP2 l=2u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.5204p ad=0.0708p ps=7.66u pd=0.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 170 0 0 {name=MKP2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0708p ad=0.1215p ps=0.8u pd=1.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 330 0 0 {name=MKN2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.05325p ad=0.066p ps=0.68u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 420 0 0 {name=MKSN2 l=5.4u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.0625p ad=0.05325p ps=0.74u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1440 80 1440 50 {}
N 1440 420 1440 450 {}
C {lab_pin.sym} 1440 170 0 1 {name=p23 lab=vdd}
C {lab_pin.sym} 1440 330 0 1 {name=p24 lab=vss}
N 1440 50 1440 0 {}
N 1440 450 1440 520 {}
N 1440 110 1440 140 {}
N 1440 360 1440 390 {}
C {lab_wire.sym} 1440 130 0 0 {name=p25 lab=kp_n}
C {lab_wire.sym} 1440 390 0 0 {name=p26 lab=kn_n}
N 1440 200 1440 250 {}
N 1440 250 1440 300 {}
C {lab_pin.sym} 1400 80 0 0 {name=p27 lab=vp}
C {lab_pin.sym} 1400 420 0 0 {name=p28 lab=vn}
C {lab_pin.sym} 1400 170 0 0 {name=p29 lab=y_p}
C {lab_pin.sym} 1400 330 0 0 {name=p30 lab=y_p}
T {a quarter of the inverter current} 1470 12 0 0 0.2 0.2 {}
T {a quarter of the inverter current, l as MSN} 1470 470 0 0 0.2 0.2 {}
N 1160 250 1440 250 {}
N 1440 250 1720 250 {}
N 1720 250 1920 250 {}
N 1920 250 1980 250 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 330 0 0 {name=MF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1720 330 1720 360 {}
N 1720 300 1720 250 {}
N 1720 360 1720 520 {}
C {lab_pin.sym} 1680 330 0 0 {name=p31 lab=force}
T {start force} 1640 -50 0 0 0.3 0.3 {}
T {outruns the starved pull-up} 1730 376 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 380 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
N 1920 250 1920 350 {}
N 1920 410 1920 520 {}
N -40 0 160 0 {}
N 160 0 440 0 {}
N 440 0 720 0 {}
N 720 0 1160 0 {}
N 1160 0 1440 0 {}
N 1440 0 2020 0 {}
N -40 520 160 520 {}
N 160 520 440 520 {}
N 440 520 800 520 {}
N 800 520 1160 520 {}
N 1160 520 1440 520 {}
N 1440 520 1720 520 {}
N 1720 520 1920 520 {}
N 1920 520 2020 520 {}
C {ipin.sym} 60 250 0 0 {name=p32 lab=a_p}
C {ipin.sym} 1060 250 0 0 {name=p33 lab=a_n}
C {opin.sym} 860 250 0 0 {name=p34 lab=y_p}
C {opin.sym} 1980 250 0 0 {name=p35 lab=y_n}
C {ipin.sym} -40 -160 0 0 {name=p36 lab=vp}
C {ipin.sym} -40 -130 0 0 {name=p37 lab=vn}
C {ipin.sym} -40 -100 0 0 {name=p38 lab=force}
C {iopin.sym} -40 0 0 1 {name=p39 lab=vdd}
C {iopin.sym} -40 520 0 1 {name=p40 lab=vss}
T {2x w and l of 0.3/0.13, 5.6 mV Vt sigma} 200 190 0 0 0.2 0.2 {}
T {2x w and l of 0.15/0.13, 14 mV Vt sigma} 200 300 0 0 0.2 0.2 {}
T {2x w and l of 0.15/0.13, 7.9 mV Vt sigma} 480 190 0 0 0.2 0.2 {}
T {2x w and l of 0.15/0.13, 14 mV Vt sigma} 480 300 0 0 0.2 0.2 {}
T {2x w and l of 0.3/0.13, 5.6 mV Vt sigma} 1200 190 0 0 0.2 0.2 {}
T {2x w and l of 0.15/0.13, 14 mV Vt sigma} 1200 300 0 0 0.2 0.2 {}
T {2x w and l of 0.15/0.13, 7.9 mV Vt sigma} 1480 190 0 0 0.2 0.2 {}
T {2x w and l of 0.15/0.13, 14 mV Vt sigma} 1480 300 0 0 0.2 0.2 {}
