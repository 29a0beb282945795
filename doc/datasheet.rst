Kayread datasheet
=================

Kayread is the read path of an antifuse OTP trim store on IHP SG13G2. It reads one cell of a 32-cell
bitline in 40 ns or less from 1.14 to 1.32 V and -40 to 125 C. An NMOS clamp holds the bitline near
0.25 V, and the cell current is compared with the current of a 480 kOhm rhigh reference by an npn13G2 pair
of 32 devices a side. The pair's collectors drive two threshold-set inverters through coupling
capacitors, which store the pair's own offset while the sense nodes are joined, and a latch fired by the
strobe decides on the amplified change. A DICE latch holds the bit. A SystemVerilog sequencer times each read from a 200 MHz
clock. The trip resistance follows the reference resistor, so it moves with the rhigh corner and
temperature, with the unselected cells' leakage when hot, and with the bit read before it: a read straight
after an unprogrammed cell trips 1.2% higher on average at slow than one straight after a programmed cell
(trip bench, 30 seeds, view extracted, CI run of commit c86f038).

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
       BAL_N falls with STB and the next join begins. The inverters' inputs are joined to each other and the
       collectors to each other from then to the next PRE_N fall, so the decision just taken is not stored
       in the next read. valid is high. The
       word line and SEL fall at the end of the clock, unless the next read starts there, in which case
       SEL stays high and the word line moves to the next cell. DOUT holds the bit

SAE stays high from the end of the wake-up until enable falls. The access time runs from the read_en
edge, 2 ns before the edge that takes it, to DOUT crossing VDD/2. D and DB stay low until the latch has
fired, so the DICE latch is written only by a decided read. BAL_N is low in reset, power-down, wake-up and
between reads, so no coupled node floats.

Conditions
----------

Every figure below is from the CI run of commit c86f038 (`signoff run signoff/kayread.toml` in .ci/run, on a
fresh clone) unless its table says otherwise. In that run the five drawn leaf blocks (clamp bias, sense path, pair, decision chain
and DICE latch) were simulated from their extracted layouts with capacitance only, and the reference and the
wiring between blocks from their schematics with estimated wire loads. The tables call this view extracted.
Two rows failed in that run, the trip at slow and the decision chain's threshold sigma; both are on
signoff/pending and below. The plots are drawn by doc/plots.py from the same run (`make plots` after
`make signoff`), and the layout picture by layout/snapshot.py.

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

