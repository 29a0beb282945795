Kayread datasheet
=================

Kayread is the read path of an antifuse OTP trim store on IHP SG13G2. It reads one cell of a 32-cell
bitline in 40 ns or less from 1.14 to 1.32 V and -40 to 125 C. An NMOS clamp holds the bitline near
0.25 V, and the cell current is compared with the current of a 480 kOhm rhigh reference by an npn13G2 pair
of 32 devices a side. The pair's collectors drive two threshold-set inverters through coupling
capacitors, which store the pair's own offset while the sense nodes are joined, and a latch fired by the
strobe decides on the amplified change. A DICE latch holds the bit. A SystemVerilog sequencer times each read from a 200 MHz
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
     - pair tail and threshold-set inverters on
   * - BAL_N
     - input
     - low joins SN with SNR and holds each inverter at its threshold. High releases both
   * - STB
     - input
     - the rise fires the decision latch, and the DICE latch is written while it is high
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
   * - 1 and 2
     - SN and SNR stay joined and the inverters held, so the collectors settle to the pair's own offset,
       which the coupling capacitors store. BAL_N rises halfway through clock 2, 10 ns after precharge ends
   * - 3 to 6
     - the bitline settles at the clamp level, the sense nodes part by the difference of the two path
       currents, and the inverters amplify the collectors' change
   * - 7
     - STB rises at the start and fires the latch, and the DICE latch takes its decision while STB is high.
       BAL_N falls with STB and the next join begins. valid is high. The
       word line and SEL fall at the end of the clock, unless the next read starts there, in which case
       SEL stays high and the word line moves to the next cell. DOUT holds the bit

SAE stays high from the end of the wake-up until enable falls. The access time runs from the read_en
edge, 2 ns before the edge that takes it, to DOUT crossing VDD/2. D and DB stay low until the latch has
fired, so the DICE latch is written only by a decided read. BAL_N is low in reset, power-down, wake-up and
between reads, so no coupled node floats.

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
the latched DOUT. A read that leaves the squarer undecided at the STB fall gives no bit, and the search
closes its decided reads on that stretch from both sides to 1%. It runs with 30 fixed mismatch seeds at each
corner, with the unselected cells programmed when cold and open when hot, each the worse case there.

.. list-table::
   :header-rows: 1

   * - corner
     - lowest (kOhm)
     - highest (kOhm)
     - mean (kOhm)
     - sigma (kOhm)
     - limit
   * - typical
     - 394.7
     - 539.0
     - 469.8
     - 37.9
     - 250 to 800
   * - slow
     - 574.4
     - 789.1
     - 676.2
     - 63.1
     - 250 to 800
   * - fast
     - 243.7 (1 of 30 under, not met)
     - 332.2
     - 290.4
     - 22.5
     - 250 to 800
   * - skew_sf
     - 476.4
     - 619.3
     - 547.0
     - 40.1
     - 250 to 800
   * - skew_fs
     - 286.8
     - 447.0
     - 371.0
     - 44.9
     - 250 to 800

Bench trip, CI run of commit a99f477, view extracted. Over 300 seeds at fast (make trip-300-fast, commit
a99f477) 298 samples give 243.7 to 401.3 kOhm, mean 299.8 and sigma 25.2 kOhm, with 3 under 250 kOhm; two
samples gave no value. The slow 300-sample run was not repeated on this design.

.. image:: plots/trip_corners.png

The fast corner does not meet the row, and slow meets it 1.4% inside the upper edge. The spread at slow is
set by the pair and the front end (offset budget in the design notes), and the low fast sample by the
squarer's threshold over a pair gain of 4.6 hot. No reference scale clears both edges.

Access time
-----------

From the read_en edge to DOUT crossing VDD/2, for a 200 kOhm read after a 10 MOhm read (unselected cells
open) and a 1 MOhm read after a 50 kOhm read (unselected cells programmed). Bench access, sequencer in
Icarus through d_cosim, view extracted, CI run of commit a99f477, limit 40 ns. D or DB is high 2.65 ns or
more before the STB fall in every one of these reads.

.. list-table::
   :header-rows: 1

   * - corner
     - 200 kOhm (ns)
     - 1 MOhm (ns)
   * - typical
     - 37.25
     - 37.44
   * - slow
     - 37.33
     - 37.60
   * - fast
     - 37.20
     - 37.33
   * - skew_sf
     - 37.29
     - 37.48
   * - skew_fs
     - 37.28
     - 37.50

The access time is set by the clock: STB falls 7.5 clocks after the edge that takes read_en, which comes
2 ns after read_en. A read at slow:

.. image:: plots/read_slow.png

Read margins
------------

