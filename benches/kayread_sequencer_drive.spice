.subckt kayread_sequencer_drive VDDD VSS CLK RST_N ENABLE READ_EN A0 A1 A2 A3 A4 EN PRE_N SEL SAE STB BAL_N
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 VALID

* CLOCK RECEIVER
* The clock reaches the sequencer 85 ps after its rising half-supply crossing and 91 ps after its falling one:
* the delay of the kit's sg13g2_buf_2 at slow, driven through the benches' 1 kOhm from a 100 ps edge (own run
* at each corner: 50 to 91 ps). The slow delay stands at every corner, which can only lengthen the access
* time. The buffer's transistors here cost half of a bench's timesteps, most of them in the wake-up's 100 clocks.
ACLKIN [CLK] [clk_d] clock_in
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=85p fall_delay=91p

* INPUT BRIDGES
AIN [RST_N ENABLE READ_EN A4 A3 A2 A1 A0]
+ [rst_n_d enable_d read_en_d a4_d a3_d a2_d a1_d a0_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* SEQUENCER
* Ports map in Verilog order, inputs then outputs, and each bus MSB first.
ASEQ [clk_d rst_n_d enable_d read_en_d a4_d a3_d a2_d a1_d a0_d]
+ [en_d pre_n_d sel_d sae_d stb_d bal_n_d
+ wl31_d wl30_d wl29_d wl28_d wl27_d wl26_d wl25_d wl24_d
+ wl23_d wl22_d wl21_d wl20_d wl19_d wl18_d wl17_d wl16_d
+ wl15_d wl14_d wl13_d wl12_d wl11_d wl10_d wl9_d wl8_d
+ wl7_d wl6_d wl5_d wl4_d wl3_d wl2_d wl1_d wl0_d
+ valid_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kayread_sequencer.vvp"] delay=1p

* OUTPUT BRIDGES
AOUT [en_d pre_n_d sel_d sae_d stb_d bal_n_d
+ wl0_d wl1_d wl2_d wl3_d wl4_d wl5_d wl6_d wl7_d
+ wl8_d wl9_d wl10_d wl11_d wl12_d wl13_d wl14_d wl15_d
+ wl16_d wl17_d wl18_d wl19_d wl20_d wl21_d wl22_d wl23_d
+ wl24_d wl25_d wl26_d wl27_d wl28_d wl29_d wl30_d wl31_d
+ valid_d]
+ [en_a pre_n_a sel_a sae_a stb_a bal_n_a
+ wl0_a wl1_a wl2_a wl3_a wl4_a wl5_a wl6_a wl7_a
+ wl8_a wl9_a wl10_a wl11_a wl12_a wl13_a wl14_a wl15_a
+ wl16_a wl17_a wl18_a wl19_a wl20_a wl21_a wl22_a wl23_a
+ wl24_a wl25_a wl26_a wl27_a wl28_a wl29_a wl30_a wl31_a
+ valid_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* OUTPUT BUFFERS
XBUFEN EN en_a VDDD VSS sg13g2_buf_2
XBUFPRE_N PRE_N pre_n_a VDDD VSS sg13g2_buf_2
XBUFSEL SEL sel_a VDDD VSS sg13g2_buf_2
XBUFSAE SAE sae_a VDDD VSS sg13g2_buf_2
XBUFSTB STB stb_a VDDD VSS sg13g2_buf_2
XBUFBAL_N BAL_N bal_n_a VDDD VSS sg13g2_buf_2
XBUFWL0 WL0 wl0_a VDDD VSS sg13g2_buf_2
XBUFWL1 WL1 wl1_a VDDD VSS sg13g2_buf_2
XBUFWL2 WL2 wl2_a VDDD VSS sg13g2_buf_2
XBUFWL3 WL3 wl3_a VDDD VSS sg13g2_buf_2
XBUFWL4 WL4 wl4_a VDDD VSS sg13g2_buf_2
XBUFWL5 WL5 wl5_a VDDD VSS sg13g2_buf_2
XBUFWL6 WL6 wl6_a VDDD VSS sg13g2_buf_2
XBUFWL7 WL7 wl7_a VDDD VSS sg13g2_buf_2
XBUFWL8 WL8 wl8_a VDDD VSS sg13g2_buf_2
XBUFWL9 WL9 wl9_a VDDD VSS sg13g2_buf_2
XBUFWL10 WL10 wl10_a VDDD VSS sg13g2_buf_2
XBUFWL11 WL11 wl11_a VDDD VSS sg13g2_buf_2
XBUFWL12 WL12 wl12_a VDDD VSS sg13g2_buf_2
XBUFWL13 WL13 wl13_a VDDD VSS sg13g2_buf_2
XBUFWL14 WL14 wl14_a VDDD VSS sg13g2_buf_2
XBUFWL15 WL15 wl15_a VDDD VSS sg13g2_buf_2
XBUFWL16 WL16 wl16_a VDDD VSS sg13g2_buf_2
XBUFWL17 WL17 wl17_a VDDD VSS sg13g2_buf_2
XBUFWL18 WL18 wl18_a VDDD VSS sg13g2_buf_2
XBUFWL19 WL19 wl19_a VDDD VSS sg13g2_buf_2
XBUFWL20 WL20 wl20_a VDDD VSS sg13g2_buf_2
XBUFWL21 WL21 wl21_a VDDD VSS sg13g2_buf_2
XBUFWL22 WL22 wl22_a VDDD VSS sg13g2_buf_2
XBUFWL23 WL23 wl23_a VDDD VSS sg13g2_buf_2
XBUFWL24 WL24 wl24_a VDDD VSS sg13g2_buf_2
XBUFWL25 WL25 wl25_a VDDD VSS sg13g2_buf_2
XBUFWL26 WL26 wl26_a VDDD VSS sg13g2_buf_2
XBUFWL27 WL27 wl27_a VDDD VSS sg13g2_buf_2
XBUFWL28 WL28 wl28_a VDDD VSS sg13g2_buf_2
XBUFWL29 WL29 wl29_a VDDD VSS sg13g2_buf_2
XBUFWL30 WL30 wl30_a VDDD VSS sg13g2_buf_2
XBUFWL31 WL31 wl31_a VDDD VSS sg13g2_buf_2
XBUFVALID VALID valid_a VDDD VSS sg13g2_buf_2
.ends
