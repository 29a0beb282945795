Kayread datasheet
=================

Kayread is the read path of an antifuse OTP trim store on IHP SG13G2. It reads one cell of a 32-cell
bitline in 40 ns or less from 1.14 to 1.32 V and -40 to 125 C. An NMOS clamp holds the bitline near
0.25 V, and the cell current is compared with the current of a 480 kOhm rhigh reference by an npn13G2 pair
of 32 devices a side. Two threshold-set stages, held balanced while the pair settles, square the collector
differential, and a DICE latch holds the bit. A SystemVerilog sequencer times each read from a 200 MHz
clock. The trip resistance follows the reference resistor, so it moves with the rhigh corner and
temperature and little else.

A programmed cell (50 to 200 kOhm) reads 1 and an unprogrammed cell (1 MOhm or more) reads 0. Every figure
is taken before any trim, since there is none.

Ports
-----

Read path (kayread_read_path):

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.14 to 1.32 V
   * - BL
     - analog
     - bitline of the 32 cells, each an access NMOS whose gate is its word line
   * - IBIAS
     - input
     - 1 uA into the pin while EN is high
   * - EN
     - input
     - bias on. Low is power-down, with BL and BLREF discharged and every branch open
   * - PRE_N
     - input
     - low precharges the sense nodes and equalises BL with the reference bitline
   * - SEL
     - input
     - select switch of the bitline and its dummy on the reference side
   * - SAE
     - input
     - pair tail and squarer on
   * - BAL_N
     - input
     - low holds the squarer balanced, high lets it decide
   * - STB
     - input
     - DICE latch transparent while high
   * - DOUT
     - output
     - 1 for a programmed cell

Sequencer (kayread_sequencer):

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - port
     - direction
     - function
   * - clk
     - input
     - 200 MHz
   * - rst_n
     - input
     - asynchronous reset, low active. Every output goes to its idle level at once
   * - enable
     - input
     - raises EN. The first read waits out a wake-up of 100 clocks
   * - read_en
     - input
     - reads repeat every eight clocks while it is high
   * - addr[4:0]
     - input
     - cell to read, taken with read_en
   * - EN, PRE_N, SEL, SAE, BAL_N, STB
     - output
     - to the read path through the kit's sg13g2_buf_2
   * - WL[31:0]
     - output
     - one-hot word lines
   * - valid
     - output
     - DOUT holds the bit of the read just ended

enable, read_en and addr are synchronous to clk and must be set up 2 ns before the rising edge that takes
them.

Read cycle
----------

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - clock (5 ns)
     - action
   * - 0
     - SEL and the word line rise. PRE_N is low for the first half, which precharges SN and SNR and
       equalises BL with BLREF
   * - 1 to 5
     - the bitline settles at the clamp level and the pair follows the two path currents, while the
       squarer is held balanced
   * - 6
     - BAL_N rises halfway through and releases the squarer, 30 ns after precharge ends
   * - 7
     - STB is high in the first half, and the DICE latch takes the squarer's decision. valid is high. The
       word line and SEL fall at the end of the clock, unless the next read starts there, in which case
       SEL stays high and the word line moves to the next cell. DOUT holds the bit

SAE stays high from the end of the wake-up until enable falls. The access time runs from the read_en
edge, 2 ns before the edge that takes it, to DOUT crossing VDD/2. The latch is written only by a squarer
that has decided (D or DB high), so a read that has not decided when STB falls leaves DOUT at its last
bit, at a rail.

Conditions
----------

Every figure below is from the CI run of commit 040b0c2 (`signoff run signoff/kayread.toml`) unless its
table says otherwise. In that run the five drawn leaf blocks (clamp bias, sense path, pair, squarer and
latch) were simulated from their extracted layouts with capacitance only, and the reference and the wiring
between blocks from their schematics with estimated wire loads. The tables call this view extracted. The
plots are drawn by doc/plots.py from the same run (`make plots` after `make signoff`), and the layout picture
by layout/snapshot.py.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - supply
     - temperature
     - resistors, capacitors, npn13G2
   * - typical
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 125 C
     - bcs
   * - skew_sf
     - sf
     - 1.14 V
     - -40 C
     - typical
   * - skew_fs
     - fs
     - 1.14 V
     - 125 C
     - typical

Trip resistance
---------------

