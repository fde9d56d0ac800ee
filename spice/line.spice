.subckt line in_p in_n lo_p lo_n vp vn vdd vss

* limiter
XML0 tail vp vdd vdd sg13_lv_pmos w=9.6u l=2u ng=1 m=1 ; eight MP3 units, so the larger devices below stay fast
XML1 da in_p tail vdd sg13_lv_pmos w=32u l=0.5u ng=1 m=1 ; weak inversion, its gain divides the loads' offset, 0.55 mV Vt sigma
XML2 db in_n tail vdd sg13_lv_pmos w=32u l=0.5u ng=1 m=1
XML3 da da vss vss sg13_lv_nmos w=2.7u l=2.25u ng=1 m=1 ; 6 um2 for 1.6 mV Vt sigma, the largest offset here
XML4 db db vss vss sg13_lv_nmos w=2.7u l=2.25u ng=1 m=1
XML5 lim_p vp vdd vdd sg13_lv_pmos w=4.8u l=2u ng=1 m=1 ; half the tail, so the output flips at the input crossing
XML6 lim_p da vss vss sg13_lv_nmos w=2.7u l=2.25u ng=1 m=1 ; as XML3
XML7 lim_n vp vdd vdd sg13_lv_pmos w=4.8u l=2u ng=1 m=1
XML8 lim_n db vss vss sg13_lv_nmos w=2.7u l=2.25u ng=1 m=1 ; as XML4
XC1 da vss cparasitic C=2f
XC2 db vss cparasitic C=2f
XC3 lim_p vss cparasitic C=2f
XC4 lim_n vss cparasitic C=2f

* stages
X0 lim_p lim_n s0_p s0_n vp vn vss vdd vss delaycell
X1 s0_p s0_n s1_p s1_n vp vn vss vdd vss delaycell
X2 s1_p s1_n s2_p s2_n vp vn vss vdd vss delaycell
X3 s2_p s2_n s3_p s3_n vp vn vss vdd vss delaycell
X4 s3_p s3_n s4_p s4_n vp vn vss vdd vss delaycell
X5 s4_p s4_n s5_p s5_n vp vn vss vdd vss delaycell

* tap inverters, as in the ring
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

* quad driver after the last tap
XDP1 lo_p t5_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDN1 lo_p t5_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDP2 lo_n t5_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDN2 lo_n t5_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XC5 t5_p vss cparasitic C=2f
XC6 t5_n vss cparasitic C=2f
XC7 lo_p vss cparasitic C=5f
XC8 lo_n vss cparasitic C=5f
.ends line
