Kayread sense nodes: AC response of the neutralised pair's bases during a read
.include benches/kayread_ibias_source.spice
.include benches/kayread_control_buffers.spice
.include benches/kayread_bitline.spice

* The core's blocks are placed here one by one, so that the test current can reach SN and SNR.
* The cell equals the reference, and every control is held at its level halfway through a read.
.param rref=480.2k

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VBEN vben 0 {vdd}
XIB vben 0 ibias kayread_ibias_source
VHI hi 0 {vdd}
VLO lo 0 0
XCTL vddd 0 hi hi hi hi lo hi hi en pre_n sel sae stb bal_n wl kayread_control_buffers
XBENB enb lo vddd 0 sg13g2_buf_2
XBOFF wloff lo vddd 0 sg13g2_buf_2

XBIAS vdd 0 ibias en enb vclamp vstand itail kayread_clamp_bias
XCELL vdd 0 bl sn vclamp vstand sel pre_n enb kayread_sense_path
XREFP vdd 0 blref snr vclamp vstand sel pre_n enb kayread_sense_path
XPAIR vdd 0 sn snr c1 c2 itail sae pre_n kayread_pair
* The chain loads the collectors with its inverters held, so its coupled nodes have a DC level. Its
* sense-node join sits on the supply here, since joined SN and SNR would leave nothing to sense.
XDEC vdd 0 vdd vdd c1 c2 d db sae lo stb lo kayread_decision
XREF vdd 0 blref kayread_reference
CWSN sn 0 8f
CWSNR snr 0 8f

* cell equal to the reference, unselected cells open
XBL bl 0 wl wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff kayread_bitline r0={rref}
+ r1=1G r2=1G r3=1G r4=1G r5=1G r6=1G r7=1G r8=1G r9=1G r10=1G r11=1G r12=1G r13=1G r14=1G r15=1G r16=1G r17=1G r18=1G r19=1G r20=1G r21=1G r22=1G r23=1G r24=1G r25=1G r26=1G r27=1G r28=1G r29=1G r30=1G r31=1G

* differential test current into the bases
IAC1 0 sn dc 0 ac 0.5
IAC2 0 snr dc 0 ac -0.5

.control
ac dec 20 100k 1g
let zdiff = db(v(sn) - v(snr))
meas ac z_low find zdiff at=100k
meas ac z_peak max zdiff
let peaking = z_peak - z_low
let edge = z_low - 3
meas ac pole_hz when zdiff=edge fall=1
let pole_mhz = pole_hz / 1e6
echo "pole_mhz = $&pole_mhz"
echo "peaking_db = $&peaking"
.endc
.end
