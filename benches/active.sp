Kayread active current: continuous reads at 25 MHz
.include circuits/kayread_core.spice
.include circuits/kayread_read_path.spice
.include benches/kayread_bitline.spice
.include benches/kayread_ibias_source.spice
.include benches/kayread_sequencer_drive.spice
.param rnb=50k

* SUPPLIES
* VDD feeds the read path alone; the sequencer and its buffers run from VDDD, the bias source from VBEN
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VBEN vben 0 {vdd}
XIB vben 0 ibias kayread_ibias_source

* CLOCK AND SEQUENCER INPUTS
VCLK clk_src 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
RCLK clk_src clk 1k
VRST rst_src 0 pwl(0 0 3n 0 3.1n {vdd})
RRST rst_src rst_n 1k
VENA ena_src 0 pwl(0 0 8n 0 8.1n {vdd})
RENA ena_src enable 1k
VRDE rde_src 0 pwl(0 0 518n 0 518.1n {vdd})
RRDE rde_src read_en 1k
VA0 a0_src 0 pwl(0 0 540n 0 540.1n {vdd} 580n {vdd} 580.1n 0 620n 0 620.1n {vdd})
RA0 a0_src a0 1k
RA1 a1 0 1k
RA2 a2 0 1k
RA3 a3 0 1k
RA4 a4 0 1k

* SEQUENCER
XSEQ vddd 0 clk rst_n enable read_en a0 a1 a2 a3 a4 en pre_n sel sae stb bal_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 valid kayread_sequencer_drive

* READ PATH AND CELLS
* reads of 50 k, 1 M, 50 k, 1 M, each state after the other
XDUT vdd 0 bl ibias en pre_n sel sae stb bal_n dout kayread_read_path
* The join latch is bistable with BAL_N and PRE_N both idle, as at the operating point, which was found with it
* balanced and half on. Its state there is set.
.ic v(xdut.xcore.xdec.arm)=0
XBL bl 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 kayread_bitline r0=50k r1=1Meg
+ r2={rnb} r3={rnb} r4={rnb} r5={rnb} r6={rnb} r7={rnb} r8={rnb} r9={rnb} r10={rnb} r11={rnb} r12={rnb} r13={rnb} r14={rnb} r15={rnb} r16={rnb} r17={rnb} r18={rnb} r19={rnb} r20={rnb} r21={rnb} r22={rnb} r23={rnb} r24={rnb} r25={rnb} r26={rnb} r27={rnb} r28={rnb} r29={rnb} r30={rnb} r31={rnb}
CDOUT dout 0 5f

.control
save i(vdd) v(valid) v(dout)
tran 100p 690n
set wr_singlescale
set wr_vecnames
wrdata active.data i(vdd) v(valid)
.endc
.end
