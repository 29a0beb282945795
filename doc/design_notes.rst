Design notes
============

These notes keep each design failure met on the way to the first whole read path, with its cause and the fix
that the circuit now carries. Figures name the bench, the corner and the commit of the run that made them.
Every run is on schematic transistors with the corners and mismatch of signoff/kayread.toml. Runs marked as
hand runs are decks that signoff wrote, rerun by hand with more nodes saved or with a DC analysis in place of
the transient.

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

The trip row at slow is not met. Three attempts are recorded.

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

Read cost
---------

One trip read, a 38.5 ns transient of the whole core with its bias, takes 3 to 5 s of one thread under
``signoff sim`` with eight runs sharing the machine (trip bench at slow, commit 9c26016). A trip sample
takes 7 to 10 reads, so the 150 trip runs cost about 75 to 125 CPU minutes, 10 to 16 minutes on 8 cores.
The whole CI run on commit 4c90324, with 150 trip runs of up to 16 reads, took 906 s, 894 s of it in the
spec check. On commit 649c597 it took 844 s, 833 s of it in the spec check, well inside the two hours that CI
allows and the 30 minutes that it aims at.