The margin of a read is the collector differential C1 - C2 when BAL_N releases the squarer, the node and
instant at which it decides, over the pair gain so that it is referred to the bases. It is taken for the
edge cells after the worst preceding read, from the two-read runs of the model bench (transistors, view
extracted, CI run of commit a99f477), against the model's offset and noise at the same instant. Positive is
toward the correct bit for the 200 kOhm cell, negative for the 1 MOhm cell.

.. list-table::
   :header-rows: 1

   * - corner
     - 200 kOhm after 10 MOhm (mV)
     - 1 MOhm after 50 kOhm (mV)
     - offset sigma, model (mV)
     - noise sigma, model estimate (mV)
     - smaller margin (sigma)
   * - typical
     - 17.37
     - -6.00
     - 1.05
     - 0.17
     - 5.6
   * - slow
     - 24.77
     - -2.58
     - 0.82
     - 0.14
     - 3.1
   * - fast
     - 7.58
     - -12.00
     - 1.43
     - 0.22
     - 5.3
   * - skew_sf
     - 20.36
     - -4.54
     - 0.89
     - 0.15
     - 5.0
   * - skew_fs
     - 12.57
     - -8.25
     - 1.46
     - 0.20
     - 8.6

The 1 MOhm read at slow has 3.1 sigma, under the 5 sigma aimed at; every other edge read has 5.0 or more.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
     - bench, corner
   * - active current, reading continuously at 25 MHz
     - 58.6 uA
     - 60 uA
     - active, typical, view extracted
   * - power-down current, 1 us after EN falls, 32 cells' leakage included
     - 251 nA
     - 500 nA
     - powerdown, fast, view extracted

The sequencer runs from its own digital supply, which neither figure counts.

Model
-----

The read-path model (model/kayread_model.py) takes the clamp level, the reference current, the leakage, the
sense-node transresistance, the pair gain, the collectors' settled fractions at release and the noise from
block runs at each corner. Its offset is one term a group of devices, each input-referred at the squarer's
release: the pair's from the kit's npn13G2 area spread, every other group's from reads of the whole read
path at the transistor trip with one device moved a known step, times the kit's sigma of that device. The
model bench also finds the transistor trip with mismatch off at the same corner (CI run of commit a99f477).

.. list-table::
   :header-rows: 1

   * - corner
     - model trip (kOhm)
     - transistor trip (kOhm)
     - error (limit 10%)
     - read-failure probability at 1.14 V (ppm)
   * - typical
     - 480.6
     - 476.6
     - 0.84%
     - 0.022
   * - slow
     - 698.5
     - 682.0
     - 2.42%
     - 927
   * - fast
     - 287.7
     - 295.0
     - 2.48%
     - 0.34
   * - skew_sf
     - 558.9
     - 557.3
     - 0.30%
     - 0.22
   * - skew_fs
     - 383.7
     - 366.8
     - 4.62%
     - 0.0095

The model's trip sigma is 67.6 kOhm at slow and 41.6 kOhm at skew_fs, against 63.1 and 44.9 kOhm over the
30 locked seeds. The read-failure probability is the specification's stretch row (below 1 ppm) and gates
nothing; it is missed at slow, where the 1 MOhm read has 3.1 sigma of margin.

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
     - 0.442 and 0.405 ns
     - 0 or more
   * - setup and hold slack, fast Liberty (1.32 V, -40 C), 5% derate
     - 1.262 and 0.180 ns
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
loop. The squarer bench starts held, and its operating point converges by gmin stepping in the nominal runs
and 59 of 60 mismatch samples; one slow sample needs ngspice's transient fallback (CI run of commit a99f477,
on signoff/pending). The DICE latch is bistable by design. While STB is high, D pulls X1 and X3 low and DB pulls X0 and X2 low,
each through a stack of a strobe device and a data device.

Rows still open
---------------

Every row and item still open is on signoff/pending with its figure and run. In short: the trip at fast
(243.7 kOhm, 1 of 30 under 250), the squarer threshold sigma (1.48 mV at slow, 1.92 mV at fast against the
plan's 1 mV), the collectors' settled fraction at release at slow (53.8% against 80%), the sense-node pole
(not rerun), the crossings (bitline 0.286 V at slow process hot, pair gain 4.23 at fast process and
1.14 V), the squarer's decision at the other corners and for 1 mV at fast and skew_fs, one squarer mismatch
sample's operating point, the read-failure probability at slow, and the CI time.

Not run: the transient noise of a read (ngspice devices are silent in transient, so noise is the model's
estimate from .noise), a 1 MOhm read after a 1 MOhm read for comparison with the worst history, and LVS of
the sequencer's routed layout (the flow's make lvs fails as installed).

Layout
------

The five leaf blocks of the core are drawn from the kit's device cells and pass DRC and LVS in their own
configurations. The pair places 32 + 32 npn13G2 and 64 neutralising devices in common-centroid rows.

.. image:: layout/kayread_pair.png
