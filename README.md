# Kayread

Kayread is the read path of an antifuse OTP trim store on IHP SG13G2. It reads one cell of a 32-cell bitline every
40 ns from 1.14 to 1.32 V and -40 to 125 C. An NMOS clamp holds the bitline near 0.25 V, and the cell current is
compared with the current of an rhigh reference by an npn13G2 differential pair. For the first 10 ns of each read the
two sense nodes are joined, so the collectors settle to the pair's own offset, which two coupling capacitors store on
two threshold-set inverters held at their thresholds. The inverters then amplify only the change that the cell makes,
a latch powered by the strobe decides on it, and a DICE latch holds the bit. A SystemVerilog sequencer times
precharge, the join, select and strobe from a 200 MHz clock. The design is ratiometric, so the trip resistance follows
the reference resistor. It also moves with the unselected cells' leakage when hot, and with the bit read before it: at
slow a read straight after an unprogrammed cell trips 1.2% higher on average than one straight after a programmed
cell (trip bench, 30 seeds, drawn blocks extracted, CI run of commit c86f038). The decision chain's inputs and the collectors are joined from each strobe to the next precharge, so the bit
just decided is not stored into the next read.

```
 bench: 32 cells on BL (10 fF each)          kayread_core (leaf blocks drawn, core level wired in SPICE)
   BL ──SEL── clamp ── SN ──┐        ┌───────────┐   ┌──────────────┐   ┌──────┐
        │ EQ  │  rppd 40k   ├──B──── │ npn pair  │──▶│ C_c, held    │──▶│ DICE │──▶ DOUT
   BLREF ─SEL─ clamp ── SNR ┘  join  │ 32 + 32   │   │ inverters,   │   │ latch│
   kayread_reference                 └─────▲─────┘   │ STB latch    │   └──▲───┘
   (rhigh 480k, dummy BL, schematic)       SAE       └──▲───▲───▲───┘      STB
                                                        SAE BAL_N STB
   IBIAS 1 uA ──▶ kayread_clamp_bias ──▶ VCLAMP, VSTAND, ITAIL
   clk 200 MHz, read_en, addr ──▶ kayread_sequencer ──▶ EN PRE_N SEL SAE STB BAL_N WL[31:0] valid
```

The drawn leaf blocks are kayread_sense_path (placed twice, the reference copy mirrored against the cell copy),
kayread_clamp_bias, kayread_pair, kayread_decision (the join, the coupling capacitors, the inverters and the strobed
latch) and kayread_dice_latch. The reference and the wiring between
the blocks stay schematic, with estimated wire loads.

## Results

Every figure below is from the CI run of commit c86f038 (`signoff run signoff/kayread.toml`), with the five drawn
blocks extracted (capacitance only) and the reference and the wiring between blocks from their schematics, unless the
row says otherwise. The datasheet (doc/datasheet.rst) has the full tables and plots. Each trip is that of a read made
straight after a read of another cell, on the sequencer's back-to-back timing: after a 10 MOhm cell with the
unselected cells open, and after a 50 kOhm cell with the unselected cells at 50 kOhm.

| row | limit | figure | bench | corner | view |
|---|---|---|---|---|---|
| pattern read, 8 cells | 8 of 8 bits | 8 | pattern | typical, slow, fast, skew_sf, skew_fs | extracted |
| access time, 200 kOhm and 1 MOhm | at most 40 ns | 37.46 to 38.05 ns | access | all five | extracted |
| trip resistance, 30 seeds, after a 10 MOhm read | 250 to 800 kOhm | 446 to 540 kOhm (mean 490, sigma 5.0%) | trip | typical | extracted |
| | | 621 to 831 kOhm (mean 722, sigma 7.3%), 2 seeds over 800 (not met) | trip | slow | extracted |
| | | 282 to 333 kOhm (mean 304, sigma 3.8%) | trip | fast | extracted |
| | | 516 to 622 kOhm (mean 568, sigma 5.1%) | trip | skew_sf | extracted |
| | | 363 to 446 kOhm (mean 400, sigma 5.5%) | trip | skew_fs | extracted |
| trip resistance, 30 seeds, after a 50 kOhm read | 250 to 800 kOhm | 450 to 531 kOhm (mean 488, sigma 4.5%) | trip | typical | extracted |
| | | 633 to 811 kOhm (mean 713, sigma 6.6%), 2 seeds over 800 (not met) | trip | slow | extracted |
| | | 296 to 343 kOhm (mean 316, sigma 3.6%) | trip | fast | extracted |
| | | 522 to 614 kOhm (mean 566, sigma 4.4%) | trip | skew_sf | extracted |
| | | 372 to 448 kOhm (mean 407, sigma 5.3%) | trip | skew_fs | extracted |
| active current at 25 MHz | at most 60 uA | 48.3 uA | active | typical | extracted |
| power-down current | at most 500 nA | 272 nA | powerdown | fast | extracted |
| model trip against the transistor trip, after each history | within 10% | 0.00 to 3.69% (worst at fast) | model | all five | model and extracted |
| read-failure probability at 1.14 V (stretch) | under 1 ppm | 0.0024 ppm or less (slow the worst) | model | all five | model |
| sequencer testbench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | sequencer | Icarus | RTL |
| sequencer after the stock OpenROAD flow at 200 MHz | no violation, no negative slack | 0 violations, setup 0.382 and 1.252 ns, hold 0.246 and 0.162 ns at slow and fast | flow | Liberty slow and fast, 5% derate | routed |
| decision, STB rise to D or DB for 0.1 mV | at most 1 ns | 0.30 to 0.73 ns (slow the slowest) | decision | all five | extracted |
| decision threshold sigma at the collectors, 30 seeds | at most 1 mV | 1.69 mV at slow, 1.34 mV at fast (not met) | decision | slow, fast | extracted |
| pair and decision chain at the bases, 30 seeds (stretch) | at most 0.15 mV | 0.87 mV (not met) | decision_pair | slow | extracted |

