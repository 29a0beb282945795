Design review
=============

The plan was reviewed before design work by reading and hand calculation, and again later for three cases
that it had not covered. We keep each finding here with the fix that the circuit carries and the run that
covers it. Figures are from schematic transistors under ``signoff sim`` with signoff/kayread.toml, at the
corner named, on commit 9c26016 unless the row says otherwise. Nothing here is from an extracted layout,
because the core is not drawn yet.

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
     - Access bench at typical: squarer decision 21.5 and 16.9 ns before STB for 200 kOhm and 1 MOhm
       (at least 5 ns wanted). The squarer bench of its own, ±15 mV collector steps at every corner, is
       not built yet and is on signoff/pending.
   * - 2
     - high
     - Squarer threshold referred to the bases through one collector, not the full gain. With 0.99 mV of
       total sigma, one of 30 slow samples passes 800 kOhm with 35% chance.
     - 32 separate npn13G2 a side, squarer sized for 1 mV of threshold sigma, the worst of 30 samples
       budgeted at 3.3 sigma.
     - Not yet met. Trip bench at slow over the 30 locked seeds: 584 to 917 kOhm, with 3 samples over 800 kOhm. The squarer's dynamic
       offset is the largest term (see the design notes). The squarer bench over 30 seeds and the
       300-sample slow run are not built or run yet.
   * - 3
     - high
     - Base-collector capacitance multiplied by the stage gain puts about 375 fF on each sense node, so
       only 56 to 66% of the base differential is there at STB.
     - Cross-coupled neutralising npn13G2 (emitter tied to base), one per pair device, 32 a side.
     - sense_ac bench at typical: pole 15.2 MHz, peaking 0 dB (pole at or above 15 MHz and
       under 1 dB wanted). Settle bench at typical (1 MOhm after 50 kOhm): 73.4% of the base differential held to 192 ns is there at STB, and 66.6% at the collectors. The slow and
       fast AC runs are not run yet.
   * - 4
     - high
     - A 50 kOhm read leaves BL 46 mV low and the weak clamp recharges it slowly, so a 1 MOhm read right
       after it can read wrong. The old pattern never made that read.
     - BL and BLREF joined during precharge, pattern order 50 k, 1 M, 10 M, 200 k, 200 k, 10 M, 1 M, 50 k,
       timed reads after the worst history.
     - Pattern bench at typical: 8 of 8 bits (10011001). Base differential at STB over the eight reads
       -13.3 to 118.4 mV.
   * - 5
     - high
     - BL carries about 350 fF against 321 fF on BLREF, so the cell path carries excess recharge at STB
       and the slow trip moves by about 17 kOhm.
     - 31 dummy access NMOS with open sources on BLREF, and a dummy bitline of wire rather than MIM
       (a MIM follows its own corner, which put the slow trip at 556 kOhm).
     - Balance bench at typical, cell equal to the reference: clamp currents differ by -0.07% at STB
       (within 0.5% wanted). The extracted BL and BLREF comparison waits for the drawn core.
   * - 6
     - high
     - In power-down the collectors rise to VDD and the squarer's replica conducts at full drain voltage,
       over 500 nA at the fast corner.
     - Every branch opened at its source by SAE or EN, the bias twin opened by its own switch, long L on
       the devices that hold nodes at a rail.
     - Power-down bench at fast (the row's only corner): 240 nA against 500 nA.
   * - 7
     - medium
     - Every fixture cell read 1, so DOUT never crossed for a 200 kOhm read and the access row judged
       nothing.
     - Timed read after a 10 MOhm read (for 200 kOhm) or a 50 kOhm read (for 1 MOhm). DOUT must start
       within 10% of the opposite rail, else the run gives no figure.
     - tests/test_posts.py (a DOUT already high fails, a crossing 33 ns after read_en reads 33 ns). Access
       bench at typical: 33.74 ns for 200 kOhm and 33.79 ns for 1 MOhm ns.
   * - 8
     - medium
     - A tail switched at its gate moves 0.27 pF every read from a 1 uA bias, and the tail sags read by
       read.
     - Tail gate left on its bias line, a series NMOS at the source switched by SAE, which stays high for
       as long as the path is enabled.
     - Pattern bench at typical: tail 20.19 uA in the first read and 20.35 uA in the eighth.
       Active bench at typical: 51.8 uA against 60 uA.
   * - 9
     - high
     - At the pattern's rate the 150 trip runs alone take 50 minutes of wall time.
     - One read a simulation from a settled bias, controls through the same buffers on the sequencer's
       timing, stop at 38.5 ns, and a bisection on latched DOUT (see case 3 below).
     - Trip bench: 7 to 10 reads a sample at typical (8 seeds), slow and fast (30 seeds each), 3 to 5 s of one thread a read. Whole CI run on record: 906 s on commit 4c90324.
   * - 10
     - medium
     - A read-failure probability from the DC differential misses the 30% that has not settled at STB.
     - The model takes the settled fraction after the worst preceding read from transistor runs at the
       same corner.
     - The model is not built yet, so this is not run. The settle bench that will feed it gives
       72.2% at the bases and 61.4% at the collectors at slow.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - failing case
     - fix
     - test or run, and what it gave
   * - 11
     - With the 31 unselected cells always at 50 kOhm, their leakage at the fast corner lifts the trip by
       about 30 kOhm, away from the 250 kOhm limit, and helps every 200 kOhm read in the same way. An
       unprogrammed neighbour may be nearly open and leak nothing.
     - At 125 C the trip search reads with open neighbours, and cold with programmed ones. The 200 kOhm
       access read always has open neighbours and the 1 MOhm read programmed ones.
     - Trip and access benches as described. The pattern bench keeps programmed neighbours at every
       corner, because the fixture takes its cells as subcircuit parameters, which ngspice cannot
       evaluate against the temperature, so the rule stands on signoff/pending. Pattern at fast with open neighbours, a hand run of the same deck: 8 of 8 bits at fast and at skew_fs (the deck of commit 9c26016 with the neighbours set to 1 GOhm, run by hand).
   * - 12
     - Settling counted from the start of precharge gives two 10 ns poles 25 ns, or 71%, and the trip
       margin used the final differential. The collector pole adds about 3.6 ns more.
     - The sequencer gives 30 ns from the rise of PRE_N to STB. The pair runs 20 uA on 15 kOhm loads
       instead of 10 uA on 30 kOhm, which halves the collector pole at the same gain.
     - Settle bench at slow: 72.2% at the bases and 61.4% at the collectors. The base figure is under the 80% that the plan needs for
       1 read in a million, so this case is still open and on signoff/pending.
   * - 13
     - A trip search that interpolates to a zero base differential and confirms 1% either side leaves out
       the pair and squarer offsets, which arise after the bases. In three samples of four both confirming
       reads agree and no trip is found.
     - The search interpolates only for a starting point, brackets it 2% either side, and bisects on latched
       DOUT until reads 1% apart differ, up to 16 reads.
     - tests/test_trip_search.py. Trip bench at typical over 8 seeds: flips found at base differentials
       from -2.4 to +2.0 mV, in 7 to 10 reads a sample.
