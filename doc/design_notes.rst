Design notes
============

These notes keep each design failure met on the way to the read path as it stands, with its cause and the
fix that the circuit now carries. Figures name the bench, the corner, the commit of the run that made them
and the view. Runs before the core was drawn are on schematic transistors, with the corners and mismatch of
signoff/kayread.toml. Runs marked as hand runs are decks that signoff wrote, rerun by hand with more nodes
saved or with a DC analysis in place of the transient.

Bias and sense paths
--------------------

- **Twin moved the clamp.** The twin that feeds the PMOS mirror first shared the replica's source resistor,
  so the mirror's drain voltage moved the replica current and VCLAMP with it. The twin now has its own
  238 kOhm, and its drain voltage hardly moves its current.
- **Twin leaked in power-down.** With VCLAMP pulled low the twin still leaked about 260 nA at the fast
  corner into the PMOS mirror. A series switch on EN now opens it.
- **Dummy bitline did not track.** A MIM dummy follows the capacitor corner while the bitline's wire does
  not, and BLREF gained or lost 9%, which put the slow trip at 556 kOhm instead of about 698 kOhm. The dummy
  is now a wire estimate of 313 fF beside the 31 dummy access drains.
- **Collector history.** The collectors kept the last decision through the deselect gap, and with about
  0.3 pF on the loads they needed most of a read to forget it. A PMOS joins C1 and C2 during precharge.

Pair
----

- **Floating emitter.** With SAE low the common emitter floated, and when SAE rose the 64 base-emitter
  junctions had to be recharged by up to 0.75 V at slow, which took the whole read and pulled the bases down
  by 70 mV. A keeper holds the pair at 1 to 2% of its current while SAE is low.
- **Tail ratio.** The tail runs at 0.3 to 0.8 V of drain against the master's 0.2 V, and this kit's NMOS
  gains about 10% of current per 0.2 V even at long L, so the ratio is set below the nominal one.
- **Bias-line kick.** The switch edge at the tail source couples into ITAIL through the tail gate, so the
  tail gate is kept as small as its current allows.
- **Collector pole.** At 10 uA on 30 kOhm the collectors held only 46% of their final differential at STB
  at slow (settle bench, commit 4c90324). The pair now runs 20 uA on 15 kOhm, which keeps gm·Rc and halves
  the pole. The settle bench at slow then gave 61.4% at the collectors and 72.2%
  at the bases (commit 9c26016).

Squarer
-------

- **Restart every read.** With SAE pulsed each read, the pair and squarer restarted from their idle state,
  and the squarer's own transient moved the slow trip from about 691 kOhm at zero base differential to over
  800 kOhm (hand runs of the trip read at slow, tree of commit 7898709). SAE now stays high for as long as the path is enabled, and the sequencer raises it at the end
  of the wake-up.
- **Restorer offset.** A plain sink ratioed from ISQ left the first gain stage switching 55 mV above P at
  slow, and a plain inverter after it switched 20 mV away from its input's midpoint, each about 1 mV at the
  bases (hand DC runs at slow, before commit 4c90324). Both gain stages now copy a replica branch whose gate sits at P, so each is balanced exactly when
  its input equals the replica.
- **Idle pull-up leaked.** The PMOS that holds O high while SAE is low leaked 80 nA at the fast corner with
  L = 0.5 um, which shifted O by 1.7 mV (hand DC run at fast, before commit 4c90324). It is 2 um long
  now.
- **Back stages too slow.** At 0.7 uA the gain stages took most of the read to swing across the rail, so
  the latch sampled the decision of an earlier moment of the read. One slow mismatch sample tripped at
  1642 kOhm (trip bench at slow, 3 samples, commit 4c90324). They ran at 1.4 uA from commit 4e026ba and
  run at 2.8 uA now.
- **Input stage too slow.** The inputs were W/L 0.5 (2 um by 4 um), which kept headroom but gave a third of
  the gm. In a 761 kOhm read of typical sample 7 (trip bench deck rerun by hand, commit 4e026ba) the
  collectors crossed at 18 ns, O crossed P at 25.5 ns, the first gain stage at 33 ns, and D changed only at 37.5 ns, after STB.
  W/L 8 at the same 8 um² leaves the inputs 0.1 V of drain at slow and brought the trip spread at typical
  over 8 seeds from 424 to 764 kOhm down to 422 to 609 kOhm (trip bench, commit 9c26016).

Balanced squarer
----------------

The continuous squarer of the first cut needed 9 to 10 ns after its first stage crossed balance before D
moved, so the latch took a decision formed earlier in the read, and a slow trip read of 914 kOhm flipped
after STB. We replaced it by a squarer that is held balanced while the pair settles and released 2.5 ns
before STB. This is a change of structure, not a fourth sizing of the old squarer.

- **Held balance.** O is joined to P, and both gain stages to their replica node Q, while BAL_N is low. The
  sequencer has a new output, BAL_N, low while sensing and high from the clock before STB to the end of the
  read. Each stage then starts at its own threshold and sees only the last few nanoseconds of the collector
  differential, so neither the early bitline transient nor the previous read reaches the decision.
- **Output inverter decided while held.** With G held at Q (0.43 V at slow) a plain inverter after it
  already read G as low, and D rose 0.23 ns after release whatever the collectors said (squarer bench at
  slow, hand run on the tree of commit 99c5469). H is now coupled to G through a 19 fF MIM and shorted to its
  own input while held, so it starts at its own threshold.
- **K near its own threshold.** K, a copy of H, rested anywhere from 0.44 to 0.96 V at fast, and the kick
  of the balance switches on H (+50 mV) held D high for 2 ns before DB won (squarer bench at fast, hand
  run). K now switches well above the level at which H is held, and the two NOR gates that drive D and DB
  switch well below it, so both outputs stay low until H has left that level.
- **Switches fought the idle levels.** With the balance switches closed while idle, the idle pull-up on G
  fought the pull-down on R through them. BAL_N is high outside sensing, and X is pulled high while idle
  so that H cannot rest at its threshold in power-down.
- **Floating X in the sweep.** Released, X has no DC path but leakage, and the operating point failed in 1
  to 2 of 30 samples. The squarer bench starts its sweep from a .nodeset at half the supply.
- **More current did not pay.** Doubling the gain stages' current gave 2.32 ns at fast against 2.17 ns and
  cost 8 uA, so it was kept out.

The squarer bench (±15 mV collector steps, release to D and DB after the opposite decision) gives 1.46 ns
at slow, where the plan sets 2 ns, and 1.78, 2.18, 1.54 and 2.68 ns at typical, fast, skew_sf and skew_fs
(schematic squarer, tree of commit 46a4a7b). The first stage's threshold, one collector against the
midpoint, has a sigma of 1.49 mV at slow and 1.56 mV at fast over the 30 locked seeds, against the 1 mV of
the plan. Drawn and extracted it gives 1.01 and 1.04 mV (CI run of commit 168584f). The drawn input pair and
load are split into single-finger devices, and each extracted device draws its own mismatch. We have not
checked whether the kit scales the mismatch of one multi-finger device by its whole area, so the schematic
figure may be the pessimistic one. The row stays on signoff/pending with the extracted figure.

Trip at slow after the change (trip bench, 30 locked seeds, schematic, tree of commit 99c5469): 577 to
839 kOhm, 2 samples over 800 kOhm, sigma 65 kOhm, against 584 to 917 kOhm with 3 over before. The base
differential at the flip has a sigma of 0.95 mV, against 1.06 mV before. The squarer's 1.5 mV a collector is
about 0.37 mV at the bases at a pair gain near 8, and after the pair's own 0.50 mV it is now the largest
term. The row stays on signoff/pending with this figure.

Drawn core
----------

The five leaf blocks of the core are drawn by layout/draw.py from the kit's PCells and its fixed npn13G2
cell, and each has its own configuration of kind analog in signoff/ that runs DRC, LVS, extraction and one
row on the block alone. The main configuration simulates the drawn blocks from their extracted netlists,
with capacitance only.

- **Pair gain at fast.** On 15 kOhm loads the pair's gain gm·Rc was 4.495 at fast, under the plan's 4.5
  (pair_gain bench, schematic and extracted alike, before commit 1a1044b). The loads are 15.5 kOhm now,
  which leaves the tail current and the active current as they were.
- **Bus capacitance.** With straight buses the extracted capacitances of the two bases and the two
  collectors differed by up to 12%. The buses of each pair now swap tracks at the centre of the array,
  and B1 and B2 extract at 41.3 and 41.0 fF, C1 and C2 at 34.5 and 34.6 fF.
