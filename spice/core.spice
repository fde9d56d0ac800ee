.subckt core vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n tap6_p tap6_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n dac_i dac_q vn_dac icp knee vdd vss

XTUNE vtune en vbp vp_ring vn_ring vp_li dac_i vp_lq dac_q vn_dac icp knee vdd vss tuning
XRING vp_ring vn_ring en tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n tap6_p tap6_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n vdd vss ring
XLI li_p li_n loi_p loi_n vp_li dac_i vdd vss line
XLQ lq_p lq_n loq_p loq_n vp_lq dac_q vdd vss line

.ends core