The trip resistance is the cell resistance at which a read flips, found by the trip bench with a bisection on
the latched DOUT (reads 1% apart must differ). It runs with 30 fixed mismatch seeds at each corner, with the
unselected cells programmed when cold and open when hot, each the worse case there.

.. list-table::
   :header-rows: 1

   * - corner
     - lowest (kOhm)
     - highest (kOhm)
     - mean (kOhm)
     - sigma (kOhm)
     - limit
   * - typical
     - 405.4
     - 588.1
     - 486.0
     - 45.9
     - 250 to 800
   * - slow
     - 570.0
     - 838.9 (2 of 30 over, not met)
     - 693.6
     - 72.9
     - 250 to 800
   * - fast
     - 253.8
     - 361.5
     - 303.5
     - 27.3
     - 250 to 800
   * - skew_sf
     - 480.3
     - 668.7
     - 563.1
     - 47.8
     - 250 to 800
   * - skew_fs
     - 301.4
     - 501.6
     - 388.3
     - 49.4
     - 250 to 800

Bench trip, view extracted. Over 300 seeds at slow (make trip-300, commit 46a4a7b, clamp bias, sense paths,
pair and latch extracted, squarer and reference from their schematics) the mean is 701.0 kOhm, the sigma
84.8 kOhm and the highest 1001.8 kOhm, with 40 samples over 800 kOhm.

.. image:: plots/trip_corners.png

The slow corner does not meet the row. The mean sits where the reference's rhigh puts it (698 kOhm by the
model), and the spread of the flip at the bases, about 1.0 mV, is nearly twice what the plan budgets at
-40 C. The design notes keep the three attempts and the change of squarer structure.

Access time
-----------

From the read_en edge to DOUT crossing VDD/2, for a 200 kOhm read after a 10 MOhm read (unselected cells
open) and a 1 MOhm read after a 50 kOhm read (unselected cells programmed). Bench access, sequencer in
Icarus through d_cosim, view extracted, limit 40 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - 200 kOhm (ns)
     - 1 MOhm (ns)
   * - typical
     - 34.75
     - 34.82
   * - slow
     - 34.83
     - 34.94
   * - fast
     - 34.70
     - 34.74
   * - skew_sf
     - 34.77
     - 34.86
   * - skew_fs
     - 34.80
     - 34.87

The access time is set by the clock: STB falls 6.5 clocks after the edge that takes read_en, which comes
2 ns after read_en. A read at slow:

.. image:: plots/read_slow.png

Read margins
------------

The base differential at STB (SNR - SN) of the edge cells after the worst preceding read, from the two-read
runs of the model bench (transistors, view extracted), against the offset and noise of the model at the same
corner. Positive is toward the correct bit for the 200 kOhm cell, negative for the 1 MOhm cell.

.. list-table::
   :header-rows: 1

   * - corner
     - 200 kOhm after 10 MOhm (mV)
     - 1 MOhm after 50 kOhm (mV)
     - offset sigma, model (mV)
     - noise sigma, model estimate (mV)
     - smaller margin (sigma)
   * - typical
     - 19.82
     - -7.07
     - 0.78
     - 0.17
     - 8.8
   * - slow
     - 27.44
     - -3.21
     - 0.62
     - 0.14
     - 5.1
   * - fast
     - 9.43
     - -13.00
     - 1.02
     - 0.22
     - 8.4
   * - skew_sf
     - 22.23
     - -5.29
     - 0.63
     - 0.15
     - 8.2
   * - skew_fs
     - 15.49
     - -9.59
     - 1.01
     - 0.20
     - 9.7

The transistor mismatch runs spread the base differential at the flip with a sigma of about 1.0 mV at slow
(0.95 mV over the 30 locked seeds, 1.01 mV over 300), more than the model's 0.62 mV. Against that spread the
1 MOhm read at slow has 3.2 sigma of margin.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
     - bench, corner
   * - active current, reading continuously at 25 MHz
     - 57.1 uA
     - 60 uA
     - active, typical, view extracted
   * - power-down current, 1 us after EN falls, 32 cells' leakage included
     - 263 nA
     - 500 nA
     - powerdown, fast, view extracted

The sequencer runs from its own digital supply, which neither figure counts.

Model
-----