- **Sides coupled in the pair.** With the two base straps of a gap 0.6 um apart and the two base buses
  0.4 um apart, the extracted B1 took 48 fF from B2, and C1 47 fF from C2, which a differential signal
  sees twice. The sense-node pole at slow fell from 13.8 MHz on schematic blocks to 9.7 MHz, and the
  settled fraction at slow from 74.1% to 63.7% (sense_ac and settle benches, commit b53c026). The straps
  are 1.7 um apart now and the two tracks of each bus 2 um apart, which halves both couplings (23.5 and
  23.8 fF) and gives 10.95 MHz and 67.2% (commit e7ab183). Each base still carries about 45 fF to VSS and
  13 fF to the emitter from the buses over the array, so neither figure is back at its schematic value.
- **Well tap left open.** Longer load bars moved the VDD strap above the equaliser's ntap1, and LVS found
  its NWell on a net of its own. A Metal1 riser now joins the tap to the strap.
- **Small drain pads.** The first drawn latch had four Metal1 minimum-area errors (M1.d) on narrow drains.
  Each drain has a pad now.
- **Probe by device name.** The pattern bench measured the tail current through the tail device's name,
  which the extracted pair does not keep, and its runs at fast and skew_fs gave no figure. The probe is
  gone. The last figure, 19.77 uA in the first read and 19.89 uA in the eighth, is from the pattern bench
  at typical on schematic blocks (tree of commit 99c5469).

One trip read at slow with mismatch off takes 3.4 s of one thread on schematic blocks and 5.3 s with the
clamp bias, sense paths, pair and latch extracted, 1.6 times as long. Both searches took 7 reads and found
686.7 and 688.8 kOhm (trip bench, slow, signoff sim with and without --schematic, commit 0ff76c2).

Trip over 300 samples
---------------------

`make trip-300` runs the trip bench at slow over 300 mismatch samples. On commit 46a4a7b (clamp bias, sense
paths, pair and latch extracted, squarer and reference from their schematics) it gave a mean of 701.0 kOhm,
a sigma of 84.8 kOhm (11.5% in conductance), a worst sample of 1001.8 kOhm and 40 samples over 800 kOhm.
The base differential at the flip has a sigma of 1.01 mV. The run took 36 minutes on 8 cores.

Crossings
---------

`make crossings` runs each block's shortest bench, and the access bench of the whole path, at the crossings
of the ranges from crossings/kayread_crossings.toml, which is kept out of signoff/ so that CI does not run
it. The corners are slow process hot (ss, 1.14 V, 125 C), fast process cold (ff, 1.32 V, -40 C), fast
process at the low supply (ff, 1.14 V, 125 C), and the resistors, capacitors and bipolars at one extreme
with the MOS at the other (wcs with ff, bcs with ss, both at 1.2 V and 27 C). The run on commit a99f477
(drawn blocks extracted, after the later strobe, the new squarer and the stacked latch writes) took 8 min 34 s
on 8 cores and ended SIGNOFF FAIL with the same two rows missed as on commit e7ab183.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst at the crossings
     - where
   * - bitline level (clamp_level)
     - 0.22 to 0.28 V
     - 0.286 V
     - slow process hot
   * - pair gain (pair_gain)
     - at least 4.5
     - 4.23
     - fast process at 1.14 V
   * - sense-node drop (sense_drop)
     - at most 60 mV
     - 52.3 mV
     - slow process hot
   * - latch write (latch_write)
     - at most 1 ns
     - 0.41 ns
     - slow process hot
   * - access time, 200 kOhm and 1 MOhm
     - at most 40 ns
     - 37.61 ns
     - slow process hot
   * - squarer decision (printed only)
     - 2 ns at slow
     - 2.97 ns
     - slow process hot

The whole read path still reads in time at every crossing. The bitline sits 6 mV over the plan's window when
the replica's NMOS is slow and hot, and the pair's gain falls under 4.5 when the supply is low at 125 C,
because the tail current and with it the collector drop are smaller there. Neither is mended yet, and both
stay on signoff/pending with these figures. At slow process hot the squarer takes 2.97 ns after release
(3.50 ns before the new squarer), inside the 5 ns that the latch leaves before STB falls.

Read-path model
---------------

The model (model/kayread_model.py) is the read path reduced to the equations below, with every parameter
taken from block runs that the model bench (python3 -m model.bench, bench model of signoff/kayread.toml)
makes at the corner that sign-off sets, through the corner's own header and cells, so that the drawn blocks
are simulated extracted. The bench writes no cache and reads no other bench's result.

- **Trip (T).** R_trip = V_cell(R_trip) / (I_ref - I_leak). V_cell is the clamp level less the access drop,
  interpolated in cell conductance between five DC points of the front end held in a read (200 k, 300 k,
  450 k, 650 k and 1 M, model/decks/front_end_dc.sp). I_ref is the reference path's current and I_leak the
  current into the bitline that does not pass the selected cell.
- **Final differential (D).** dV_final(R) = R_T (V_cell / R + I_leak - I_ref), with R_T the slope of the
  base differential against the cell current between the outer DC points.
- **At the release (S).** dV_rel = s dV_final, where s is the fraction of the held collector differential
  that the collectors carry when BAL_N releases the squarer, after the worst preceding read. It comes from
  two reads of the whole read path held selected to 192 ns (model/decks/two_reads.sp): 1 M after 50 k, and
  200 k after 10 M. The base differential at STB is printed beside it.
- **Offset (O).** sigma_os^2 is the sum of one term a group of devices, each input-referred at the release
  (model/sensitivity.py). The pair term is sqrt(2) V_T 0.10 / sqrt(32), for the kit's 10% area spread per
  npn13G2. Every other term comes from reads of the whole read path at the transistor trip with mismatch off:
  a nominal read, a read 1% of cell resistance above it, and one read for each perturbed device. A MOS is
  perturbed by 1 mV in series with its gate (sink, clamp, squarer input, the R stage and the G stage), a
  load resistor by 0.5% of its length (sense load and collector load), and the neutralisers by 2% more
  capacitance on one side. The cell side of the front end is perturbed in a renamed copy of the sense path
  placed for the cell alone. The change of C1 - C2 at release over the pair gain, per mV or per %, is the
  device's sensitivity. A squarer device acts after the release, so it is read on the G output at the
  delay where the 1% read has moved G 20 mV further than the nominal read, about where such a read
  decides, and referred to the collectors by that read. Each sensitivity is multiplied by the kit's sigma
  of the devices that it stands for, a matched partner at the ratio of the two gm: for the MOS delvto,
  factuo, dw and dl of the kit's mismatch library, taken in through gm/Id held in a read at the trip
  (model/decks/operating_point.sp), for rppd and rhigh the sheet, width and length terms of the kit's
  resistor mismatch. The reference rhigh counts at the slope of 1% of cell conductance. The latch and the
  buffers are not counted (see the offset budget).
- **Noise (N).** sigma_n is the collector noise of the front end and pair frozen halfway through a read at
  the trip (model/decks/front_end_noise.sp), integrated from 10 kHz to 1 GHz and divided by gm·Rc. ngspice
  has no periodic noise analysis, so this is an estimate. Below 10 kHz we count the noise as offset.
- **Failure (F).** P_fail = Phi(-dV_rel / sqrt(sigma_os^2 + sigma_n^2)) for the 200 kOhm and the 1 MOhm
  edge, and fail_ppm is the worse of the two.

The same bench runs the transistor trip search of the trip bench (tools/trip_search.py) with mismatch off
and prints trip_error_pct, the model's trip against it.

In the CI run of commit a99f477 (drawn blocks extracted, the reference and the core wiring from their
schematics) the model gave the figures below. The last trip column is the trip bench's sigma over the 30
locked seeds in the same run, with everything on.

