* The core's blocks are placed one by one, so that the currents into both bitlines can be sensed. Every
* control sits at its level halfway through a read. STB is low unless a deck sets stbhigh to 1, which powers
* the latch at its balance point for its gm.
.param stbhigh=0

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VBEN vben 0 {vdd}
XIB vben 0 ibias kayread_ibias_source
VHI hi 0 {vdd}
VLO lo 0 0
VSTBIN stbin 0 {stbhigh * vdd}
XCTL vddd 0 hi hi hi hi stbin hi hi en pre_n sel sae stb bal_n wl kayread_control_buffers
XBENB enb lo vddd 0 sg13g2_buf_2
XBOFF wloff lo vddd 0 sg13g2_buf_2

XBIAS vdd 0 ibias en enb vclamp vstand itail kayread_clamp_bias
XCELL vdd 0 blc sn vclamp vstand sel pre_n enb kayread_sense_path
XREFP vdd 0 blrefc snr vclamp vstand sel pre_n enb kayread_sense_path
XPAIR vdd 0 sn snr c1 c2 itail sae pre_n kayread_pair
* The chain loads the collectors with its inverters held, so its coupled nodes have a DC level. Its
* sense-node join sits on the supply here, since joined SN and SNR would leave nothing to sense.
XDEC vdd 0 vdd vdd c1 c2 d db sae lo stb lo kayread_decision
XREF vdd 0 blref kayread_reference
CWSN sn 0 8f
CWSNR snr 0 8f

* CURRENTS INTO THE TWO BITLINES
VIBL blc bl 0
VIREF blrefc blref 0

XBL bl 0 wl wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff kayread_bitline r0={rcell}
+ r1={rnb} r2={rnb} r3={rnb} r4={rnb} r5={rnb} r6={rnb} r7={rnb} r8={rnb} r9={rnb} r10={rnb} r11={rnb} r12={rnb} r13={rnb} r14={rnb} r15={rnb} r16={rnb} r17={rnb} r18={rnb} r19={rnb} r20={rnb} r21={rnb} r22={rnb} r23={rnb} r24={rnb} r25={rnb} r26={rnb} r27={rnb} r28={rnb} r29={rnb} r30={rnb} r31={rnb}

* STANDING SINK COPY
* A copy of the 3 um by 30 um sink on the same VSTAND, its gate stepped by 1 mV either way for gm/Id.
VSD sd 0 0.25
ESG sgx 0 vstand 0 1
VSTEP sg sgx dc 0
XMSC sd sg 0 0 sg13_lv_nmos w=3u l=30u ng=1
