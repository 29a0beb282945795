Kayread balance: clamp currents with the cell equal to the reference
.include circuits/kayread_core.spice
.include circuits/kayread_read_path.spice
.include benches/kayread_bitline.spice
.include benches/kayread_ibias_source.spice
.include benches/kayread_control_buffers.spice

* rref is the reference's rhigh at the corner, as measured on its own at that corner
.param rref=480.2k

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VBEN vben 0 {vdd}
XIB vben 0 ibias kayread_ibias_source

VEN en_in 0 {vdd}
VPRE pre_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 4.5n 0 4.6n {vdd})
VSEL sel_in 0 pwl(0 0 2n 0 2.1n {vdd})
VSTB stb_in 0 0
VBAL bal_in 0 pwl(0 0 14.5n 0 14.6n {vdd})
XCTL vddd 0 en_in pre_in sel_in en_in stb_in bal_in sel_in en pre_n sel sae stb bal_n wl0 kayread_control_buffers
XBOFF wloff 0 vddd 0 sg13g2_buf_2

* open neighbours, so that no leakage stands between the two paths
XDUT vdd 0 bl ibias en pre_n sel sae stb bal_n dout kayread_read_path
* The join latch is bistable with BAL_N and PRE_N both idle, as at the operating point, which was found with it
* balanced and half on. Its state there is set.
.ic v(xdut.xcore.xdec.arm)=0
XBL bl 0 wl0 wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff kayread_bitline r0={rref}
+ r1=1G r2=1G r3=1G r4=1G r5=1G r6=1G r7=1G r8=1G r9=1G r10=1G r11=1G r12=1G r13=1G r14=1G r15=1G r16=1G r17=1G r18=1G r19=1G r20=1G r21=1G r22=1G r23=1G r24=1G r25=1G r26=1G r27=1G r28=1G r29=1G r30=1G r31=1G

.control
save v(xdut.xcore.sn) v(xdut.xcore.snr) v(vdd)
tran 100p 37n
let drop_cell = v(vdd) - v(xdut.xcore.sn)
let drop_ref = v(vdd) - v(xdut.xcore.snr)
meas tran drop_cell_v find drop_cell at=37n
meas tran drop_ref_v find drop_ref at=37n
let ratio_pct = 100 * (drop_cell_v / drop_ref_v - 1)
echo "current_mismatch_pct = $&ratio_pct"
.endc
.end