.. list-table::
   :header-rows: 1

   * - corner
     - model trip (kOhm)
     - transistor trip (kOhm)
     - error
     - offset sigma at release (mV)
     - noise sigma (mV)
     - 1 M margin at release (mV)
     - 1 M settled at release
     - model trip sigma (kOhm)
     - trip sigma, 30 seeds (kOhm)
     - fail, 1.14 V (ppm)
   * - typical
     - 480.6
     - 476.6
     - 0.84%
     - 1.05
     - 0.17
     - 6.00
     - 58.1%
     - 44.9
     - 37.9
     - 0.0219
   * - slow
     - 698.5
     - 682.0
     - 2.42%
     - 0.82
     - 0.14
     - 2.58
     - 53.8%
     - 67.6
     - 63.1
     - 927
   * - fast
     - 287.7
     - 295.0
     - 2.48%
     - 1.43
     - 0.22
     - 12.00
     - 59.4%
     - 26.4
     - 22.5
     - 0.339
   * - skew_sf
     - 558.9
     - 557.3
     - 0.30%
     - 0.89
     - 0.15
     - 4.54
     - 61.4%
     - 49.9
     - 40.1
     - 0.224
   * - skew_fs
     - 383.7
     - 366.8
     - 4.62%
     - 1.46
     - 0.20
     - 8.25
     - 52.2%
     - 41.6
     - 44.9
     - 0.0095

At fast the 200 kOhm edge is the worse one (7.58 mV of margin), elsewhere the 1 MOhm edge. The failure
column is the run at 1.14 V, which differs from the corner's own supply at typical and fast only. The
largest trip error is at skew_fs, where the transistor trip sits 4.6% under the model's.

- **Offset at release against the transistor spread.** The model's trip sigma is the offset at release over
  the release slope per 1% of conductance, from the same perturbed reads. Against the trip bench's spread
  over the 30 locked seeds it is 7% high at slow and 7% low at skew_fs, inside the 20% that the model is
  held to at those two corners, and 18%, 17% and 25% high at typical, fast and skew_sf. By group at slow the
  model gives 41.6 kOhm for the pair (48.0 in the offset budget), 36.1 and 5.4 kOhm for the front end and
  the collector loads (42.8 and 4.9), 30.9 kOhm for the squarer's first stage (21.5), 23.6 kOhm for its
  later stages (8.9) and 2.5 kOhm for the neutralisers (6.1). The squarer's terms run high because they are
  read on one delay after release for every read, while a read near the trip integrates the stages' offsets
  over its own decision time. The latch and buffers are not counted: their budget figure at slow is
  2.6 kOhm, and at skew_fs their 12.7 kOhm is the width of the search's undecided bracket, not mismatch.
- **The 1 MOhm read at slow.** The 1 MOhm read after a 50 kOhm read holds 2.58 mV at the bases at release
  (53.8% of its final differential) against 0.83 mV of offset and noise, 3.1 sigma and 927 ppm. The earlier
  0.18 ppm came from the base differential at STB and an offset from area coefficients alone. The row
  read_failure_probability is a stretch row, and the miss is on signoff/pending as read-failure-slow.
- **Planted fault.** tests/faults/reference_dummy_mim.patch makes the dummy bitline a 313 fF MIM again, the
  slip of the first cut (see Bias and sense paths). The transistor trip moves to 507.2 kOhm at slow and
  353.5 kOhm at fast, the model's does not, and model_trip_agreement misses with 37.7% and 18.6% (planted
  faults of the CI run of commit a99f477). At typical and the two skewed corners, where the capacitor corner
  is typical, the error stays at 0.27 to 4.41%.
- **Fault too gross.** The first planted fault for the model cut the dummy bitline to 31.3 fF. At slow and
  fast every read of the search then gave 1, up to 234 MOhm, and the trip search stopped after 16 reads
  with no figure (hand runs of the model bench on a patched copy). A missing figure fails the row, but it
  says nothing of the model, so we took the slip that the first cut really made, a MIM in place of the
  wire dummy, which moves the trip by a measurable 20 to 40%.
- **Read wrong at STB.** With the 31.3 fF fault the 1 MOhm read after a 50 kOhm read still pointed to 1 at STB at
  slow, a settled fraction of -0.30, and the model refused it as no fraction. A negative fraction is a
  read that fails, so the model now takes fractions from -1.5 to 1.5 and carries the sign into the margin.
- **Cost.** One model run takes about 5 minutes of one thread at slow with seven other runs on the machine:
  the five DC points, the operating point, the noise run, the pair gain, two 192 ns reads, a trip search of
  7 reads and 10 perturbed reads (model bench at slow, signoff sim on commit 4f9771c). The two rows run it
  at ten conditions.

Sequencer and its flow
----------------------