The read-path model (model/kayread_model.py) takes the clamp level, the reference current, the leakage, the
sense-node transresistance, the pair gain, the settled fractions and the noise from block runs at each corner,
and the offsets from the kit's mismatch coefficients. The model bench also finds the transistor trip of the
read path with mismatch off at the same corner.

.. list-table::
   :header-rows: 1

   * - corner
     - model trip (kOhm)
     - transistor trip (kOhm)
     - error (limit 10%)
     - read-failure probability at 1.14 V (ppm)
   * - typical
     - 480.6
     - 478.5
     - 0.44%
     - 2.5e-12
   * - slow
     - 698.5
     - 685.8
     - 1.85%
     - 0.18
   * - fast
     - 287.7
     - 299.8
     - 4.03%
     - 6.7e-10
   * - skew_sf
     - 558.9
     - 556.8
     - 0.39%
     - 1.8e-10
   * - skew_fs
     - 383.7
     - 379.7
     - 1.05%
     - 2.1e-16

The read-failure probability is the specification's stretch row (below 1 ppm) and gates nothing. It is met
by the model's figure at every corner, but the model's offset misses part of the transistor spread (see Read
margins), and with the measured spread the 1 MOhm read at slow fails about once in 1,400 reads.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - failures in the self-checking testbench, Icarus
     - 0
     - 0
   * - output bits unknown after reset, Icarus
     - 0
     - 0
   * - routing violations after the stock OpenROAD flow
     - 0
     - 0
   * - setup and hold slack, slow Liberty (1.08 V, 125 C), 5% derate
     - 0.373 and 0.381 ns
     - 0 or more
   * - setup and hold slack, fast Liberty (1.32 V, -40 C), 5% derate
     - 1.227 and 0.186 ns
     - 0 or more

Benches sequencer and flow, at 200 MHz.

Stability and start-up
----------------------

The pair's cross-coupled neutralising devices are the only feedback path in an amplifier. Its stability is
shown by the sense_ac bench, an AC run of the sense nodes with the cell equal to the reference: peaking
0 dB at slow and at fast (drawn blocks extracted, commit e7ab183). No block biases itself. The bias comes
from a 1 uA current into IBIAS, the clamp gate from a diode-connected replica on that current, and every
mirror from the same current, so no start-up state exists to show. While balanced, O and P are held at the load-gate node L and the
squarer's output stage at its own threshold by switches, which set their levels each read rather than by a
loop. The squarer bench starts from a DC operating point with every node on a path, with no transient
fallback. The
DICE latch is bistable by design. While STB is high, D pulls X1 and X3 low and DB pulls X0 and X2 low,
each through a stack of a strobe device and a data device.

Rows still open
---------------

- Trip resistance at slow: 570.0 to 838.9 kOhm over 30 seeds, 2 over 800 kOhm (above). Not met after three
  recorded attempts.
- Squarer threshold sigma (a row of the plan): 1.01 mV at slow and 1.04 mV at fast against 1 mV.
- Settled fraction at STB at slow: 67.2% against the plan's 80% (model bench, 1 MOhm after 50 kOhm).
- Sense-node pole: 10.95 MHz at slow and 13.9 MHz at fast against the plan's 15 MHz (sense_ac bench,
  commit e7ab183).
- At the crossings of the ranges (make crossings, commit e7ab183): the bitline level is 0.286 V at slow
  process hot (window 0.22 to 0.28 V), and the pair gain 4.23 at fast process and 1.14 V (at least 4.5).
  The access time there stays at most 33.95 ns with the old 1 ns input setup.
- The model's offset, 0.62 mV at slow, is under the transistor spread of about 1.0 mV.
- Squarer decision after release (a row of the plan, 2 ns, met at slow with 1.89 ns): 2.29, 2.77 and 3.47 ns
  at typical, fast and skew_fs, printed only (1.91 ns at skew_sf).

Not run: the transient noise of a read (ngspice devices are silent in transient, so noise is the model's
estimate from .noise), a 1 MOhm read after a 1 MOhm read for comparison with the worst history, and LVS of
the sequencer's routed layout (the flow's make lvs fails as installed).

Layout
------

The five leaf blocks of the core are drawn from the kit's device cells and pass DRC and LVS in their own
configurations. The pair places 32 + 32 npn13G2 and 64 neutralising devices in common-centroid rows.

.. image:: layout/kayread_pair.png
