# Kayread

Kayread is the read path of an antifuse OTP trim store on IHP SG13G2. It reads one cell of a 32-cell bitline every
40 ns from 1.14 to 1.32 V and -40 to 125 C. An NMOS clamp holds the bitline near 0.25 V, and the cell current is
compared with the current of an rhigh reference by an npn13G2 differential pair. The pair's collectors are squared by
two threshold-set gain stages, which are held balanced while the pair settles and released 2.5 ns before the strobe,
and the decision is held in a DICE latch that only a decided squarer writes. A SystemVerilog sequencer times precharge, select, balance and strobe from
a 200 MHz clock. The design is ratiometric, so the trip resistance follows the reference resistor.

```
 bench: 32 cells on BL (10 fF each)          kayread_core (leaf blocks drawn, core level wired in SPICE)
   BL ──SEL── clamp ── SN ──┐        ┌───────────┐   ┌──────────┐   ┌──────┐
        │ EQ  │  rppd 40k   ├──B──── │ npn pair  │──▶│ squarer  │──▶│ DICE │──▶ DOUT
   BLREF ─SEL─ clamp ── SNR ┘        │ 32 + 32   │   │ balanced │   │ latch│
   kayread_reference                 └─────▲─────┘   └──▲───▲───┘   └──▲───┘
   (rhigh 480k, dummy BL, schematic)       SAE          SAE  BAL_N       STB
   IBIAS 1 uA ──▶ kayread_clamp_bias ──▶ VCLAMP, VSTAND, ITAIL, ISQ
   clk 200 MHz, read_en, addr ──▶ kayread_sequencer ──▶ EN PRE_N SEL SAE STB BAL_N WL[31:0] valid
```

The drawn leaf blocks are kayread_sense_path (placed twice, the reference copy mirrored against the cell copy),
kayread_clamp_bias, kayread_pair, kayread_squarer and kayread_dice_latch. The reference and the wiring between
the blocks stay schematic, with estimated wire loads.

## Results

Every figure below is from the CI run of `signoff run signoff/kayread.toml` on commit a99f477, ending SIGNOFF OPEN,
with the five drawn blocks extracted (capacitance only) and the reference and the wiring between blocks from their
schematics, unless the row says otherwise. The datasheet (doc/datasheet.rst) has the full tables and plots.

| row | limit | figure | bench | corner | view |
|---|---|---|---|---|---|
| pattern read, 8 cells | 8 of 8 bits | 8 (bits read 10011001) | pattern | typical, slow, fast, skew_sf, skew_fs | extracted |
| access time, 200 kOhm and 1 MOhm | at most 40 ns | 37.20 to 37.60 ns | access | all five | extracted |
| trip resistance, 30 seeds | 250 to 800 kOhm | 395 to 539 kOhm (mean 470) | trip | typical | extracted |
| | | 574 to 789 kOhm (mean 676) | trip | slow | extracted |
| | | 244 to 332 kOhm, 1 sample under (not met) | trip | fast | extracted |
| | | 476 to 619 kOhm (mean 547) | trip | skew_sf | extracted |
| | | 287 to 447 kOhm (mean 371) | trip | skew_fs | extracted |
| trip resistance, 300 seeds (outside CI) | 250 to 800 kOhm | 298 found, mean 299.8, sigma 25.2, lowest 243.7 kOhm, 3 under (not met) | make trip-300-fast, commit a99f477 | fast | extracted |
| active current at 25 MHz | at most 60 uA | 58.6 uA | active | typical | extracted |
| power-down current | at most 500 nA | 251 nA | powerdown | fast | extracted |
| model trip against the transistor trip | within 10% | 0.30 to 4.62% (worst at skew_fs) | model | all five | model and extracted |
| read-failure probability at 1.14 V (stretch) | under 1 ppm | 927 ppm at slow (not met), 0.34 ppm or less elsewhere | model | all five | model |
| sequencer testbench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | sequencer | Icarus | RTL |
| sequencer after the stock OpenROAD flow at 200 MHz | no violation, no negative slack | 0 violations, setup 0.442 and 1.262 ns, hold 0.405 and 0.180 ns at slow and fast | flow | Liberty slow and fast, 5% derate | routed |
| squarer decision, release to D or DB | at most 2 ns at slow | 1.25 ns (2.11, 2.74, 1.65 and 3.20 ns at typical, fast, skew_sf and skew_fs, printed only) | squarer | slow | extracted |
| squarer threshold sigma, 30 seeds | at most 1 mV | 1.48 mV at slow, 1.92 mV at fast (not met) | squarer | slow, fast | extracted |

The planted faults (tests/faults) are each caught in the same run: the reference's access drain on the supply
by the power-down row, a MIM dummy bitline by the model's agreement (37.7% at slow), STB one clock early by the
sequencer testbench (341 failures), and, in the pair's own configuration, a neutraliser collector on its own side
by LVS.

Each drawn block also passes its own configuration (SIGNOFF PASS in the same CI run): zero DRC errors, an LVS
match, and one row on the block alone.

| block | drawn size | row on the block alone | worst of typical, slow and fast |
|---|---|---|---|
| kayread_clamp_bias | 49.2 x 52.2 um | bitline level, 0.22 to 0.28 V | 0.268 V at slow |
| kayread_sense_path | 46.4 x 23.4 um | sense-node drop at trip, at most 60 mV | 46.7 mV at slow |
| kayread_pair | 118.8 x 63.4 um | gain gm·Rc, at least 4.5 | 4.65 at fast |
| kayread_squarer | 65.9 x 24.1 um | decision at slow, at most 2 ns | 1.25 ns at slow |
| kayread_dice_latch | 13.8 x 12.5 um | write time, at most 1 ns | 0.40 ns at slow |

Rows that are not met yet, and parts not built yet, are listed in signoff/pending with their best figures. The
design notes (doc/design_notes.rst) give the reasons and the attempts, and doc/design_review.rst the run that
covers each review finding.

## Running it

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45 with its XSPICE d_cosim bridge to Icarus Verilog,
Icarus Verilog, KLayout with the kit's PCell library, Yosys and OpenROAD with the OpenROAD flow scripts in
`$FLOW_HOME`, Python 3 with pip (numpy, scipy, pytest and matplotlib, from requirements.txt), and `signoff`, the
sign-off command of this machine. Each command below builds what it needs first.

```
make layout       # draws the five leaf blocks into build/layout/CELL.gds
make layout-png   # and their pictures into doc/layout/
make pattern      # the pattern read at typical; prints the bits that it read and bits_correct
make test         # the tests of the project's own measurement code and of the model
make plots        # the datasheet's plots in doc/plots/, from the last make signoff
make trip-300     # the trip at slow over 300 mismatch samples, outside CI (about 36 minutes on 8 cores)
make trip-300-fast  # the same at fast
make crossings    # each block's shortest bench at the crossings of the ranges, outside CI
make offset-budget  # the trip's spread at slow and skew_fs by group of devices, outside CI (about two hours on 8 cores)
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

The other blocks are in doc/layout/ (kayread_sense_path.png, kayread_clamp_bias.png, kayread_squarer.png and
kayread_dice_latch.png), made by `make layout-png`.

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