The sequencer's testbench (rtl/tb/kayread_sequencer_tb.sv) drives the RTL against a behavioural read path
(rtl/tb/kayread_read_model.sv) that decides a cell against a 480 kOhm trip and latches an unknown bit unless
the read was done right: one word line, SEL, EN and SAE held from the end of precharge to STB, at least
30 ns from the end of precharge to STB (32.5 ns in the sequencer's cycle), and BAL_N high 2 ns before STB. The bench predicts every output
from the read cycle alone, samples in the middle of each half clock, and covers the 32 addresses in both
states, back-to-back reads at 25 MHz, read_en dropped and raised mid-read, enable dropped and restored in
clocks 3, 6 and 7 of a read, and reset at 21 ns and in STB. The reset test (rtl/tb/kayread_sequencer_reset_tb.sv)
samples the 38 output bits every 0.25 ns from the first assertion of rst_n. Both run in Icarus under
rtl/tb/run.sh, the sequencer bench of signoff/kayread.toml. In the CI run of commit 040b0c2 they gave 0
failures and 0 unknown outputs, and the planted fault (tests/faults/strobe_one_clock_early.patch, STB
decoded one clock early) gave 458 failures.

- **Enable dropped mid-read.** SEL, WL and STB were held partly by falling-edge flops that enable does not
  clear, so they went idle up to half a clock after EN, and with enable dropped on the edge into clock 7 STB
  stayed high 2.5 ns with EN low. Since the later strobe, SEL and WL come from rising-edge flops alone, and
  STB and BAL_N each join a rising-edge flop that enable clears with a falling-edge flop, so every output
  goes idle on the edge that samples enable low. The bench no longer excuses a half-clock tail. With the
  later strobe the testbench and the reset test give 0 failures and 0 unknown outputs, and the planted
  fault, whose two strobe flops now decode read clock 5, gives 341 failures (rtl/tb/run.sh, commit
  2e73886).
- **Input setup.** With read_en, enable and addr set up 1 ns before the sampling edge, as first planned,
  the routed sequencer missed setup at the slow Liberty with the 5% derate by 0.44 ns (signoff sim of the
  flow bench of signoff/kayread.toml, on the flow files as first written, before commit 040b0c2). Every failing path ran from an input through the start logic and the 32-way
  word select into word_rise, about 1.1 ns of logic against 0.73 ns left after the flop's setup. A tighter
  synthesis target changed nothing, and timing-driven resynthesis gave -0.01 to -0.11 ns over three runs.
  We now ask for 2 ns of setup on the three inputs. The benches raise read_en 2 ns before its edge, and the
  access time, counted from that edge, grew by 1 ns (34.94 ns at slow).
- **Flow.** flow/run.sh runs the stock OpenROAD flow with the settings that served on this kit (slow and
  fast Liberty for repair, clock tree leaves of 8 and a root buffer distance of 50 um, the cell grid's
  tracks, no decap fill) and times the routed design with its SPEF at each Liberty alone, with 5% derates.
  In the CI run of commit 040b0c2: 0 routing violations, setup and hold slack 0.373 and 0.381 ns at slow,
  1.227 and 0.186 ns at fast. The flow takes under 3 minutes. The port budgets count from the mean clock
  arrival at the registers, and rst_n has no timing to the outputs, since with every flop reset each output
  is already at its idle level.

Benches
-------

- **Metastable latch.** The first power-down bench never read a cell, so the DICE latch sat metastable and
  drew current. The bench now makes one read of cell 0 before power-down.
- **Sequencer reset.** Under d_cosim a reset that was low only at t = 0 did not reach the sequencer. The
  benches hold rst_n low for the first 3 ns and drive it through 1 kOhm.
- **Measure of an expression.** ngspice's meas on an expression of two node voltages failed in batch mode.
  The benches build the differential with let and measure the vector.
- **Access figure missing.** On commit 4c90324 four access runs gave no figure in CI, because DOUT was
  already high when the timed read to 1 began. From commit 4e026ba on, the access bench gives figures at
  all five corners. We did not isolate which of the changes in between cleared it.
- **Trip searches that ran out.** On commit 4c90324, 18 of the 150 trip runs found no flip within 16 reads.
  Those runs were not kept. With the faster squarer every search of the runs listed below closes in 7 to
  10 reads.

Trip spread at slow
-------------------

The trip row at slow was missed through the three attempts recorded here. Three more, and the state of the
row now, are under Trip spread at slow, after the budget.

1. STB delayed by 2.5 ns, so that the first-read bitline recharge settles further (hand runs at slow with
   three mismatch samples, on the tree of commit 4c90324). The flips did not move.
2. Pair at 20 uA on 15 kOhm, squarer inputs 2 um by 4 um, back stages at 1.4 uA (commit 4e026ba). Trip bench
   at typical over 8 seeds: 424 to 764 kOhm. At slow over 4 seeds, on the same circuit before it was
   committed: 594 to 789 kOhm.
3. Squarer inputs at W/L 8 and back stages at 2.8 uA (commit 9c26016). Trip bench at typical over 8 seeds:
   422 to 609 kOhm, and at slow over the 30 locked seeds 584 to 917 kOhm, with 3 samples over 800 kOhm.

Two other sizes were tried between attempts 2 and 3, on the tree of commit 4e026ba, and kept out: W/L 2 inputs with back stages at 2.8 uA
(435 to 649 kOhm over 7 seeds at typical) and at 5.6 uA (413 to 682 kOhm over 8 seeds at typical).

What remains is dynamic. The trip read starts with the bitline at 0 V, so the base differential is positive
for the first 14 ns of a 761 kOhm read before it turns, and a continuous squarer with microamp stages still
lags the collectors by several nanoseconds. The flip then lands where the collectors' history and the
squarer's delay cancel, which differs from sample to sample by about ±2 mV at the bases, against the
0.59 mV that the plan budgets at -40 C. A strobed regenerative stage in front of the DICE latch would
decide on the differential at STB alone, and is the next step for this row.

Decision at the release
-----------------------

The squarer decides on the collectors when BAL_N rises, and until this change every margin was taken as the
base differential at STB, 2.5 ns later and one node earlier. The collectors lag the still-rising bases by
their 5 to 6 ns pole, so at the flip the base figure read every static offset behind the bases about 1.5
times too large. Every read figure is now taken where and when the decision is made: the collector
differential C1 - C2 at the BAL_N edge at the squarer's input, and the same over the pair gain (from
benches/pair_gain.sp on the run's own header and cells) as an input-referred figure, beside the base
differential at STB. The trip read, the settle bench, the pattern and the model's two-read deck print both.

- **Settled fraction at release.** A 1 MOhm read after a 50 kOhm read holds 49.6% of its held collector
  differential at release at slow, against 67.2% of the base differential at STB (settle bench, slow, hand
  run on the tree of commit d90e1a5 with the new measures, drawn blocks extracted). The model now takes its
  margins as the collectors' settled fraction at release times the final base differential, which cut the
  1 MOhm margin at slow from 3.22 to 2.37 mV on the same tree. With the later decision and the symmetric
  release the fraction is 53.8% at slow (model bench, CI run of commit a99f477), still under the plan's 80%.
- **Undecided reads.** A read with neither D nor DB high at the STB fall, or with DOUT between 10% and 90%
  of VDD at the access time, is a failed read and never a bit. tools/waveform.py times the decision against
  the STB fall, so a decision after it prints a negative margin, and fails when neither output is high
  then. The first version of the rule ended the trip search at the first failed read, and every slow search
  then failed, since the bisection always reaches reads within 1% of the flip, where the input-referred
  differential at release is 0.02 to 0.3 mV. Failed reads mark the stretch around the flip where the squarer
  does not decide in time, so the search now closes its decided reads on that stretch from both sides to
  1% and reports the centre of the bracket, whose width it prints (trip_bracket_pct). Two earlier versions
  were dropped. Reads 1% either side of a failed read failed three fast samples of 30, where the failed read
  sat off the centre of the stretch. Reads at the quarter points of the bracket spent the 20 reads of a
  skew_fs sample whose undecided stretch ran from 378.9 to 401.0 kOhm (offset budget, group pair, commit
  947f752), where every read with less than about 2.5 mV at the collectors at release gave no bit.
- **Latch written by an undecided squarer.** D and DB are both low while the squarer is undecided, and the
  NMOS pass writes pulled all four DICE nodes low, so the latch resolved on its own mismatch after STB fell
  (DOUT at 0.187 and 0.286 V at the access time in two slow trip searches, hand runs on commit d90e1a5 with
  the later strobe). Each write is now a pull-down stack of the strobe device and a data device, D pulling X1
  and X3 low and DB pulling X0 and X2, so an undecided squarer writes nothing and DOUT keeps its last bit
  at a rail. Write time at slow 0.40 ns extracted (0.26 ns before), latch configuration SIGNOFF PASS.
- **Release kick.** O - P jumped by about +22 mV at release, because the balance switch put its charge on
  the high-impedance O while P was a diode node, so every read first turned toward DB. Both loads now take
  their gate from a node L, to which O and P are each joined while held, and the R stage takes O - P against
  its replica. O and P are then alike and the release puts the same charge on both. The kick 0.5 ns after
  release is -0.42, -0.13, +0.02, -0.34 and -0.07 mV at slow, typical, fast, skew_sf and skew_fs, under
  0.11 mV referred to the collectors (squarer bench, squarer extracted; in the CI run of commit a99f477
  -0.095, -0.059, +0.016, -0.108 and -0.054 mV referred, row squarer_kick), against -4.6, -3.2 and -4.2 mV at
  slow, typical and fast for the old squarer on the same bench (schematic).
- **Squarer attempts that were kept out** (squarer bench, schematic, hand runs). Loads on L with 2 um
  switches and the G stage's PMOS still on P: kick -1.4 to -2.6 mV, since P was now high impedance and G
  coupled back into it. Dummy switches on R, G and Q: little gain, and Q very sensitive (a 0.6 um dummy
  gave -29 mV on R). Switches on R and G of 0.15 um: the kit's PCell at that width fails DRC and LVS. Four
  and two times the area in the threshold-set stages: their offset halved, but the 1 mV decision at fast
  took 5.4 and 4.3 ns. A cross-coupled PMOS in the load, and a diode with a cross-coupled part: the held
  state latched at slow and read wrong, or the 1 mV decision at fast and skew_fs took 5.1 to 5.3 ns.
- **Squarer threshold.** The squarer bench now finds the threshold by a bisection over 14 releases (the
  collector differential over two at which the release turns from DB to D), because released O and P have
  no common-mode path of their own and a slow ramp let their level drift from 0.61 to 0.69 V. The static
  figure of before (1.01 mV at slow) left out the stages behind the first. On the new bench the old squarer
  gives 2.06 mV at slow (schematic) and the new one 1.43 mV (schematic) and 1.48 mV (extracted).
- **Operating point of the squarer bench.** The bench now starts held, with every squarer node set through
  its balance switches, and the latch from a nodeset, since D and DB low no longer write it. In the CI run
  of commit a99f477 the nominal runs and 59 of the 60 mismatch samples found their operating points by gmin
  stepping. In slow sample 17 the last threshold release needed ngspice's transient fallback after gmin and
  source stepping failed, and signoff notes it. We have not found which node there has no DC solution near
  the start; it is on signoff/pending as squarer-operating-point.
- **Small inputs at fast and skew_fs.** For 1 mV of collector differential the squarer takes 5.23 ns at
  fast and 7.00 ns at skew_fs, past the 5 ns from release to the STB fall. The input devices have only 0.09
  to 0.15 V of drain voltage there. Reads within 1 to 2.5% of the flip at fast give no bit (trip brackets of
  0.9 to 5.2%, trip bench at fast, commit 947f752). A regenerative stage after the threshold-set stages,
  released with BAL_N, would bound the decision time for any input and is the next step.
- **Decision instant.** The sequencer now releases the squarer 32.5 ns and strobes 35 ns after the read
  starts, half a clock later than before, and holds SEL and the word line to the end of the read, past the
  STB fall. In back-to-back reads SEL stays high and the word line moves on the clock edge. A hand trip
  search at slow with the later timing (trip read deck only, cells of commit d90e1a5) moved sample 21 from
  838.9 to 823.1 kOhm and the lowest samples up by about 10 kOhm. The access time at slow is 37.33 and
  37.60 ns (access bench, commit 2e73886). The routed sequencer keeps 0 violations, with setup and hold slack
  0.442 and 0.405 ns at slow and 1.262 and 0.180 ns at fast (flow bench, commit 2e73886).

Offset budget
-------------

`make offset-budget` runs the trip bench at slow and at skew_fs over the 30 locked seeds with the kit's
mismatch on in one group of devices at a time (budget/kayread_budget.toml, tools/offset_budget.py). Each
run takes a copy of the netlist in which every device outside the group has mm_ok=0, so circuits/ holds no
switch. It prints each group's trip sigma, the sigma of the input-referred collector differential at
release that the trip spread stands for (the trip's spread in log conductance times the run's mean slope
per 1% of conductance), the sigma of the release differential at the flip as read, and the root sum of the
groups against the run with everything on (group all).

The run on commit c80ae1a (drawn blocks extracted, 7 jobs on 8 cores) took 2 h 3 min:

.. list-table:: Trip sigma by group, 30 locked seeds (kOhm, and the release differential that it stands for in mV)
   :header-rows: 1

   * - group
     - slow trip
     - slow, mV
     - slow, as read at the flip (mV)
     - skew_fs trip
     - skew_fs, mV
     - skew_fs, as read at the flip (mV)
   * - pair npn13G2
     - 48.0
     - 0.563
     - 0.030
     - 28.6
     - 0.967
     - 0.285
   * - neutralisers
     - 6.1
     - 0.070
     - 0.018
     - 11.0
     - 0.362
     - 0.349
   * - squarer first stage
     - 21.5
     - 0.249
     - 0.260
     - 15.5
     - 0.528
     - 0.524
   * - squarer later stages
     - 8.9
     - 0.102
     - 0.107
     - 21.6
     - 0.716
     - 0.716
   * - front end
     - 42.8
     - 0.494
     - 0.034
     - 16.1
     - 0.550
     - 0.188
   * - tail and collector loads
     - 4.9
     - 0.056
     - 0.011
     - 7.9
     - 0.266
     - 0.216
   * - latch and buffers
     - 2.6
     - 0.030
     - 0.031
     - 12.7
     - 0.406
     - 0.410
   * - root sum of the groups
     - 68.8
     - 0.801
     - 0.287
     - 46.2
     - 1.548
     - 1.114
   * - all on
     - 63.1
     - 0.769
     - 0.340
     - 44.9
     - 1.579
     - 1.189

With everything on, the trip at slow is 574.4 to 789.1 kOhm (mean 676.2), and at skew_fs 286.8 to 447.0
kOhm (mean 371.0). The groups add up to the whole within 9% at slow and 3% at skew_fs.

At slow the pair and the front end set the spread. The front end's largest part is the two sinks (29.4 of its
42.8 kOhm), whose mismatch the bitline's recharge multiplies (attempt 6 below). The offsets ahead of the collectors show
in the trip and hardly in the release differential at the flip, which is the squarer's own threshold. At
skew_fs the search cannot place the flip closer than the stretch of reads that the squarer leaves undecided
by the STB fall, whose brackets reach 7.4% there against 1% at slow. The latch and buffers group, whose
mismatch moves nothing at slow (2.6 kOhm), shows 12.7 kOhm at skew_fs, and that is about what the bracket
alone puts into every group there. The slow squarer later stages (8.9 kOhm) are well under the 20 kOhm that
the review measured before the release was made symmetric.

