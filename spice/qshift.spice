.subckt qshift vdd vss ip in qp qn ref bitclk en cal code0 code1 code2 code3 code4 code5 code6 clear dout

* references
xbias vbp vbn vdd vss bias
xdecap_p vbp vdd cap_cmim w=12e-6 l=12e-6 m=1 ; holds vbp while tails switch
xdecap_n vbn vss cap_cmim w=12e-6 l=12e-6 m=1

* loop
xpfd ref ring_p en up upb dn dnb vdd vss pfd
xpump up upb dn dnb icp vbn vtune vdd vss chargepump
xfilter vtune knee en vdd vss loopfilter

* ring, lines and trim
xcore vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n ring_p ring_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n dac_i dac_q vn_dac icp knee vdd vss core
xdac code0 code1 code2 code3 code4 code5 code6 vn_dac dac_i dac_q vdd vss dac

* calibration source and input switches
xsine ring_p ring_n cal csp csn vdd vss calsine
xmux ip in qp qn csp csn cal ma_p ma_n mb_p mb_n li_p li_n lq_p lq_n vdd vss calmux

* detector
xmixer ma_p ma_n mb_p mb_n loq_p loq_n loi_p loi_n mix_p mix_n cal vbp vbn vdd vss mixer
xaverager mix_p mix_n cmp_p cmp_n cal clear vdd vss averager
xcomparator cmp_p cmp_n bitclk dout vbp vbn vdd vss comparator

* wiring between blocks, estimated from the floorplan
xw1 ring_p vss cparasitic c=8f
xw2 ring_n vss cparasitic c=8f
xw3 loi_p vss cparasitic c=6f
xw4 loi_n vss cparasitic c=6f
xw5 loq_p vss cparasitic c=6f
xw6 loq_n vss cparasitic c=6f
xw7 mix_p vss cparasitic c=5f
xw8 mix_n vss cparasitic c=5f
xw9 vtune vss cparasitic c=5f
xw10 li_p vss cparasitic c=4f
xw11 li_n vss cparasitic c=4f
xw12 lq_p vss cparasitic c=4f
xw13 lq_n vss cparasitic c=4f
xw14 dac_i vss cparasitic c=4f
xw15 dac_q vss cparasitic c=4f
.ends qshift
