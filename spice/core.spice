.subckt core vtune en vbp li_p li_n lq_p lq_n loi_p loi_n loq_p loq_n ring_p ring_n dac_i dac_q vn_dac icp knee vdd vss

XTUNE vtune en vbp vp_ring vn_ring vp_li dac_i vp_lq dac_q vn_dac icp knee vdd vss tuning
XRING vp_ring vn_ring en ring_p ring_n vdd vss ring
XLI li_p li_n loi_p loi_n vp_li dac_i vdd vss line
XLQ lq_p lq_n loq_p loq_n vp_lq dac_q vdd vss line

.ends core

