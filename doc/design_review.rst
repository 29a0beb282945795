Design review
=============

The plan was reviewed before design work by reading and hand calculation, again for three cases that it had
not covered, once more on the first whole read path, and then on the built read path with its drawn blocks. We keep each finding here with the fix that the
circuit carries and the run that covers it. Figures name their bench, corner, configuration, commit and view.
Where a row says CI, the figure is from the CI run of signoff/kayread.toml on commit 168584f, with the five
drawn blocks extracted and the reference and core wiring from their schematics.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - test or run, and what it gave
   * - 1
     - high
     - PMOS squarer inputs sit at 0.17 V of gate drive below collectors 0.16 to 0.19 V under VDD, so at
       the slow corner a squarer output takes microseconds and the latch is written with D and DB both
       high.
     - NMOS-input squarer, its tail and every branch switched by SAE at the source. One collector drives
       each input of a differential stage whose diode side sets the midpoint, and two gain stages referred
       to a replica of that midpoint carry the decision to D and DB.
     - Superseded by case 11: the squarer is now held balanced until 2.5 ns before STB, so the plan's
       5 ns between decision and STB no longer applies. Squarer bench (±15 mV collector steps, release to
       D and DB after the opposite decision), squarer extracted, commit b53c026: 1.89 ns at slow,
       2.29 typical, 2.77 fast, 1.91 skew_sf, 3.47 skew_fs. Access bench at slow: D or DB settles 1.3 ns
       before STB (four blocks extracted, tree of commit 46a4a7b).
   * - 2
     - high
     - Squarer threshold referred to the bases through one collector, not the full gain. With 0.99 mV of
       total sigma, one of 30 slow samples passes 800 kOhm with 35% chance.
     - 32 separate npn13G2 a side, squarer sized for 1 mV of threshold sigma, the worst of 30 samples
       budgeted at 3.3 sigma.
     - Not met, on signoff/pending. Trip in CI over the 30 locked seeds: typical 405 to 588 kOhm, slow 570 to 839 kOhm with 2 samples over 800, fast 254 to 362 kOhm, skew_sf 480 to 669 kOhm, skew_fs 301 to 502 kOhm. At slow over 300
       samples (make trip-300, commit 46a4a7b): mean 701.0 kOhm, sigma 84.8 kOhm, worst 1001.8 kOhm, 40
       over 800 kOhm. Squarer threshold sigma, one collector against the midpoint, over 30 seeds in CI: 1.01 mV
       at slow and 1.04 mV at fast, against 1 mV (1.49 and 1.56 mV with the squarer's schematic).
   * - 3
     - high
     - Base-collector capacitance multiplied by the stage gain puts about 375 fF on each sense node, so
       only 56 to 66% of the base differential is there at STB.
     - Cross-coupled neutralising npn13G2 (emitter tied to base), one per pair device, 32 a side.
     - sense_ac bench (pole at or above 15 MHz and under 1 dB of peaking wanted), drawn blocks extracted,
       commit e7ab183: 10.95 MHz at slow and 13.9 MHz at fast, 0 dB, not met and on signoff/pending.
       With schematic blocks (tree of commit 46a4a7b) it gave 13.8 and 19.4 MHz. The drawn pair puts about
       100 fF of wiring on each base. Settle bench at slow (1 MOhm after 50 kOhm): 67.2% of the base
       differential held to 192 ns is there at STB (extracted, commit e7ab183), 74.1% with schematic
       blocks.
   * - 4
     - high
     - A 50 kOhm read leaves BL 46 mV low and the weak clamp recharges it slowly, so a 1 MOhm read right
       after it can read wrong. The old pattern never made that read.
     - BL and BLREF joined during precharge, pattern order 50 k, 1 M, 10 M, 200 k, 200 k, 10 M, 1 M, 50 k,
       timed reads after the worst history.
     - Pattern bench in CI: 8 of 8 bits (10011001) at all five corners; at fast, with the unselected cells open, the 200 kOhm reads hold 9.7 and 9.5 mV at the bases at STB.
   * - 5
     - high
     - BL carries about 350 fF against 321 fF on BLREF, so the cell path carries excess recharge at STB
       and the slow trip moves by about 17 kOhm.
     - 31 dummy access NMOS with open sources on BLREF, and a dummy bitline of wire rather than MIM
       (a MIM follows its own corner, which put the slow trip at 556 kOhm).
     - Balance bench at typical, cell equal to the reference, drawn blocks extracted (commit b53c026):
       clamp currents differ by -0.07% at STB (within 0.5% wanted). BL and BLREF themselves are not
       drawn, since the bitline and the reference sit outside the core.
   * - 6
     - high
     - In power-down the collectors rise to VDD and the squarer's replica conducts at full drain voltage,
       over 500 nA at the fast corner.
     - Every branch opened at its source by SAE or EN, the bias twin opened by its own switch, long L on
       the devices that hold nodes at a rail.
     - Power-down bench at fast (the row's only corner), CI: 263 nA against 500 nA. The planted fault
       that puts the reference's access drain on the supply is caught there (CI faults check).
   * - 7
     - medium
     - Every fixture cell read 1, so DOUT never crossed for a 200 kOhm read and the access row judged
       nothing.
     - Timed read after a 10 MOhm read (for 200 kOhm) or a 50 kOhm read (for 1 MOhm). DOUT must start
       within 10% of the opposite rail, else the run gives no figure.
     - tests/test_posts.py (a DOUT already high fails, a crossing 33 ns after read_en reads 33 ns). Access
       bench in CI: 33.70 to 33.94 ns over the five corners for 200 kOhm and 1 MOhm.
   * - 8
     - medium
     - A tail switched at its gate moves 0.27 pF every read from a 1 uA bias, and the tail sags read by
       read.
     - Tail gate left on its bias line, a series NMOS at the source switched by SAE, which stays high for
       as long as the path is enabled.
     - Pattern bench at typical, schematic blocks (tree of commit 99c5469): tail 19.77 uA in the first
       read and 19.89 uA in the eighth. The extracted pair does not keep the tail device's name, so the
       CI pattern no longer prints it. Active bench at typical, CI: 57.1 uA against 60 uA.
   * - 9
     - high
     - At the pattern's rate the 150 trip runs alone take 50 minutes of wall time.
     - One read a simulation from a settled bias, controls through the same buffers on the sequencer's
       timing, stop at 38.5 ns, and a bisection on latched DOUT (see case 3 of the second review).
     - Trip bench: 7 to 10 reads a sample at typical (8 seeds), slow and fast (30 seeds each), 3 to 5 s of
       one thread a read. Whole CI run of commit 040b0c2, with the model, the sequencer bench, the flow
       and three planted faults: 26 min 17 s on 8 cores, 21 min 56 s of it in the spec check.
   * - 10
     - medium
     - A read-failure probability from the DC differential misses the 30% that has not settled at STB.
     - The model takes the settled fraction after the worst preceding read from transistor runs at the
       same corner.
     - Model bench at every corner and at 1.14 V (CI run of commit 040b0c2). At slow the 1 MOhm read after
       a 50 kOhm read holds 67.2% of its final differential at STB and the 200 kOhm read after a 10 MOhm
       read 74.7%, and the model gives 0.18 ppm from 3.22 mV of margin against 0.63 mV of sigma. The
       squarer is referred through one collector (sigma_in over gm·Rc). A 1 MOhm read after a 1 MOhm
       read was not run for comparison.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - failing case
     - fix
     - test or run, and what it gave
   * - 1
     - With the 31 unselected cells always at 50 kOhm, their leakage at the fast corner lifts the trip by
       about 30 kOhm, away from the 250 kOhm limit, and helps every 200 kOhm read in the same way. An
       unprogrammed neighbour may be nearly open and leak nothing.
     - At 125 C the trip search reads with open neighbours, and cold with programmed ones. The 200 kOhm
       access read always has open neighbours and the 1 MOhm read programmed ones.
     - Trip and access benches as described, and the pattern bench since case 14 below.
   * - 2
     - Settling counted from the start of precharge gives two 10 ns poles 25 ns, or 71%, and the trip
       margin used the final differential. The collector pole adds about 3.6 ns more.
     - The sequencer gives 30 ns from the rise of PRE_N to STB. The pair runs 20 uA on 15 kOhm loads
       instead of 10 uA on 30 kOhm, which halves the collector pole at the same gain.
     - Settle bench at slow: 67.2% at the bases (extracted, commit e7ab183). The figure is under the 80%
       that the plan needs for 1 read in a million, so this case is still open and on signoff/pending.
   * - 3
     - A trip search that interpolates to a zero base differential and confirms 1% either side leaves out
       the pair and squarer offsets, which arise after the bases. In three samples of four both confirming
       reads agree and no trip is found.
     - The search interpolates only for a starting point, brackets it 2% either side, and bisects on latched
       DOUT until reads 1% apart differ, up to 16 reads.
     - tests/test_trip_search.py. Trip bench at typical over 8 seeds: flips found at base differentials
       from -2.4 to +2.0 mV, in 7 to 10 reads a sample.

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - test or run, and what it gave
   * - 11
     - high
     - Squarer latency. At slow a 914 kOhm read had the collectors at -9.6 mV at STB, yet D flipped 2 to 4 ns
       after STB, because the stages behind the first took 9 to 10 ns at that overdrive. The decision path
       set most of the trip's spread.
     - The squarer is held balanced while the pair settles (O at P, both gain stages at their replica
       node, H at its own threshold through a MIM) and released by a new sequencer output, BAL_N, 2.5 ns
       before STB. D and DB are held low while balanced. The structure stays two threshold-set stages, then
       the DICE latch on STB.
     - Squarer bench at slow (row squarer_decision, at most 2 ns): 1.89 ns extracted (commit b53c026),
       1.46 ns on the schematic. Trip at slow over the 30 locked seeds in CI: 570 to 839 kOhm, 2 samples over 800 kOhm, sigma 71.6 kOhm. Base
       differential at the flip, sigma over the 300-sample run: 1.01 mV (1.06 mV before the change).
   * - 12
     - medium
     - Bitline creep. The clamp near 1 uA recharges the bitline with a time constant near 12 ns, and at
       slow only 72% of the final base differential is there at STB.
     - Not changed. A larger standing current would put the sense nodes past the 60 mV that the
       specification allows at trip (46.7 mV at slow now, sense_drop bench, extracted), and the bitline is
       not precharged to the clamp level.
     - Settle bench at slow: 67.2% extracted (commit e7ab183), 74.1% with schematic blocks. On
       signoff/pending.
   * - 13
     - medium
     - Thin 1 MOhm margin at slow: -3.3 mV at the bases at STB, about 3 sigma of the decision-path offset.
     - Follows from 11 and 12. The model is to report it.
     - Pattern in CI at slow (commit 168584f): the 1 MOhm reads after a 50 kOhm read hold -3.08 and
       -3.12 mV at the bases at STB, the 200 kOhm reads 27.2 and 26.8 mV. Model bench at slow and 1.14 V
       (CI, commit 040b0c2): -3.21 mV at STB, 0.18 ppm with the model's 0.62 mV of offset. The transistor
       mismatch runs spread the flip by about 1.0 mV, with which the same margin fails about once in
       1,400 reads. The model's missing offset is on signoff/pending (model-offset).
   * - 14
     - medium
     - The pattern kept programmed neighbours at every corner, so at 125 C its 200 kOhm reads were helped by
       leakage.
     - The bitline fixture opens the cells from hot_open_from up above 27 C (a resistor expression in
       temper), and the pattern deck sets it to 8, so cells 8 to 31 are programmed cold and open hot.
     - Pattern in CI at every corner: 8 of 8 bits (10011001) at all five corners; at fast, with the unselected cells open, the 200 kOhm reads hold 9.7 and 9.5 mV at the bases at STB.

Findings of the review of the built read path
---------------------------------------------

Rows 20 and 21 of that review (active current with the bias pin and control drive; the first read after
wake-up with read_en already high) are not taken up here and stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - test or run, and what it gave
   * - 15
     - high
     - Margins taken at the wrong node and instant. The squarer decides on the collectors when BAL_N rises,
       but the benches and the model took the base differential at STB, which reads every static offset
       behind the bases about 1.5 times too large and overstates the settled fraction.
     - The trip read, the settle bench, the pattern and the model's two-read deck print C1 - C2 at the BAL_N
       edge, and the same over the pair gain, beside the base figure at STB. The model takes its settled
       fractions and margins from the collectors at release.
     - Model bench, CI run of commit a99f477: the 1 MOhm read after 50 kOhm at slow holds 53.8% of its
       held collector differential at release against 71.0% of the base differential at STB, and
       -2.62 mV input-referred at release against -3.40 mV at the bases at STB. Pattern, same run: the 1 MOhm
       reads at slow hold -2.53 and -2.45 mV at release, and every read of the eight at every corner
       reads right. Settled fraction on signoff/pending as settle-slow.
   * - 16
     - high
     - The squarer's stages behind the first spread the trip as much as its input pair, and the model
       counted the first stage only.
     - The R and G stages were not resized: four and two times their area halved their offset, but the
       1 mV decision at fast then took 5.4 and 4.3 ns, past the STB fall (squarer bench, schematic, hand
       runs). The model counts them from perturbed reads at the delay where a read near the trip decides.
     - Offset budget (make offset-budget, commit c80ae1a): squarer later stages 8.9 kOhm of trip sigma at
       slow and 21.6 kOhm at skew_fs (first stage 21.5 and 15.5). Model bench, CI run of commit a99f477:
       the model's trip sigma from all its groups is 67.6 kOhm at slow and 41.6 kOhm at skew_fs, against
       63.1 and 44.9 kOhm over the 30 locked seeds, within 7% at both.
   * - 17
     - high
     - O - P jumped by about +22 mV at release, so every read first turned toward DB, and reads near the
       trip decided late.
     - Both loads take their gate from a node L, to which O and P are each joined while held, and the R
       stage takes O - P, so the release puts the same charge on both sides. The sequencer releases the
       squarer and strobes half a clock later (32.5 and 35 ns after the read starts).
     - Squarer bench, squarer extracted, CI run of commit a99f477: kick referred to the collectors
       -0.095, -0.059, +0.016, -0.108 and -0.054 mV at slow, typical, fast, skew_sf and skew_fs (stretch
       row squarer_kick, within 0.2 mV); 15 mV decision 1.25 ns at slow (row squarer_decision), 2.11 to
       3.20 ns elsewhere; 1 mV decision 3.21 ns at slow and 5.23 and 7.00 ns at fast and skew_fs, past the
       5 ns to the STB fall, on signoff/pending as squarer-decision-small. Access bench, same run: D or DB
       high 2.65 ns or more before the STB fall, access at most 37.60 ns.
   * - 18
     - medium
     - tools/waveform.py ignored a decision after the STB edge and printed about 33 ns of margin for it, and a
       test locked that in.
     - The decision is timed against the STB fall, and no D or DB high then is an error. The test now
       expects -1 ns for a rise 1 ns after the fall.
     - tests/test_waveform.py in make test: 183 tests pass in the CI run of commit a99f477 (make test), among them a decision 1 ns after the STB fall at
       -1 ns and neither output high at the fall as an error.
   * - 19
     - medium
     - An undecided squarer wrote all four DICE nodes low, and the latch resolved on its own mismatch after
       STB fell (DOUT at 0.187 and 0.286 V at the access time in two slow trip searches, hand runs on commit
       d90e1a5 with the later strobe).
     - Each write of the latch is a stack of a strobe device and a data device, so only a decided squarer
       writes and an undecided one leaves DOUT at its last bit. The trip search and the pattern count a read
       with neither D nor DB high at the STB fall, or DOUT between 10% and 90% of VDD, as a failed read.
     - Near-trip reads (make near-trip, budget/kayread_budget.toml, commit a99f477), two seeds at fast and
       skew_fs: 7 of the 8 reads at 0.99 and 1.01 times the trip are undecided at the STB fall, and DOUT sits
       at most 0.1 mV from a rail at the access time in all 8. Trip bench in CI: 243 failed reads over the
       150 searches, none counted as a bit. Latch configuration SIGNOFF PASS, write 0.41 ns at the slow
       crossing.
   * - 22
     - low
     - The squarer bench reached its operating point only by ngspice's transient fallback.
     - The bench starts enabled and held, so that the operating point finds every node of the squarer held
       through its balance switches (O and P at L, R and G at Q, H at its own threshold), and a nodeset
       starts the latch, which D and DB low do not write. Its first release, with equal collectors, gives
       the kick.
     - Squarer bench in the CI run of commit a99f477: the nominal runs and 59 of 60 mismatch samples
       converge by gmin stepping. Slow sample 17 still needs the transient fallback in its last
       threshold release, so this row stays open on signoff/pending as squarer-operating-point.

Findings of the review of the read margin work
----------------------------------------------

The revision that answers these findings (an offset-cancelled decision) was itself reviewed by reading
before it was built. Rows 24, 26 and 28 ask for the sinks' work and the long runs, which are not done yet
and stay open on signoff/pending. Figures below are from signoff sim runs on schematic cells unless a row
says otherwise, and each names its commit.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - test or run, and what it gave
   * - 23
     - high
     - The squarer's threshold set the fast edge. Fast sample 7 read 0 with +4.4 mV at the collectors and 1
       only with +8.0 mV, and 243 reads of the 150 CI searches gave no bit.
     - The squarer is replaced by coupling capacitors, two threshold-set inverters held at their thresholds
       during a join of the sense nodes, and a cross-coupled latch powered by STB (kayread_decision).
     - Decision bench, commit cc068ca: threshold sigma 0.60 mV at slow and 0.81 mV at fast over 30 seeds
       (row squarer_threshold, at most 1 mV), 0.1 mV decided 0.65 ns after the STB rise at slow. Trip bench
       at all five corners over 30 seeds: no read without a bit, fast 280.6 to 307.4 kOhm.
   * - 24
     - high
     - The settled fraction cannot reach 80% in this structure.
     - The decision is taken when STB rises, as late as the access time allows, and the fraction is printed.
     - Settle bench at slow, commit a4368bb: a 1 MOhm read after 50 kOhm holds 69.8% of its held collector
       change at the firing (73.6% at the bases). The offset budget at slow is not yet rerun on the new chain.
   * - 25
     - high
     - Neither a latch behind the squarer's first stage nor one on the collectors brings the threshold down.
     - The offsets behind the bases are stored on the coupling capacitors, and the latch sits behind the
       inverters' gain.
     - Decision_pair bench at slow, 30 seeds, commit cc068ca: the pair and chain referred to the bases spread
       0.35 mV (0.54 mV before), over the 0.15 mV aimed at. Stretch row pair_chain_offset, on
       signoff/pending with the attempts in the design notes.
   * - 26
     - medium
     - A preset copied from the replica sits at the wrong level.
     - No preset is built yet. The sinks' share is to be cut by area first.
     - Not yet run.
   * - 27
     - medium
     - CI did not fit its 30 minutes.
     - The trip search of the plan: two reads around the corner's nominal trip, interpolation of the latch
       input in conductance, two confirming reads, bisection only when a confirmation fails.
     - Trip bench, 150 searches over five corners, commit cc068ca: 4.4 to 4.6 reads a sample on average. CI
       time by phase is in the design notes (Read cost).
   * - 28
     - high
     - The locked seeds flatter the slow edge (other seeds gave 551 to 911 kOhm).
     - The pair's offset is stored during the join. The sinks' part is not yet done.
     - Trip at slow over the 30 locked seeds, commit cc068ca: 666.3 to 728.3 kOhm, sigma 2.3%. The runs over
       other seeds and over 300 samples are not yet made.
   * - 29
     - low
     - The datasheet named one run in its conditions and took its tables from another.
     - The datasheet names one run, the CI run that made its tables.
     - Reading doc/datasheet.rst against that run.
   * - 30
     - low
     - Two samples of make trip-300-fast gave no value after ngspice stopped on an empty netlist.
     - The logs were gone. ngspice prints that message last whenever a subcircuit is missing, so a read
       that included a file of the live tree while it was being edited would end that way. Each read now
       carries its own copies of the project's include files, checked for a whole .subckt to .ends, and a
       stop names its deck and ngspice's first error lines.
     - tests/test_trip_search.py (a read with a cell missing fails with its cause). Not reproduced, since
       the 300-sample run was not repeated.
   * - 31
     - high
     - A coupling capacitor into a large latch input loses more than it cancels.
     - The capacitors drive small inverters (15 fF of input) and the latch sits behind their gain.
     - Settle bench at slow, commit a4368bb: divider 0.874, chain gain 20.5. Model at slow: kT/C 0.26 mV at
       the collectors, 0.033 mV at the bases, counted as noise.
   * - 32
     - high
     - The stored offset is incomplete when C_c loads the collector.
     - C_c of 107 fF behind 15 fF of inverter input.
     - Settle bench, commit a4368bb: 15.5% of a static collector offset reaches the firing at slow, 9.1% at
       fast. The model reads 22% of the pair's own offset at slow (perturbed read).
   * - 33
     - medium
     - Coupled nodes float at idle.
     - BAL_N is low in reset, power-down, wake-up and between reads, and the sequencer's testbench and
       reset test check it.
     - Sequencer bench: 0 failures and 0 unknown outputs (signoff sim, commit 6eca67c). Decision bench:
       every operating point found by gmin stepping.
   * - 34
     - high
     - A read after an unprogrammed cell tripped over 800 kOhm at slow.
     - G1 with G2 and C1 with C2 joined until the next precharge.
     - Trip bench after both reads, CI run of commit c86f038: mean shift 1.19% at slow. Slow still missed extracted.
