.subckt mixer ma_p ma_n mb_p mb_n loq_p loq_n loi_p loi_n outp outn cal vbp vbn vdd vss

* cell b off in calibration
XMCALP calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCALN calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* local bias for cell b
* cell b's tail gates swing to vdd in calibration, so their charge is returned to this diode and not to vbp
XMBN vbpb vbn vss vss sg13_lv_nmos w=4u l=2u ng=4 m=1
XMBP vbpb vbpb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 m=1

* cells in opposition
XA ma_p ma_n loq_p loq_n outn outp vdd vbp vdd vss gilbert
XB mb_p mb_n loi_p loi_n outp outn calb vbpb vdd vss gilbert

* loads
* 10k alone would put the output near 0.3 V, so the loop sinks a few uA to bring it to 0.25 V
XRLP outp vss vss rppd w=2e-6 l=77e-6 b=0 m=1
XRLN outn vss vss rppd w=2e-6 l=77e-6 b=0 m=1

* common-mode loop
XCM outp outn cmo vbp vdd vss cmfb
XMSP outp cmo vss vss sg13_lv_nmos w=8u l=2u ng=8 m=1
XMSN outn cmo vss vss sg13_lv_nmos w=8u l=2u ng=8 m=1

XCWP outp vss cparasitic C=5f
XCWN outn vss cparasitic C=5f
XCWC cmo vss cparasitic C=2f
XCWB calb vss cparasitic C=2f
XCWL vbpb vss cparasitic C=5f
.ends