Trip spread at slow, after the budget
-------------------------------------

Three more attempts were made on the trip at slow, each after the budget showed where the spread is made.

4. The decision half a clock later (BAL_N 32.5 ns and STB 35 ns after the read starts, commit 2e73886), so
   that the bitline's recharge settles further before release. A hand trip search at slow with the later
   timing, on the cells of commit d90e1a5, moved the highest sample from 838.9 to 823.1 kOhm and the lowest
   up by about 10 kOhm.
5. A release that leaves O at P, and the decision measured and the search closed on decided reads (commits
   ff3f1d5 to c80ae1a, see Decision at the release). In the CI run of commit a99f477 the trip at slow over the 30
   locked seeds is 574.4 to 789.1 kOhm (sigma 63.1), all inside the window, against 570.0 to 838.9 kOhm
   (sigma 72.9) before. The same run puts fast at 243.7 to 332.2 kOhm, with sample 7 under 250 kOhm.
6. The bitline's slew. With the front end's mismatch split further at slow (trip bench, 30 seeds, hand runs
   on bench-side copies of the working tree between commits 2e73886 and c80ae1a, logs not kept), the front end's 42.8 kOhm was 32.8 kOhm from the
   two sense paths (sinks 29.4, clamps 9.3, loads 10.7), 4.35 kOhm from the reference rhigh and 1.85 kOhm
   from the rest. An ideal preset, a bench-side source that holds BL and BLREF at the clamp level through
   precharge, cut the sinks' share to 8.95 kOhm: the recharge of a bitline left low by the previous read
   multiplies the sinks' mismatch about 3.3 times. Two preset circuits drawn after it did not hold the
   level. A follower switched at its drain left BL at 0.302 V, over the 0.28 V that the bitline may reach,
   and a follower from the replica gated by VCLAMP pulled VCLAMP from 0.545 to 0.450 V and left BL at
   0.245 V. Neither was kept. A larger standing current with a smaller load, at the same sense-node drop,
   left the front end's spread flat, so the sizes stand.

The row is now missed at fast and not at slow, and no reference scale clears both: slow allows at most
1.4% more resistance and fast needs at least 2.6% more. In the fast sample under the window (sample 7, trip
bench, CI run of commit a99f477) the reads at 248.4 and 250 kOhm read 0 with 4.4 and 3.8 mV of collector
differential toward 1 at release, and the first read that gave 1 had 8.0 mV. The flip there is the
squarer's threshold, 1.92 mV of sigma at fast on the squarer bench, over a pair gain of only 4.6 hot, so
the fast edge needs a smaller threshold or more gain at 125 C, and the slow edge a smaller pair and sink
spread. None of the three attempts reaches the aim of the worst sample 5% inside each edge (slow's worst is
1.4% inside), and the row stays on signoff/pending with these figures. The next steps that the analysis
leaves are a regenerative stage behind the threshold-set stages, released with BAL_N, which would set the
threshold by one matched pair and bound the decision time, and a bitline preset that holds the clamp's
level.

Offset-cancelled decision
-------------------------

The squarer could not reach the window at both edges, and its undecided reads made CI too long (see the
three attempts above). We replaced it by a decision chain that stores the pair's offset and then
regenerates, in circuits/kayread_decision.spice. This is a change of structure.

- **Join.** BAL_N is low from the STB fall of one read to 10 ns after the precharge of the next, and
  in reset, power-down and wake-up. While it is low a PMOS joins SN and SNR, so the collectors settle to
  the pair's own offset and the collector loads' mismatch with no signal on the bases. C1 and C2 are joined
  during precharge as before.
- **Coupling and held inverters.** Each collector drives a threshold-set inverter through a 107 fF MIM
  (8 x 8 um). While BAL_N is low each inverter is joined input to output by a complementary switch, so it
  sits at its own threshold and the capacitor stores the collector's level. The join opens two gate delays
  after the inverters are released, so each inverter amplifies only the change that the sense nodes make
  after release.
- **Latch.** A cross-coupled inverter pair on the two inverter outputs is powered by STB. It regenerates
  from the amplified differential where it stands. Two NOR gates, enabled a little after STB, give D and DB,
  which are low until the latch fires and write the DICE latch through its pull-down stacks while STB is
  high.

