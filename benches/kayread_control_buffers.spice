.subckt kayread_control_buffers VDDD VSS EN_IN PRE_N_IN SEL_IN SAE_IN STB_IN BAL_N_IN WL_IN EN PRE_N SEL SAE STB BAL_N WL
XBEN EN EN_IN VDDD VSS sg13g2_buf_2
XBPRE PRE_N PRE_N_IN VDDD VSS sg13g2_buf_2
XBSEL SEL SEL_IN VDDD VSS sg13g2_buf_2
XBSAE SAE SAE_IN VDDD VSS sg13g2_buf_2
XBSTB STB STB_IN VDDD VSS sg13g2_buf_2
XBBAL BAL_N BAL_N_IN VDDD VSS sg13g2_buf_2
XBWL WL WL_IN VDDD VSS sg13g2_buf_2
.ends kayread_control_buffers
