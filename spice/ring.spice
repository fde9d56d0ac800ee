.subckt ring vp vn en tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n tap6_p tap6_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n vdd vss

* start force while en is low
XMFP frc en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMFN frc en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* stages, crossed once at the loop end
X0 s11_n s11_p s0_p s0_n vp vn frc vdd vss delaycell
X1 s0_p s0_n s1_p s1_n vp vn vss vdd vss delaycell
X2 s1_p s1_n s2_p s2_n vp vn vss vdd vss delaycell
X3 s2_p s2_n s3_p s3_n vp vn vss vdd vss delaycell
X4 s3_p s3_n s4_p s4_n vp vn vss vdd vss delaycell
X5 s4_p s4_n s5_p s5_n vp vn vss vdd vss delaycell
X6 s5_p s5_n s6_p s6_n vp vn vss vdd vss delaycell
X7 s6_p s6_n s7_p s7_n vp vn vss vdd vss delaycell
X8 s7_p s7_n s8_p s8_n vp vn vss vdd vss delaycell
X9 s8_p s8_n s9_p s9_n vp vn vss vdd vss delaycell
X10 s9_p s9_n s10_p s10_n vp vn vss vdd vss delaycell
X11 s10_p s10_n s11_p s11_n vp vn vss vdd vss delaycell

* tap inverters, one per output so every stage sees the same load
XTP0p t0_p s0_p vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN0p t0_p s0_p vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP0n t0_n s0_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN0n t0_n s0_n vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP1p t1_p s1_p vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN1p t1_p s1_p vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP1n t1_n s1_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN1n t1_n s1_n vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP2p t2_p s2_p vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN2p t2_p s2_p vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP2n t2_n s2_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN2n t2_n s2_n vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP3p t3_p s3_p vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN3p t3_p s3_p vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP3n t3_n s3_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN3n t3_n s3_n vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP4p t4_p s4_p vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN4p t4_p s4_p vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP4n t4_n s4_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN4n t4_n s4_n vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP5p t5_p s5_p vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN5p t5_p s5_p vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP5n t5_n s5_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN5n t5_n s5_n vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP6p t6_p s6_p vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN6p t6_p s6_p vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP6n t6_n s6_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN6n t6_n s6_n vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP7p t7_p s7_p vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN7p t7_p s7_p vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP7n t7_n s7_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN7n t7_n s7_n vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP8p t8_p s8_p vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN8p t8_p s8_p vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP8n t8_n s8_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN8n t8_n s8_n vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP9p t9_p s9_p vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN9p t9_p s9_p vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP9n t9_n s9_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN9n t9_n s9_n vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP10p t10_p s10_p vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN10p t10_p s10_p vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP10n t10_n s10_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN10n t10_n s10_n vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP11p t11_p s11_p vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN11p t11_p s11_p vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XTP11n t11_n s11_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XTN11n t11_n s11_n vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1

* a buffer pair on every tap, sized as the lines' quad drivers, so every stage sees the same load
XBP0p tap0_p t0_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN0p tap0_p t0_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP0n tap0_n t0_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN0n tap0_n t0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP1p tap1_p t1_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN1p tap1_p t1_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP1n tap1_n t1_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN1n tap1_n t1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP2p tap2_p t2_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN2p tap2_p t2_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP2n tap2_n t2_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN2n tap2_n t2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP3p tap3_p t3_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN3p tap3_p t3_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP3n tap3_n t3_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN3n tap3_n t3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP4p tap4_p t4_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN4p tap4_p t4_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP4n tap4_n t4_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN4n tap4_n t4_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP5p tap5_p t5_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN5p tap5_p t5_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP5n tap5_n t5_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN5n tap5_n t5_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP6p tap6_p t6_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN6p tap6_p t6_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP6n tap6_n t6_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN6n tap6_n t6_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP7p tap7_p t7_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN7p tap7_p t7_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP7n tap7_n t7_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN7n tap7_n t7_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP8p tap8_p t8_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN8p tap8_p t8_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP8n tap8_n t8_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN8n tap8_n t8_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP9p tap9_p t9_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN9p tap9_p t9_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP9n tap9_n t9_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN9n tap9_n t9_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP10p tap10_p t10_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN10p tap10_p t10_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP10n tap10_n t10_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN10n tap10_n t10_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP11p tap11_p t11_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN11p tap11_p t11_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP11n tap11_n t11_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN11n tap11_n t11_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XC1 t0_p vss cparasitic C=2f
XC2 t0_n vss cparasitic C=2f
XC3 t1_p vss cparasitic C=2f
XC4 t1_n vss cparasitic C=2f
XC5 t2_p vss cparasitic C=2f
XC6 t2_n vss cparasitic C=2f
XC7 t3_p vss cparasitic C=2f
XC8 t3_n vss cparasitic C=2f
XC9 t4_p vss cparasitic C=2f
XC10 t4_n vss cparasitic C=2f
XC11 t5_p vss cparasitic C=2f
XC12 t5_n vss cparasitic C=2f
XC13 t6_p vss cparasitic C=2f
XC14 t6_n vss cparasitic C=2f
XC15 t7_p vss cparasitic C=2f
XC16 t7_n vss cparasitic C=2f
XC17 t8_p vss cparasitic C=2f
XC18 t8_n vss cparasitic C=2f
XC19 t9_p vss cparasitic C=2f
XC20 t9_n vss cparasitic C=2f
XC21 t10_p vss cparasitic C=2f
XC22 t10_n vss cparasitic C=2f
XC23 t11_p vss cparasitic C=2f
XC24 t11_n vss cparasitic C=2f
XC25 tap0_p vss cparasitic C=5f
XC26 tap0_n vss cparasitic C=5f
XC27 tap1_p vss cparasitic C=5f
XC28 tap1_n vss cparasitic C=5f
XC29 tap2_p vss cparasitic C=5f
XC30 tap2_n vss cparasitic C=5f
XC31 tap3_p vss cparasitic C=5f
XC32 tap3_n vss cparasitic C=5f
XC33 tap4_p vss cparasitic C=5f
XC34 tap4_n vss cparasitic C=5f
XC35 tap5_p vss cparasitic C=5f
XC36 tap5_n vss cparasitic C=5f
XC37 tap6_p vss cparasitic C=5f
XC38 tap6_n vss cparasitic C=5f
XC39 tap7_p vss cparasitic C=5f
XC40 tap7_n vss cparasitic C=5f
XC41 tap8_p vss cparasitic C=5f
XC42 tap8_n vss cparasitic C=5f
XC43 tap9_p vss cparasitic C=5f
XC44 tap9_n vss cparasitic C=5f
XC45 tap10_p vss cparasitic C=5f
XC46 tap10_n vss cparasitic C=5f
XC47 tap11_p vss cparasitic C=5f
XC48 tap11_n vss cparasitic C=5f
.ends ring
