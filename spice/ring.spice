.subckt ring vp vn en ring_p ring_n vdd vss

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

* output buffers from stage 6
XBP1 ring_p t6_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN1 ring_p t6_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XBP2 ring_n t6_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBN2 ring_n t6_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XC1 t6_p vss cparasitic C=2f
XC2 t6_n vss cparasitic C=2f
XC3 ring_p vss cparasitic C=5f
XC4 ring_n vss cparasitic C=5f
.ends ring
