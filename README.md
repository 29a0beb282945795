# Kayread

Kayread is the read path of an antifuse OTP trim store on IHP SG13G2. It reads one cell of a 32-cell bitline every
40 ns from 1.14 to 1.32 V and -40 to 125 C. An NMOS clamp holds the bitline near 0.25 V, and the cell current is
compared with the current of an rhigh reference by an npn13G2 differential pair. The pair's collectors are squared by
an NMOS-input comparator and held in a DICE latch. A SystemVerilog sequencer times precharge, select and strobe from a
200 MHz clock. The design is ratiometric, so the trip resistance follows the reference resistor.

```
 bench: 32 cells on BL (10 fF each)          kayread_core
   BL ──SEL── clamp ── SN ──┐        ┌───────────┐   ┌──────────┐   ┌──────┐
        │ EQ  │  rppd 40k   ├──B──── │ npn pair  │──▶│ squarer  │──▶│ DICE │──▶ DOUT
   BLREF ─SEL─ clamp ── SNR ┘        │ 32 + 32   │   │          │   │ latch│
   kayread_reference                 └─────▲─────┘   └────▲─────┘   └──▲───┘
   (rhigh 480k, dummy BL)                  SAE             SAE          STB
   IBIAS 1 uA ──▶ kayread_clamp_bias ──▶ VCLAMP, VSTAND, ITAIL, ISQ
   clk 200 MHz, read_en, addr ──▶ kayread_sequencer ──▶ EN PRE_N SEL SAE STB WL[31:0] valid
```

## Results

RESULTS_TABLE

Every figure is from schematic transistors (no block is drawn yet) in `signoff sim` at the corner named, with the
configuration signoff/kayread.toml. Rows that are not met yet, and parts not built yet, are listed in signoff/pending.

## Running it

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45 with its XSPICE d_cosim bridge to Icarus Verilog,
Icarus Verilog, Python 3 with pip, and `signoff`, the sign-off command of this machine. Each command below installs
the Python packages and builds the sequencer first.

```
make pattern    # the pattern read at typical; prints the bits that it read and bits_correct
make test       # the tests of the project's own measurement code
```

`make signoff` runs `signoff run signoff/kayread.toml`, the whole sign-off, as CI does (.ci/run). Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending.

## Files

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on the kit's devices |
| rtl/ | the read sequencer |
| benches/ | ngspice decks, the bitline fixture and the bench-side sources |
| tools/ | waveform measurements and the trip search |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | tests of the measurement code; tests/cases holds their inputs |
