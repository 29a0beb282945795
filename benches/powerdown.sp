Kayread power-down current: one read, then EN low for 1.2 us
.include circuits/kayread_core.spice
.include circuits/kayread_read_path.spice
.include benches/kayread_bitline.spice
.include benches/kayread_ibias_source.spice
.include benches/kayread_control_buffers.spice

.param rnb=50k

* SUPPLIES
* VDD feeds the read path alone; the control buffers run from VDDD, the bias source from VBEN
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VBEN vben 0 {vdd}
XIB vben 0 ibias kayread_ibias_source

* CONTROLS ON THE SEQUENCER'S TIMING, THROUGH THE KIT'S BUFFERS
* one read of cell 0 from 200 ns, then power-down from 260 ns
VEN en_in 0 pwl(0 0 10n 0 10.1n {vdd} 260n {vdd} 260.1n 0)
VPRE pre_in 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 202.5n 0 202.6n {vdd})
VSEL sel_in 0 pwl(0 0 200n 0 200.1n {vdd} 240n {vdd} 240.1n 0)
VSTB stb_in 0 pwl(0 0 235n 0 235.1n {vdd} 237.5n {vdd} 237.6n 0)
VBAL bal_in 0 pwl(0 0 212.5n 0 212.6n {vdd} 237.5n {vdd} 237.6n 0)
XCTL vddd 0 en_in pre_in sel_in en_in stb_in bal_in sel_in en pre_n sel sae stb bal_n wl0 kayread_control_buffers
* the unselected word lines are held low by their drivers
XBOFF wloff 0 vddd 0 sg13g2_buf_2

* READ PATH AND CELLS
* every cell programmed, so each access device leaks at the full bitline voltage while reading
XDUT vdd 0 bl ibias en pre_n sel sae stb bal_n dout kayread_read_path
* The join latch is bistable with BAL_N and PRE_N both idle, as at the operating point, which was found with it
* balanced and half on. Its state there is set.
.ic v(xdut.xcore.xdec.arm)=0
XBL bl 0 wl0 wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff kayread_bitline r0=50k
+ r1={rnb} r2={rnb} r3={rnb} r4={rnb} r5={rnb} r6={rnb} r7={rnb} r8={rnb} r9={rnb} r10={rnb} r11={rnb} r12={rnb} r13={rnb} r14={rnb} r15={rnb} r16={rnb} r17={rnb} r18={rnb} r19={rnb} r20={rnb} r21={rnb} r22={rnb} r23={rnb} r24={rnb} r25={rnb} r26={rnb} r27={rnb} r28={rnb} r29={rnb} r30={rnb} r31={rnb}
CDOUT dout 0 5f

.control
save i(vdd) v(en)
tran 100p 1.5u
set wr_singlescale
set wr_vecnames
wrdata powerdown.data i(vdd) v(en)
.endc
.end