The trip resistance is the cell resistance at which a read flips, for a read made straight after a read of
another cell on the sequencer's back-to-back timing. The trip bench finds it twice for each sample: after a
10 MOhm cell with the unselected cells open, and after a 50 kOhm cell with the unselected cells at 50 kOhm.
The first search reads at the corner's nominal trip, divided by 1.1 and by 0.9, interpolates the latch's
input differential (or, where that has saturated, the collectors' change) to zero in cell conductance, and
confirms the estimate by reads 1% either side. It bisects only when a confirmation fails. The second search
starts 0.99% either side of the first trip, scaled by the corner's nominal ratio of the two, and ends at once
when those two reads give a 1 and a 0. Both run with 30 fixed mismatch seeds at each corner, and the trip row
judges every trip of both.

.. list-table::
   :header-rows: 1

   * - corner
     - after 10 MOhm, 30 seeds (kOhm)
     - mean (kOhm)
     - sigma
     - after 50 kOhm, 30 seeds (kOhm)
     - mean (kOhm)
     - sigma
     - mean shift
   * - typical
     - 445.8 to 540.3
     - 489.6
     - 5.0%
     - 450.3 to 530.7
     - 488.1
     - 4.5%
     - +0.29%
   * - slow
     - 620.6 to 830.8
     - 722.1
     - 7.3%
     - 632.8 to 810.7
     - 713.4
     - 6.6%
     - +1.19%
   * - fast
     - 282.1 to 332.5
     - 303.6
     - 3.8%
     - 295.7 to 342.8
     - 316.3
     - 3.6%
     - -4.01%
   * - skew_sf
     - 515.8 to 621.6
     - 568.4
     - 5.1%
     - 522.0 to 613.5
     - 565.9
     - 4.4%
     - +0.42%
   * - skew_fs
     - 362.7 to 445.9
     - 400.0
     - 5.5%
     - 371.9 to 447.6
     - 406.8
     - 5.3%
     - -1.68%

Bench trip, CI run of commit c86f038, view extracted, limit 250 to 800 kOhm. The shift is the trip after a
10 MOhm read over the trip after a 50 kOhm read, less one, for each sample. At fast it is the unselected cells'
leakage, not the history. The slow row fails the specification's window: 2 of 30 seeds lie over 800 kOhm
after each history, the worst 830.8 kOhm after a 10 MOhm read at seed 12. The spread on the extracted view is
about 2.5 times that of the schematic (2.8% and 2.3% at slow, signoff sim on the tree of commit 43f21b8),
which is not traced yet. Both stand on
signoff/pending. The 300-sample runs have not been made on this design.

.. image:: plots/trip_corners.png

Access time
-----------

From the read_en edge to DOUT crossing VDD/2, for a 200 kOhm read after a 10 MOhm read (unselected cells
open) and a 1 MOhm read after a 50 kOhm read (unselected cells programmed). Bench access, sequencer in
Icarus through d_cosim, view extracted, CI run of commit c86f038, limit 40 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - 200 kOhm (ns)
     - 1 MOhm (ns)
   * - typical
     - 37.58
     - 37.78
   * - slow
     - 37.76
     - 38.05
   * - fast
     - 37.46
     - 37.59
   * - skew_sf
     - 37.63
     - 37.84
   * - skew_fs
     - 37.66
     - 37.89

The access time is set by the clock: STB rises 7 clocks after the edge that takes read_en, which comes
2 ns after read_en, and the latch and the DICE latch take under 1 ns after that. The decision bench gives
the latch's own time for 0.1 mV of overdrive at the collectors: 0.73 ns at slow, 0.40 at typical and 0.30 at
fast (row decision_time, at most 1 ns, same run). A read at slow:

.. image:: plots/read_slow.png

Read margins
------------

The margin of a read is the collectors' change from the release of the inverters to the latch's firing,
over the pair gain so that it is referred to the bases. It is taken for each edge cell straight after a
10 MOhm read (unselected cells open) and straight after a 50 kOhm read (unselected cells at 50 kOhm), from
the two-read runs of the model bench. The table gives all four, and the last column the smallest of them
over the model's offset and noise at the same instant. With the joins, the 1 MOhm cell's margin is the
smaller after a 50 kOhm read at every corner, by 0.02 mV at slow to 1.4 mV at fast. The noise is an estimate
from .noise and the coupling capacitors' kT/C, since ngspice devices are silent in transient.

.. list-table::
   :header-rows: 1

   * - corner
     - 200 kOhm after 10 MOhm (mV)
     - 200 kOhm after 50 kOhm (mV)
     - 1 MOhm after 10 MOhm (mV)
     - 1 MOhm after 50 kOhm (mV)
     - offset sigma, model (mV)
     - noise sigma, model estimate (mV)
     - smaller margin (sigma)
   * - typical
     - 16.61
     - 16.17
     - 5.58
     - 5.48
     - 0.45
     - 0.18
     - 11.3
   * - slow
     - 24.10
     - 23.52
     - 2.36
     - 2.34
     - 0.37
     - 0.14
     - 5.9
   * - fast
     - 7.28
     - 8.39
     - 11.42
     - 10.00
     - 0.50
     - 0.24
     - 13.1
   * - skew_sf
     - 19.55
     - 19.12
     - 4.25
     - 4.17
     - 0.36
     - 0.16
     - 10.8
   * - skew_fs
     - 12.37
     - 12.69
     - 7.92
     - 7.20
     - 0.53
     - 0.22
     - 12.5

Model bench, CI run of commit c86f038, view extracted. The typical and fast rows are taken at 1.14 V, where
the read-failure figure is taken. The sigma column counts offset and noise together. The worst edge read is
the 1 MOhm cell at slow, 5.9 sigma after either read.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
     - bench, corner
   * - active current, reading continuously at 25 MHz
     - 48.3 uA
     - 60 uA
     - active, typical, view extracted
   * - power-down current, 1 us after EN falls, 32 cells' leakage included
     - 272 nA
     - 500 nA
     - powerdown, fast, view extracted

The sequencer runs from its own digital supply, which neither figure counts. The active figure counts VDD
alone, not the 1 uA into IBIAS or the control drivers' gate charge.

Model
-----

The read-path model (model/kayread_model.py) takes the clamp level, the reference current, the leakage, the
sense-node transresistance, the pair gain, the collectors' settled fractions at the latch's firing, the
coupling divider and the noise from block runs at each corner. Its offset is one term a group of devices,
each referred to the bases at the firing: the pair's and every front-end device's from reads of the whole
read path at the transistor trip with one device moved a known step, the inverters' and hold switches'
through the chain gain, and the latch's from the kit's coefficients, each times the kit's sigma of its
devices. The model bench also finds the transistor trip with mismatch off at the same corner.

.. list-table::
   :header-rows: 1

   * - corner
     - model trip after 10 MOhm (kOhm)
     - transistor trip after 10 MOhm (kOhm)
     - error (limit 10%)
     - model trip after 50 kOhm (kOhm)
     - transistor trip after 50 kOhm (kOhm)
     - error (limit 10%)
     - model trip sigma (kOhm)
     - read-failure probability at 1.14 V (ppm)
   * - typical
     - 480.5
     - 481.2
     - 0.14%
     - 480.6
     - 480.6
     - 0.00%
     - 17.2
     - 1.2e-23
   * - slow
     - 698.5
     - 703.8
     - 0.76%
     - 698.5
     - 696.6
     - 0.28%
     - 32.4
     - 0.0024
   * - fast
     - 287.7
     - 298.7
     - 3.69%
     - 317.7
     - 310.6
     - 2.29%
     - 7.7
     - 1.8e-33
   * - skew_sf
     - 558.9
     - 559.1
     - 0.03%
     - 558.9
     - 558.3
     - 0.11%
     - 19.7
     - 2.7e-21
   * - skew_fs
     - 383.7
     - 391.3
     - 1.94%
     - 406.6
     - 397.8
     - 2.19%
     - 15.6
     - 2.7e-30

CI run of commit c86f038, model and view extracted. Each transistor trip is found with mismatch off, straight
after its history read, and each model trip from the front end solved with that history's unselected cells.
The read-failure column comes from the model's runs at 1.14 V, the others from its runs at the corner's own
supply. The read-failure probability is the specification's stretch row (below 1 ppm) and gates nothing. It
takes the offset and noise as Gaussian and the edge reads after the two histories above only, so a figure far
below 1 ppm says that those reads hold many sigma, and nothing about other histories.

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
     - 0.382 and 0.246 ns
     - 0 or more
   * - setup and hold slack, fast Liberty (1.32 V, -40 C), 5% derate
     - 1.252 and 0.162 ns
     - 0 or more

Benches sequencer and flow, at 200 MHz, CI run of commit c86f038.

Stability and start-up
----------------------

The pair's cross-coupled neutralising devices are the only feedback path in an amplifier. Its stability is
shown by the sense_ac bench, an AC run of the sense nodes with the cell equal to the reference: pole at
13.8 MHz at slow and 19.4 MHz at fast, peaking 0 dB at both (signoff sim on commit cc068ca, schematic). No
block biases itself. The bias comes from a 1 uA current into IBIAS, the clamp gate from a diode-connected
replica on that current, and every mirror from the same current, so no start-up state exists to show.

The threshold-set inverters are held at their thresholds by switches while BAL_N is low, in every idle
state too, so each coupled node has a defined level when a run starts. The decision bench finds every
operating point by gmin stepping, without ngspice's transient fallback, in its nominal runs and all 60
mismatch samples (signoff sim on commit cc068ca). The latch is powered only while STB is high and starts
from the inverters' levels. The DICE latch is bistable by design. While STB is high, D pulls X1 and X3 low
and DB pulls X0 and X2 low, each through a stack of a strobe device and a data device.

Every configuration sets gmin to 1e-11 S and rshunt to 1 TOhm, and the drawn pair is simulated with its
self-heating off as in its schematic, since three reads of the npn13G2 pair otherwise stopped in ngspice (see
the design notes).

Rows still open
---------------

Every row and item still open is on signoff/pending with its figure and run. In short: the trip at slow (2
of 30 seeds over 800 kOhm after each history, 830.8 kOhm at worst, which fails the specification's row), the
decision chain's threshold sigma drawn and extracted (1.69 mV at slow, 1.34 mV at fast against the plan's
1 mV), the pair and chain offset at the bases (0.87 mV against the 0.15 mV aimed at), the planted MIM dummy
bitline that the model's agreement row does not catch, the sense-node pole at slow (13.8 MHz against 15 MHz),
the crossings and the 300-sample runs (not rerun on this design), the sense paths' sinks, the active current's
bias pin, the first read after wake-up, the core drawn whole and the margin-read mode.

Not run: the transient noise of a read (ngspice devices are silent in transient, so noise is the model's
estimate), reads after histories other than a 10 MOhm and a 50 kOhm cell, and LVS of the
sequencer's routed layout (the flow's make lvs fails as installed).

Layout
------

The five leaf blocks of the core are drawn from the kit's device cells and pass DRC and LVS in their own
configurations. The pair places 32 + 32 npn13G2 and 64 neutralising devices in common-centroid rows. The
decision chain (36.5 x 35.8 um) draws its two sides as mirror images about one axis, with the two 8 x 8 um
coupling capacitors side by side, the input join on the axis and the join's latch between the capacitors. The other blocks' pictures are in doc/layout/.

.. image:: layout/kayread_pair.png
