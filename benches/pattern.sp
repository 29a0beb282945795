Kayread pattern read: whole circuit with the sequencer in Icarus
.include circuits/kayread_core.spice
.include circuits/kayread_read_path.spice
.include benches/kayread_bitline.spice
.include benches/kayread_sequencer_drive.spice
.include benches/kayread_ibias_source.spice

.param rnb=50k

* SUPPLIES
* VDD feeds the read path alone; the sequencer and its buffers run from VDDD, the bias source from VBEN
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VBEN vben 0 {vdd}

* BIAS, CLOCK AND INPUTS
XIB vben 0 ibias kayread_ibias_source
VCLK clk_src 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
RCLK clk_src clk 1k
VRST rst_src 0 pwl(0 0 3n 0 3.1n {vdd})
RRST rst_src rst_n 1k
VENA ena_src 0 pwl(0 0 8n 0 8.1n {vdd})
RENA ena_src enable 1k
VRDE rde_src 0 pwl(0 0 518n 0 518.1n {vdd} 815n {vdd} 815.1n 0)
RRDE rde_src read_en 1k
VA0 a0_src 0 pwl(0 0 540n 0 540.1n {vdd} 580n {vdd} 580.1n 0 620n 0 620.1n {vdd} 660n {vdd} 660.1n 0 700n 0 700.1n {vdd} 740n {vdd} 740.1n 0 780n 0 780.1n {vdd})
RA0 a0_src a0 1k
VA1 a1_src 0 pwl(0 0 580n 0 580.1n {vdd} 660n {vdd} 660.1n 0 740n 0 740.1n {vdd})
RA1 a1_src a1 1k
VA2 a2_src 0 pwl(0 0 660n 0 660.1n {vdd})
RA2 a2_src a2 1k
RA3 a3 0 1k
RA4 a4 0 1k

* SEQUENCER
XSEQ vddd 0 clk rst_n enable read_en a0 a1 a2 a3 a4 en pre_n sel sae stb bal_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 valid kayread_sequencer_drive

* READ PATH AND CELLS
* 50 k, 1 M, 10 M, 200 k, 200 k, 10 M, 1 M, 50 k at addresses 0 to 7; the other cells programmed when cold and
* open when hot, so their leakage never helps a read
XDUT vdd 0 bl ibias en pre_n sel sae stb bal_n dout kayread_read_path
* The join latch is bistable with BAL_N and PRE_N both idle, as at the operating point, which was found with it
* balanced and half on. Its state there is set.
.ic v(xdut.xcore.xdec.arm)=0
XBL bl 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 kayread_bitline r0=50k r1=1Meg r2=10Meg r3=200k r4=200k r5=10Meg r6=1Meg r7=50k
+ hot_open_from=8 r8={rnb} r9={rnb} r10={rnb} r11={rnb} r12={rnb} r13={rnb} r14={rnb} r15={rnb} r16={rnb} r17={rnb} r18={rnb} r19={rnb} r20={rnb} r21={rnb} r22={rnb} r23={rnb} r24={rnb} r25={rnb} r26={rnb} r27={rnb} r28={rnb} r29={rnb} r30={rnb} r31={rnb}
CDOUT dout 0 5f

.control
save v(vdd) v(dout) v(valid) v(stb) v(bal_n) v(xdut.xcore.d) v(xdut.xcore.db)
save v(xdut.xcore.c1) v(xdut.xcore.c2) v(xdut.xcore.xdec.a1) v(xdut.xcore.xdec.a2)
tran 100p 845n
set wr_singlescale
set wr_vecnames
wrdata pattern.data v(dout) v(valid) v(stb) v(xdut.xcore.d) v(xdut.xcore.db)
let half = 0.5 * v(vdd)[0]
let coll_mv = 1000 * (v(xdut.xcore.c1) - v(xdut.xcore.c2))
let latch_mv = 1000 * (v(xdut.xcore.xdec.a2) - v(xdut.xcore.xdec.a1))

* EACH READ: COLLECTOR CHANGE AND LATCH INPUT WHEN THE LATCH FIRES
* A failed measure keeps its last value, so each edge time starts from a mark before its read.
let k = 0
while k < 8
  let t_read = 520n + 40n * k
  let t_release = 0
  let t_fire = 0
  meas tran t_release when v(bal_n)=$&half rise=1 td=$&t_read
  meas tran t_fire when v(stb)=$&half rise=1 td=$&t_read
  if t_release > t_read
    if t_fire > t_release
      meas tran coll_rel_mv find coll_mv at=$&t_release
      meas tran coll_at_fire_mv find coll_mv at=$&t_fire
      meas tran latch_in_mv find latch_mv at=$&t_fire
      let coll_fire_mv = coll_at_fire_mv - coll_rel_mv
      echo "coll_fire_mv = $&coll_fire_mv"
    else
      echo "no latch firing after the release in read $&k"
    end
  else
    echo "no release edge in read $&k"
  end
  let k = k + 1
end
.endc
.end