The chain's budget at slow (settle bench and model bench, schematic, commit a4368bb, signoff sim):

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - coupling capacitor C_c (model, from the kit's cap_cmim density)
     - 106.9 fF
     -
   * - coupling divider C_c / (C_c + C_in) at the firing, 1 MOhm after 50 kOhm
     - 0.874
     - 0.884
   * - kT/C, sqrt(2kT(C_c + C_in)) / C_c at the collectors (model estimate)
     - 0.26 mV (0.033 mV at the bases)
     -
   * - part of a static collector offset that reaches the firing (residual)
     - 15.5%
     - 9.1%
   * - chain gain, latch input per collector change at the firing
     - 20.5
     - 11.0
   * - collector change at the firing over its held value, 1 MOhm after 50 kOhm
     - 69.8%
     - 74.4%

The residual is measured with a static differential current of 20 nA into the collectors, which stands for
a stored offset. The plan's estimate, e^(-10/6) = 19%, assumed the collectors start the join from balance,
and they settle faster than that.

Decision bench (benches/decision.sp, collectors from sources through 15.5 kOhm and 290 fF, schematic,
signoff sim on commit cc068ca): the threshold referred to the collectors has a sigma of 0.60 mV at slow and
0.81 mV at fast over the 30 locked seeds (row squarer_threshold, at most 1 mV). The latch decides 0.65 ns
after the STB rise for 0.1 mV of overdrive at slow and 0.35 ns at fast. Every trip read of the five 30-seed
runs below decided.

Trip over the 30 locked seeds (trip bench, schematic, signoff sim on the tree of commit cc068ca with the
sizes of commit 9553ee2):

.. list-table::
   :header-rows: 1

   * - corner
     - lowest
     - highest
     - mean
     - sigma
   * - typical
     - 461.9
     - 492.5
     - 477
     - 8.1 kOhm (1.7%)
   * - slow
     - 666.3
     - 728.3
     - 697
     - 15.7 kOhm (2.3%)
   * - fast
     - 280.6
     - 307.4
     - 294
     - 5.8 kOhm (2.0%)
   * - skew_sf (29 samples)
     - 540.5
     - 575.3
     - 558
     - 9.8 kOhm (1.7%)
   * - skew_fs (29 samples)
     - 367.5
     - 397.5
     - 386
     - 7.2 kOhm (1.9%)

One sample each at skew_sf and skew_fs stopped in ngspice (see Convergence below) and is not in the table.
The trip search took 4.5 reads a sample on average at slow, 4.6 at fast and 4.4 over the other three corners.

Design failures met on the way:

1. **A StrongARM latch with NMOS inputs was starved.** The held inverters sit near 0.50 V at slow, about the
   NMOS threshold there. When STB fired, the falling tail pulled both inputs from 0.57 to 0.41 V through
   their gate capacitance, and a read with 24 mV at the latch input was still undecided at the STB fall
   (trip read at slow, 700 kOhm, hand run). Fix: no separate latch input on these nodes (item 3).
2. **A StrongARM latch with PMOS inputs kicked its own inputs.** Its tail sat at 0.65 V while reset and rose
   to the supply when STB fired, which lifted both inputs by 0.14 V, and the winning side's drain then
   pulled its own input past the other's, so a read with +14 mV at the latch input read 0 at fast (300 kOhm,
   hand run). Fix: item 3.
3. **Latch on the inverter outputs.** The cross-coupled pair powered by STB needs no input device on the
   high-impedance inverter outputs. It decides within 0.7 ns at every corner.
4. **The inverters drew 10.5 uA at typical** with L = 1 um and 0.5 and 1 um of width (decision bench,
   hand run). With 0.3 and 0.6 um they drew 4.7 uA.
5. **The pair's offset leaked past the join.** With the pair and the chain alone (benches/decision_pair.sp,
   bases from sources through 40 kOhm) the base step at which the latch turns spread -1.05 to -0.05 mV over
   six seeds at slow, against about 0.07 mV that the residual predicts. At L = 1.5 um the inverters gain
   about 100 but follow over 10 ns or more, so the part of the offset that settles in the first nanoseconds
   after release is amplified about twice as much as the signal that arrives later. Three attempts, each on
   the same six seeds at slow (hand runs):

   - inverters at L = 0.3 um with hold switches of 1 um: -0.64 to +0.05 mV, kept. Over the 30 locked seeds
     the sigma is 0.35 mV (decision_pair bench, signoff sim on commit cc068ca), against 0.54 mV for the pair
     and squarer before and the 0.15 mV aimed at. The stretch row pair_chain_offset prints it.
   - hold switches of 3 um: -1.04 mV for the worst seed, so the switches' own charge outweighs their speed.
   - half the latch and NOR load on the inverter outputs, and L = 0.2 um: within 0.05 mV of the kept
     design on every seed.

   A 30 ns join, on the bench alone, brought the worst seed from -0.64 to -0.16 mV, so the join's length is
   the lever that is left. It was not taken, because every nanosecond of join is a nanosecond less of
   sensing before the fixed strobe. The trip's own spread (above) is 1.7 to 2.3%, well inside the 5% aimed
   at, because the front end now sets most of it (model bench at slow: front end 0.161 mV, pair 0.111 mV,
   inverters 0.054 mV, latch 0.038 mV at the bases).
6. **The drawn latch missed 1 ns.** Drawn, the inverter outputs carry about 15 fF of wiring each and the
   strobe delay about 11 fF, and the 0.1 mV decision took 1.22 ns at slow (decision configuration, extracted,
   hand run of the layout at commit b429ad5). The cross-coupled devices went from 2 and 1 um to 3 um, their
   supply switches to 6 and 3 um, the strobe delay's inverters to twice their width and the NOR outputs'
   PMOS to 2 um, with their input NMOS at 2 um so that the losing output stays under 0.26 V at fast. The
   decision is 0.50 ns at slow on the schematic and 0.77 ns drawn and extracted (configuration
   kayread_decision, SIGNOFF PASS, on the tree committed as d382704).