Every read of the 150 trip searches decided, at 2 to 9 reads a search. Two planted faults (tests/faults) are caught
in the same run: the reference's access drain on the supply by the power-down row, and STB one clock early by the
sequencer testbench. The third, a MIM dummy bitline, is not: it moves the slow trip after a 50 kOhm read by 5.6%,
6.2% from the model, inside the agreement row's 10%, and it stands on signoff/pending. In the pair's own
configuration a neutraliser collector on its own side is caught by LVS.

Each drawn block also passes its own configuration (SIGNOFF PASS): zero DRC errors, an LVS match, and one row on
the block alone.

| block | drawn size | row on the block alone | worst of typical, slow and fast (CI run of commit c86f038) |
|---|---|---|---|
| kayread_clamp_bias | 49.2 x 52.2 um | bitline level, 0.22 to 0.28 V | 0.268 V |
| kayread_sense_path | 46.4 x 23.4 um | sense-node drop at trip, at most 60 mV | 46.7 mV |
| kayread_pair | 118.8 x 63.4 um | gain gm·Rc, at least 4.5 | 4.65 |
| kayread_decision | 36.5 x 35.8 um | decision for 0.1 mV at slow, at most 1 ns | 0.72 ns at slow |
| kayread_dice_latch | 13.8 x 12.5 um | write time, at most 1 ns | 0.40 ns |

Rows that are not met yet, and parts not built yet, are listed in signoff/pending with their best figures. The
design notes (doc/design_notes.rst) give the reasons and the attempts, and doc/design_review.rst the run that
covers each review finding.

## Running it

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45 with its XSPICE d_cosim bridge to Icarus Verilog,
Icarus Verilog, KLayout with the kit's PCell library, Yosys and OpenROAD with the OpenROAD flow scripts in
`$FLOW_HOME`, Python 3 with pip (numpy, scipy, pytest and matplotlib, from requirements.txt), and `signoff`, the
sign-off command of this machine. Each command below builds what it needs first.

```
make layout       # draws the five leaf blocks into build/layout/CELL.gds, and the pair's netlist with selft=0
make layout-png   # and their pictures into doc/layout/
make pattern      # the pattern read at typical; prints the bits that it read and bits_correct
make test         # the tests of the project's own measurement code and of the model
make plots        # the datasheet's plots in doc/plots/, from the last make signoff
make trip-300     # the trip at slow over 300 mismatch samples, outside CI
make trip-300-fast  # the same at fast
make crossings    # each block's shortest bench at the crossings of the ranges, outside CI
make offset-budget  # the trip's spread at slow by group of devices, outside CI (about 15 minutes on 8 cores)
make near-trip    # reads 1% either side of the trip of two mismatch samples at fast and skew_fs
```

`make signoff` runs `signoff run signoff/kayread.toml`, and `make plots` then draws the datasheet's plots from it. CI (.ci/run) runs `signoff run` on every configuration in
signoff/: the main one, which holds every row of the specification with the drawn blocks extracted, and one of
kind analog for each drawn block, which runs its DRC, LVS and extraction and one row on the block alone. The last
line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on signoff/pending.

## Layout

Each block is drawn by its own script in layout/ from the kit's PCells and its fixed npn13G2 cell, with straight
rails and hand-placed straps. The pair places its 32 + 32 devices and their 64 neutralising devices as
ABBA and BAAB rows mirrored about the centre, with dummies at the row ends, and its base and collector buses swap
tracks at the centre so that both sides load alike.

![drawn pair](doc/layout/kayread_pair.png)

The decision chain draws its two sides as mirror images about one axis, with the two coupling capacitors side by
side. The other blocks are in doc/layout/ (kayread_sense_path.png, kayread_clamp_bias.png, kayread_decision.png and
kayread_dice_latch.png), made by `make layout-png`.

Magic's netlist of the drawn pair drops the schematic's selft=0 on its npn13G2, and the self-heating node of a
neutraliser at zero current stopped ngspice, so `make layout` writes the pair's extracted netlist with selft=0 put
back (build/extracted/kayread_pair_selft0.spice), and the main, budget and crossings configurations simulate it.

## Files

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on the kit's devices |
| layout/ | one drawing script a leaf block, the shared placement helpers and the picture script |
| rtl/ | the read sequencer, and in rtl/tb its testbench, its reset test and the behavioural read path |
| flow/ | the OpenROAD flow set-up of the sequencer and the script that runs it and prints its slack |
| model/ | the read-path model, its bench and the block decks that it runs |
| benches/ | ngspice decks, the bitline fixture and the bench-side sources |
| tools/ | waveform measurements, the trip search, the offset budget and the near-trip reads |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the runs at the crossings of the ranges, kept out of CI |
| budget/ | the configuration of the offset budget and of the near-trip reads, kept out of CI |
| doc/ | datasheet, design review, design notes, the layout pictures and the datasheet's plots with their script |
| tests/ | tests of the measurement code and the planted faults; tests/cases holds their inputs |