7. **Convergence.** Three reads stopped in ngspice. One trip read at skew_sf stopped at 1.05 ns with a
   timestep too small in a pair transistor, and one pair-gain run at skew_fs found no DC point (a singular
   matrix at a neutralising transistor's base). Both search through with gmin at 1e-11 S. A read of the
   offset budget at slow (group dice_buffers, sample 19) then stopped on "The temperature limiting function
   received NaN" in a neutraliser of the extracted pair: Magic's netlist drops the schematic's selft=0, so
   the drawn pair ran with self-heating, and its neutralisers carry no current. make layout now writes the
   pair's netlist with selft=0 put back, which every configuration but the pair's own simulates. The same
   read then failed its operating point at that neutraliser, and an rshunt of 1 TOhm on every node lets it
   converge. Every configuration sets both, which add about 1 pA a node. A deck that stops in ngspice is
   also run once more, with the stop printed. ngspice ends such a stop with "incomplete or empty netlist",
   which is what the two samples of make trip-300-fast that gave no value printed, so this is the likeliest
   cause of those two stops as well.

Offset budget at slow on the finished chain (make offset-budget, budget/kayread_budget.toml, commit c22b2e4,
drawn blocks extracted, 30 seeds a group, mismatch on in one group at a time):

.. list-table::
   :header-rows: 1

   * - group
     - trip sigma (kOhm)
     - at the bases (mV)
   * - pair (pair and neutralising npn13G2)
     - 11.3
     - 0.118
   * - coupling_inverters (MIMs, inverters, hold switches, join)
     - 11.6
     - 0.121
   * - clocked_latch (cross-coupled pair, strobe delay, NOR outputs)
     - 7.9
     - 0.083
   * - front_end (sense paths, clamp bias, reference, bitline)
     - 14.2
     - 0.147
   * - tail_loads (tail, keeper, collector loads and equaliser)
     - 1.7
     - 0.018
   * - dice_buffers (DICE latch, the kit's buffers)
     - 0.1
     - 0.001
   * - root sum of the groups
     - 22.9
     - 0.240
   * - all groups together
     - 18.8
     - 0.205

The groups add up to 1.22 times the whole, since switching devices off changes the draws of the others and
the groups compare by their variances. Against the budget of the squarer (commit c80ae1a, 72.9 kOhm all
together at slow), the pair's share fell from 48.0 to 11.3 kOhm and the decision's from 39 kOhm (squarer MOS)
to 14.1 kOhm (coupling_inverters and clocked_latch), and the front end's fell from 42.8 to 14.2 kOhm. We have
not isolated how much of the front end's fall comes from the join, which holds the sense nodes together
while the bitline recharges. Drawn and extracted, the chain
gains about 8 at the firing at slow against 21 on the schematic, because of the wiring on the inverter
outputs, so the chain's groups weigh more here than in the model bench's schematic figures.

8. **The drawn chain's threshold.** Drawn and extracted, the threshold at the collectors spreads 1.24 mV at
   slow and 1.05 mV at fast over the 30 locked seeds (decision bench, spec check of the CI run of commit
   c2f16e9), over the 1 mV of the row squarer_threshold, against 0.60 and 0.81 mV on the schematic. The
   extracted chain gains about 8 at the firing at slow against 21 on the schematic, so the latch's and the
   inverters' own mismatch weigh more at the collectors. Three attempts, each over 8 seeds at slow on the
   schematic with the drawn wiring added as capacitors (15 fF on each inverter output, 8 fF on each input,
   10 fF on the strobe delay; hand runs on commit c2f16e9):

   - the kept sizes: 0.60 mV.
   - the cross-coupled devices back at 2 and 1 um: 0.57 mV, with the 0.1 mV decision at 1.15 ns.
   - the inverters at L = 0.5 um: 0.57 mV, and both changes together 0.56 mV.

   Adding the 3.4 fF that the extraction finds between each inverter's output and its own input raised the
   same figure from 0.60 to 0.88 mV, since that capacitance feeds each inverter's output back to its input
   and cuts its gain. The fix left is in the layout, routing A1 and A2 away from G1 and G2, and the row
   stays on signoff/pending with the extracted figure.

Reads 1% either side of the trip (make near-trip, two seeds at fast and skew_fs, commit 9695c5e, drawn
blocks extracted): all 8 reads decided, with D or DB above 1.13 V at the STB fall, and DOUT at a rail at the
access time.

Read after read
---------------

Back-to-back reads showed that the decision chain carried the bit before it into the next read. The trip
bench had read each probe once from a settled bias, so it never saw a read before the probe. It now reads
each probe straight after a 10 MOhm cell (unselected cells open) and straight after a 50 kOhm cell
(unselected cells at 50 kOhm), on the sequencer's timing, and prints the trip after each under the trip row.
The model bench does the same for its transistor trip and takes each edge cell's margin after both reads.

- **The previous bit moved the trip.** BAL_N falls with STB, so the hold switches closed on the latch's
  rail-to-rail outputs. At slow with mismatch off, 0.4 ns later G1 - G2 stood at +437 mV after a 0, and the
  coupling capacitors carried that kick to the collectors (+83 mV). G then recovered through the held
  inverters within about 5 ns, but the collectors took the rest of the join to follow, and at the release
  C1 - C2 was still -3.9 mV after a 0 and +6.7 mV after a 1, against -0.3 mV for a first read. The inverters
  amplified the collectors' further settling as signal. Over the 30 locked seeds at slow (schematic, tree of
  commit 735ae0f with the old chain) the trip was 718 to 833 kOhm after a 10 MOhm read and 574 to 630 kOhm
  after a 50 kOhm read, 19 to 38% apart, with 3 samples over 800 kOhm.
- **Attempt 1, a small input join.** A 0.3 um transmission gate joined G1 and G2 from the BAL_N fall to the
  end of the next precharge. It was too weak to hold the kick (G1 - G2 still 401 mV at 0.4 ns), and the two
  trips stayed 12.6 to 23.4% apart at slow (hand run and trip bench, schematic).
- **Attempt 2, a 3 um input join to the end of precharge** (commit 735ae0f). The history's share fell to a
  mean of 0.4% at slow (-2.8 to +4.2% a sample), but the trip's sigma rose to 3.4% and the decision bench's
  threshold sigma at slow to 1.32 mV (schematic, against 0.60 mV before). When the join opened, each
  inverter settled to its own threshold, and the coupling capacitor carried that step, a few mV of
  inverter mismatch, to the collectors 10 ns before release.
- **Fix, input and collector joins** (circuits/kayread_decision.spice, commit 43f21b8). One signal GJ joins
  G1 with G2 (3 um transmission gate) and C1 with C2 (3 um PMOS) from the BAL_N fall to the start of the next
  precharge. A set-reset latch on BAL_N and PRE_N ends it there, which adds the port PRE_N to the chain. The
  pair's own collector equaliser then holds C1 and C2 together through precharge while each inverter
  settles to its own threshold, so that step never reaches the collectors. The pair's offset has the 10 ns
  from the end of precharge to the release to build up on the collectors again.

Trip over the 30 locked seeds at slow, schematic, the trip bench as it now reads (signoff sim, each variant on
the tree of the commit named):

.. list-table::
   :header-rows: 1

   * - chain
     - after 10 MOhm (kOhm)
     - after 50 kOhm (kOhm)
     - sigma after each
     - shift, mean and sigma
   * - no join (commit 735ae0f's bench, the old chain)
     - 718 to 833
     - 574 to 630
     - 3.4% and 2.4%
     - 29%, 4.1%
   * - input join to the end of precharge (735ae0f)
     - 638 to 732
     - 645 to 731
     - 3.4% and 2.8%
     - 0.4%, 1.5%
   * - input join to the start of precharge, collector join (43f21b8)
     - 648 to 730
     - 655 to 725
     - 2.8% and 2.3%
     - 0.8%, 1.6%

The shift is the trip after a 10 MOhm read over the trip after a 50 kOhm read, less one, for each sample.
What is left of it varies from sample to sample and has not been traced. At fast the trip after a 10 MOhm
read lies 4.4% under the other on average, and hand runs at fast with mismatch off, at 305 kOhm, show that
this is the unselected cells and not the history. Changing the unselected cells from open to 50 kOhm moved
the latch input by +44 mV, and changing the history cell from 10 MOhm to 50 kOhm moved it by +7 to +9 mV,
about 0.6% of trip.

- **The drawn joins set a small threshold.** The drawn chain with its joins and their latch (36.5 x 35.8 um)
  passes its own configuration, but its threshold at the collectors is +0.41 mV at typical, +0.56 mV at slow
  and +0.43 mV at fast (decision bench, own configuration, tree of commit d080fa2), against +0.03 to
  +0.11 mV before. About 0.05 fF each between G1 or G2 and BAL_N, STBX, STBN and STBD comes from the one-sided
  devices of the centre block 3.5 to 6 um from the input join's G columns. Balancing the centre rows would
  widen the block, and it is not done. At a pair gain of 8 this is about 0.07 mV at the bases, under 1% of
  the slow trip.
- **The drawn chain was late for valid.** With the joins and their latch drawn, the decision bench gave
  0.83 ns at slow for 0.1 mV, and in the pattern at slow two reads left DOUT at 0.8 V 1 ns after valid rose
  (signoff run of commit d9cdbc5, 6 of 8 bits). For a large input the NOR outputs waited on the strobe delay
  chain, 0.47 ns from STB to STBD. The chain's three inverters are now twice as wide (STBN and STBX
  2/1 um, STBD 3/1.5 um): 0.72 ns at slow for 0.1 mV, and 8 of 8 bits at slow (signoff sim, commit 5d84259).
- **The spread grew on the extracted view.** With the drawn blocks extracted the trip's sigma at slow is 7.3%
  after a 10 MOhm read and 6.6% after a 50 kOhm read (CI run of commit c86f038), against 2.8% and 2.3% on
  the schematic and 2.7% for the first read of the former chain, extracted. With the decision chain alone
  taken from its schematic it is still 6% (signoff sim at slow, commit 25d22e7), so the drawn chain is not
  the cause by itself. The model bench at slow puts 0.30 mV of its 0.38 mV at the bases in the inverters'
  term, at a chain gain of 7.3 extracted. This is not traced yet, and the slow trip row is missed on the
  extracted view (signoff/pending).
- **A model run stopped at fast.** The model's two-read run of a 1 MOhm cell after a 10 MOhm cell stopped on
  a timestep too small in the extracted pair at 1.9 ns, and one perturbed read did the same at 77.7 ns. The
  two-read deck now runs at the trip reads' tolerance and step, which passes, and a deck that stops is run
  once more at the header's 1e-4 and a 100 ps step. The same run also showed that the two-read deck took its
  residual against the collectors at 41 ns, where the new collector join holds them together, and gave
  figures of several hundred percent. It now takes the test current's offset at the first read's strobe.
- **The reads doubled the trip bench's time.** Each read now simulates 80 ns, and each sample is searched
  twice. A 200 ps largest step and a relative tolerance of 1e-3 in the trip decks (benches/trip_read.sp)
  halved a read's time. Over the 30 slow seeds (schematic, tree of commit 5fc309a with that deck), the
  trip after a 10 MOhm read moved by -0.008% on average and 0.35% at most against the 100 ps, 1e-4 runs of
  the same search. The second history's search starts 0.99% either side of the first history's trip and
  ends at once when those two reads give a 1 and a 0, so it takes 2 to 4 reads where the trip moved less
  than 1%. The step is now 500 ps (Read cost).
- **The planted MIM dummy is no longer caught.** tests/faults/reference_dummy_mim.patch makes the dummy
  bitline a MIM again. On a first read from a settled bias it moved the slow trip to 507 kOhm and
  model_trip_agreement missed by 37.7% (CI run of commit a99f477). Read straight after another read, it moves
  the slow trip after a 50 kOhm read from 696.6 to 657.7 kOhm and after a 10 MOhm read from 703.8 to 706.1
  kOhm, and the worst error is 6.20%, inside the row's 10% (planted faults of the CI run of commit c86f038).
  Why the back-to-back read is four times less sensitive to BLREF's capacitance is not traced. The fault
  stays planted, and it stands on signoff/pending as a miss.
- **The model bench was the planted faults' time.** In the CI run of commit b5a5ae4 the dummy-bitline fault
  took 7 min 20 s: sign-off ran its model benches two corners at a time, and each ran its 31 decks one after
  another in 120 to 166 s. The bench now runs the decks that wait on none of each other four at a time: the
  front ends, the pair gain and the four two-read runs, then the operating point with the noise, then the two
  trip searches, then the 13 perturbed reads. At slow, on that run's header and cells, it took 64 s against
  161 s, with every printed figure the same (hand run of python3 -m model.bench).

Read cost
---------

The CI run of commit c86f038 on a fresh clone with an empty HOME took 22 min 42 s on 8 cores (.ci/run whole,
exit 0), with the three bench changes below. signoff/kayread.toml ended SIGNOFF OPEN: the trip at slow, the
decision chain's threshold sigma and the planted MIM dummy failed, each on signoff/pending. The five analog
configurations ended SIGNOFF PASS. By phase, against the budget, with the run of commit b5a5ae4 beside it:

.. list-table::
   :header-rows: 1

   * - phase
     - budget
     - c86f038
     - b5a5ae4
   * - packages, build and tests
     - 1 min
     - 19 s
     - 16 s
   * - rows of signoff/kayread.toml
     - 22 min
     - 18 min 43 s
     - 21 min 43 s
   * - its planted faults
     - 5 min
     - 2 min 39 s
     - 7 min 20 s
   * - the five analog configurations
     - 2 min
     - 1 min 0 s
     - 57 s

The CI run of commit 7cb0812 took 35 min 38 s (.ci/run whole, exit 0), with the rows of
signoff/kayread.toml at 31 min 1 s and its planted faults at 3 min 18 s. Its decks ran a third slower than
in the run of commit b5a5ae4: one trip read took 5.8 s of one thread alone, against 3.5 to 5.1 s with eight
sharing the machine before, on the same deck. The rows were near 14,400 thread-seconds: the trip runs 6,490,
the decision benches 2,390, the access runs 1,650, the pattern runs 1,450, the model about 1,500 and the
active run 482. Three changes cut them, each checked at one corner on the drawn blocks extracted:

- **The clock's buffer.** The benches that run the sequencer took half their timesteps in a transistor-level
  sg13g2_buf_2 on the clock, most of them in the wake-up's 100 clocks: 13,506 steps in the access run at slow
  with it, 5,984 without. The clock now reaches the sequencer through its input bridge with the buffer's
  delay at slow, 85 ps rising and 91 ps falling (own runs at the five corners give 50 to 91 ps), at every
  corner. The access time at slow moved from 37.754 to 37.759 ns for 200 kOhm and from 38.040 to 38.045 ns
  for 1 MOhm, the active current at typical stayed 48.3153 uA, and the pattern at slow read 8 of 8 (signoff
  sim on commit 51960a8).
- **The trip decks' step.** The trip and two-read decks run at a 500 ps largest step, against 200 ps: 349
  timepoints a read against 547, and a fifth less time. On the first two reads of 12 slow seeds, at the same
  cell resistances, the collectors' zero moved by -0.14% after a 10 MOhm read and +0.15% after a 50 kOhm read
  (at most 0.34%), against the search's 2% bracket (hand runs of the trip decks of the CI run of commit
  7cb0812). The retry of a stopped deck now takes every transient's step to 100 ps by pattern.
- **The decision bench's 3 mV overdrive.** No row or document used it, and its two runs at a 20 ps largest
  step held about a quarter of the bench's timesteps. The 0.1 mV and 1 mV decisions at slow are unchanged at 0.734 and 0.571 ns.

The CI run of commit b5a5ae4 on a fresh clone with an empty HOME took 30 min 17 s on 8 cores (.ci/run whole,
exit 1), over the 30 minutes that CI aims at. signoff/kayread.toml failed its planted MIM dummy, which is not
caught (Read after read); its rows ended with the trip at slow and the decision chain's threshold sigma missed,
both on signoff/pending. The rows' time is mostly the 150 trip runs, each two searches of 80 ns reads
(10 min 52 s), the ten access runs of 605 ns (5 min 55 s, beside the pattern) and the model (4 min 12 s). The
planted faults were over their share by the model bench's serial decks, now run four at a time (Read after
read).

The CI run of commit 88bef70 on a fresh clone with an empty HOME took 26 min 42 s on 8 cores (.ci/run whole,
exit 0). Every configuration ended SIGNOFF PASS but the main one, which ended SIGNOFF OPEN with its one failed
row (squarer_threshold) on signoff/pending. By phase: packages, build and tests 12 s after apt and pip; rows of
signoff/kayread.toml 19 min 30 s against their 18 min; planted faults 5 min 41 s; the five analog
configurations 1 min 13 s. Its row figures are the same as in the run of commit ebdf0cf below.

The CI run of commit ebdf0cf on a fresh clone with an empty HOME took 29 min 18 s on 8 cores (.ci/run whole,
exit 1 from the pair's planted fault, described below), against the 30 minutes that CI aims at. By phase, from the times that .ci/run prints:

.. list-table::
   :header-rows: 1

   * - phase
     - budget
     - taken
   * - packages, build and tests
     - 2 min
     - 17 s after apt and pip
   * - rows of signoff/kayread.toml
     - 18 min
     - 22 min 0 s
   * - its planted faults
     - 6 min
     - 5 min 56 s
   * - the five analog configurations
     - 2 min
     - 1 min 4 s

The rows run 4 min over their share. The 150 trip searches take 4 to 7 reads a sample, with no read left
undecided, and the decision bench's 60 mismatch samples and the decision_pair bench's 30 each run a bisection
of 12 to 14 transients. The pair's own configuration failed its planted fault in that run, because make
layout then also extracted the pair, which the fault's broken pair cannot pass. The fault now builds with
make draw, which only draws (signoff run signoff/kayread_pair.toml: SIGNOFF PASS, fault caught by LVS, on
the tree of this fix).

The CI run of commit a99f477 on a fresh clone with an empty HOME took 60 min 20 s on 8 cores (.ci/run
whole, exit 0), twice the 30 minutes that CI aims at and inside the two hours that it allows. The spec check
of signoff/kayread.toml took 50 min 10 s and the three planted faults 8 min 38 s, and the five analog
configurations under a minute together. The trip searches are most of it: each now closes its decided reads
on the stretch that the squarer leaves undecided, with 7 to 17 reads a sample and 243 failed reads over the
150 samples, and each read is a 40 ns transient of the whole core. The model's perturbed reads add 10 reads
to each of the 15 model runs (ten in the rows, five in the dummy-bitline fault). The time is on
signoff/pending as ci-time.

The CI run of commit 040b0c2 on a fresh clone with an empty HOME took 26 min 17 s on 8 cores (.ci/run
whole). The spec check of signoff/kayread.toml took 21 min 56 s, with 150 trip runs, five pattern runs, ten
access runs, ten model runs, 60 squarer mismatch runs, the sequencer bench and the flow. The three planted
faults took 3 min 29 s, most of it the five model runs of the dummy-bitline fault, and the five analog
configurations under 20 s each. In that run the trip at slow over the 30 locked seeds gave 570 to 839 kOhm
with 2 samples over 800 kOhm, and the other four corners held (typical 405 to 588, fast 254 to 362,
skew_sf 480 to 669 and skew_fs 301 to 502 kOhm), as in the run of commit 168584f (23 min 47 s, before the
model, the sequencer bench and the flow were added).
The CI run of commit 8c0eda0, after a clean-up that changed no circuit or bench, gave the same values in
every row and took 32 min 5 s, 27 min 35 s of it in the spec check and 3 min 35 s in the planted faults,
over the 30 minutes that CI aims at. We did not isolate why it ran 6 minutes longer than the run of 040b0c2.

One trip read, a 38.5 ns transient of the whole core with its bias, takes 3 to 5 s of one thread under
``signoff sim`` with eight runs sharing the machine (trip bench at slow, commit 9c26016). A trip sample
takes 7 to 10 reads, so the 150 trip runs cost about 75 to 125 CPU minutes, 10 to 16 minutes on 8 cores.
The whole CI run on commit 4c90324, with 150 trip runs of up to 16 reads, took 906 s, 894 s of it in the
spec check. On commit 649c597 it took 844 s, 833 s of it in the spec check, well inside the two hours that CI
allows and the 30 minutes that it aims at.
