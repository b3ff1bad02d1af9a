# Serlume

Serlume is a hard macro for a CMOS image sensor on IHP SG13G2: one pixel column and the shared
ramp generator of a 10-bit single-slope converter with digital correlated double sampling (CDS),
counted at 100 MHz. Full scale is trimmed in production to 0.500 V at the floating diffusion
(1 LSB = 0.488 mV), by a trim procedure that ships with it. Analog blocks are thick-oxide
(sg13_hv) at VDDA = 3.3 V; the logic is sg13g2_stdcell at VDDD = 1.2 V. For low light each column
has a gain stage, set for the whole macro by GAIN[1:0]: x1 (bypassed), x2, x4 or x8, so that at x8
full scale is 62.5 mV at FD (1 LSB = 61 uV).

```
 row driver (chip)          COLUMN CORE (cell "column")                          LOGIC 1.2 V (per column)
 RG_N TX SEL ───────►┌───────┐ COL ┌──────────────────┐ CMP3 ┌──────────┐ CMP ┌──────────────────┐
 PD (bench model) ──►│ pixel ├──┬─►│ colamp, cmp, AZ  ├─────►│ lvlshift ├────►│ counter 10b u/d  ├─► CODE[9:0]
 VRD ──►┌────────┐──►└───────┘  │  └──▲─────────▲─────┘      └──────────┘     └──────▲───────────┘   NEG OVF
 VRD_T ►│ vrdmux │     col_sink ┘     │AZ,AZ_N  │ RAMP (and 39 more columns)         │
        └───▲────┘                    │         │                                    │
 SHARED ────┼─────────────────────────┼─────────┼────────────────────────────────────┼─────────────
 IREF ─►┌──────┐ VBN VBNC VBC VBO ┌───┴───┐ ┌───┴──────────────────────┐  ┌──────────┴─────┐
        │ bias ├─────────────────►│ azdrv │ │ rampgen: folded-cascode  │◄─┤ sequencer      │◄ CLK 100 MHz
        └──────┘                  └───────┘ │ OTA, C_INT 8.5 pF, 5-bit │  │ (timing table) │◄ START, RST_N,
 TRIM[4:0] (1.2 V, static) ────────────────►│ trim DAC, reset + STEP   │  └────────────────┘  TRIM_MODE, LONG
            VRD_SEL from the sequencer ─────┴──────────────────────────┘
 GAIN[1:0] ─► sequencer ─► gaindrv (1.2 → 3.3 V) ─► AMP_RST, BYP, SB, SC and complements ─► every colamp
```

The top that every bench includes is `cells/serlume_analog` (cells/serlume_top.spice); the leaf
blocks are cells/column.spice (pixel, col_sink, colamp, comparator, lvlshift), rampgen.spice (ota,
trimdac, lvlup), rampbuf.spice, bias.spice, azdrv.spice, gaindrv.spice and vrdmux.spice. The gain
stage (cells/colamp.spice) sits between the column line and the comparator's column input: a
telescopic PMOS stage with eight 200 fF feedback units on its (-) input, one (x8), two (x4) or four
(x2) of them on its output, reset with the pixel and released 60 counts before AZ ends; at x1 the
column line reaches the comparator through a bypass switch and the stage follows the line with its
reset closed. gaindrv shifts the sequencer's four gain-stage requests to the seven 3.3 V lines
that every column shares. The ramp reaches the columns
through rampbuf, eight copies of the pixel's source follower, so that the ramp carries the
follower's gain and its drift with temperature, and the FD-to-code gain does not. rampbuf holds
RAMP with its own 20 pF, against the charge that the 40 columns' comparators release into RAMP
together at the end of auto-zero: one ramp generator serves 40 columns, this one and 39 others. The
comparators' tails and second stages take their gates from bias lines of their own (VBNTCOL,
VBNKCOL), so that the 40 columns' joint decisions stay off the line that sets every column's sink
current (VBNCOL). The
trim bench puts the 39 other columns themselves on every shared line; the other benches' analog top
stands for them with their comparators and sinks in parallel (cells/other_columns.spice). The logic is rtl/ (sequencer, counter); in every
transistor bench it runs as RTL in ngspice's d_cosim with Icarus (benches/logic_cosim.inc). The
product code that measures is serlume/: the CDS-weighted noise integrator (`python3 -m
serlume.cdsnoise`) and the trim procedure (serlume/trim.py).

## Results

The rows below come from the whole `.ci/run` on a clean clone of commit 959d273 (2026-12-27, empty
HOME, 8 cores), whose tables are build/signoff/serlume/spec/table.md and
build/signoff/column/spec/table.md, unless another run is named. The column core (pixel, column
sink, gain stage, comparator, level shifter) is its C-only extraction in every bench that lists
the cell column: such figures are marked **extracted**. The ramp generator, rampbuf, the bias and
the AZ and gain drivers are schematics (marked schematic); the logic is RTL or its routed netlist.
Figures marked model come from the chain model (model/), whose parameters the model bench takes
from its own transistor runs of those netlists at the same corner. The sign-off's status column
says "on the schematic" for every mixed run; the marks here say which netlist each block had.
Corners: tt (3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, -20 C), ss_hot (3.0 V, 1.08 V, 85 C),
ff_hot (3.6 V, 1.32 V, 85 C).

Verdicts: `signoff run signoff/column.toml` **SIGNOFF PASS**; `signoff run signoff/serlume.toml`
SIGNOFF OPEN (every miss is on signoff/pending). Only SIGNOFF PASS is signed off.

| row | limit | figure (worst corner first) | from |
|---|---|---|---|
| 100 mV FD step after trim, typical, trimmed and converted with the 39 other columns themselves on every line | 205 +- 4 | 204.5 (trim code 19, FD step 98.8 mV) | extracted column, trim bench |
| 100 mV FD step after trim, every corner, the same | 205 +- 8 | 203.9 at ss_cold, 204.4 ss_hot, 204.5 tt, 205.5 ff_hot (trim codes 27, 27, 19, 11) | extracted column, trim bench |
| full scale after trim | 0.500 V +- 1.5% | 502.2 mV at ss_cold; 500.8 tt, 500.9 ss_hot, 499.5 ff_hot (the model's trim codes 27, 19, 27, 11) | model, model bench |
| full scale before trim (code 16), reported | none | -12.2% at ss_hot; -12.0% ss_cold, -3.6% tt, +6.7% ff_hot | model, model bench |
| read noise at FD, CDS-weighted .noise estimate | <= 0.8 mV (stretch 0.5) | 0.235 mV at ff_hot; 0.205 tt, 0.188 ss_cold, 0.228 ss_hot; dark (samples 1.72 us apart) 0.178-0.217 | extracted column, noise bench + serlume.cdsnoise |
| read noise of the column alone (column configuration) | <= 0.8 mV | 0.235 mV at ff_hot, 0.188-0.235 | extracted column, signoff/column.toml |
| column offset sigma after CDS, dark: one column's spread over 20 mismatch samples a corner, each column with the analog top's stand-in for the other 39 (the spread between columns that share the lines is not in the figure) | <= 1 LSB | 0.332 LSB at tt, 0.028 to 0.332 over the corners; 80 of 80 runs, each operating point by gmin stepping | extracted column, dark bench |
| INL FD to code | <= 0.5% FS (stretch 0.2) | 0.074% at ff_hot; 0.073 tt, 0.034 ss_cold, 0.066 ss_hot | model, model bench |
| power: column, ramp generator with rampbuf, bias, AZ and gain drivers, counter | <= 0.9 mW | 0.689 mW at tt (0.710 at x8) | extracted column and schematics, the counter's synthesised netlist, power bench |
| model against transistors, 100 mV code | <= 3 LSB | 1 LSB at tt and ff_hot, 0 at ss_cold and ss_hot | model and extracted column, model bench |
| ramp integrator phase margin into 20 pF | >= 60 deg | 85.1 deg at ff_hot (OTA gain 80.0 dB worst) | schematic, rampac |
| comparator first stage, AZ loop phase margin | >= 60 deg | 99.7 deg at ff_hot, up to 102.4 | extracted column, azac |
| logic against its reference model / unknowns after reset | 0 / 0 | 0 / 0 | RTL, logic bench (Icarus) |
| stock flow: route violations, setup and hold slack (slow and fast, 5% derate) | 0, >= 0, >= 0 | 0, 5.9 ns, 0.109 ns | routed logic |
| logic on its routed netlist against the same reference model / unknowns after reset | 0 / 0 | 0 / 0 | routed logic, zero-delay with the kit's cell models, flow bench |
| with the 39 other columns themselves on every shared line: CMP low at the synchroniser's last sample of each blanking, reset landing, code against the crossings' count; a flat field and a dark frame | 1; 12..56 counts; +-1 count; flat less alone +-0.5 count; dark frame within 1 LSB of its pixels' own step | 1; 34.8 (ff_hot) to 47.3 (ss_hot) counts; -0.15 to +0.65; -0.14 to -0.08; +0.06 to +0.28 | extracted column, trim bench |

The project's own rows (the same run; the column's rows are extracted): FD after reset
2.220-2.227 V; column headroom 0.501 V at ss_hot; follower V_GS 0.937 V at ss_cold; comparator
delay 6.79 counts at ss_hot, reset crossing at count 27.9-29.7, CMP low after STEP at every
corner, CMP edge 1.83 ns at ss_hot; OTA gain 80.0 dB; ramp swing 0.730 V at ss_hot; rampbuf's
slope at count 1400 97.6% of its mean; trim steps at least 0.995 of the mean; shifters switch at every mixed
supply pair, 8.15 ns worst; noise-deck balance 0.84 mV at ff_hot; the CDS integral moves 0.19%
between 1 and 10 GHz; dark landing at count 32.5-53.6 in all 80 samples; FD-to-code gain drift from
-20 to 85 C at ss 0.25% (row gain_drift, limit 0.4%); the dark code moves 0.032 LSB at most when
the settle after TX goes from 60 to 120 counts (R10, limit 0.1); power-up ready in 18.8 us at
ss_cold and 16.8 at ff_hot (limit 20 us). The gain stage's rows, all in the datasheet's table: gain 2.00,
4.00 and 7.98-7.99 at x2, x4 and x8; phase margin at least 75.8 deg; read noise at x8 0.146 mV at
ff_hot (limit 0.15); x8/x1 ratio 7.96-7.98; x8 settle 0.042 LSB of x8 at ss_cold. Missed and on
signoff/pending: complete transfer at full scale (second TX pulse 0.94 LSB at ss_hot, transfer error
-2.99% at tt; design review R8); hg_offset_sigma, 144 uV at tt against 61; and, with the array's
columns on every shared line, the x8 settle (0.31 LSB of x8 at ss_cold, a hand run of 2026-12-27; signoff/pending).

Blocks (the same run, or the crossing runs of doc/crossings.md): C_FD 6.45-6.51 fF on the
extraction (3.9 fF on the schematic; the chain's photo charge is 0.65 fC so that the step is about
100 mV), k_RD 0.990-0.992; rampbuf gain 0.84-0.85; trim span -20.5/+19.2%; ramp INL up to 0.19% (ss_hot).

The noise figure is an estimate: a `.noise` run of the column at its trip point, weighted by the
CDS transfer 2(1 - cos 2 pi f T), with T from the sequencer's timing table (worst over the FD
window, at full scale), referred to FD by the mid-band gain. ngspice has no periodic noise
analysis and its devices are silent in transient.

### Chain model

The rows of full scale, INL and agreement are judged on a real-number model of the chain
(model/serlume_chain.sv, Icarus) around the logic's own RTL (rtl/serlume_logic_core.sv). FD is set
by the reset (the reset level and k_RD) and lowered by the photo charge over C_FD; the column
level follows the follower's measured DC curve; the ramp is its measured curve at code 31 after
its held and stepped levels, run at the slope ratio that the trim DAC's measured bit currents give
for the code; the comparator trips where the ramp's fall since auto-zero, weighted by its input's
measured gain against the column's, meets the column's, after its measured delay. Each conversion
draws the column's CDS-weighted read noise, and each reset draws kT/C_FD, so that the reset noise
cancels in a conversion and stays in a trim conversion. The model stops with an error at any FD
or ramp level outside the simulated curves.

`signoff sim signoff/serlume.toml model --corner tt` runs its bench (benches/model.py): lean block
decks at the test condition and at the corner, the model's trim with serlume/trim.py on 1024 noisy
pairs a trial, a noiseless sweep of the window in half-LSB steps and sixteenth-LSB sweeps at its
ends, and one transistor conversion of the 100 mV step for the agreement. It writes
model_transfer.csv (code, transition level, INL) in its run folder; with the x8 figures it took
9-10.5 minutes of wall time a corner inside the CI run of 2026-12-27 (ngspice and Icarus together,
one core each, the machine's 8 cores all busy).

### Simulation cost

One transistor conversion at tt (`signoff sim signoff/serlume.toml conv --corner tt`, extracted
column with its gain stage) took 76 s of CPU with other jobs on the machine, and about 2 minutes of
wall time inside the whole CI run. The counter clock is a digital ring inside the logic's d_cosim
block, taken at forced time points; CMP reaches the logic on the ring's grid and CODE is held until
DONE (benches/logic_cosim.inc, doc/attempts/sim_cost.md). A conversion with the 39 other columns in
parallel, as the trim bench runs every deck, took 173 s of CPU at tt against 119 s with the analog
top's stand-in (hand runs side by side, 2026-12-27); with 39 separate columns (`make
array-separate`) about ten times.

The whole `.ci/run` took 56 min 44 s of wall time and 315.3 CPU-minutes (user + sys, printed at its
end) on 8 cores, both configurations, extraction and the faults included (CI run of 959d273 on a
clean clone, 2026-12-27); the whole run again on a clean clone of 7d2398b, whose changes since are
text and a layout script that draws the same shapes, gave the same figures in every row and took
67 min 8 s and 332.2 CPU-minutes. That is above the aim of 30 minutes and 150 CPU-minutes, and on a 2-core machine it
would not finish within CI's 120-minute stop: the item stands in signoff/pending (ci-time). The
largest shares are the trim bench, which trims and converts with the 39 other columns themselves (5
trials and 5 conversions a corner), the 80 dark runs of the locked offset_sigma row, the 20 x8 dark
runs and the model bench.

### Layout

The column core is drawn by layout/column.py from the kit's PCells (`make layout`,
build/layout/column.gds, not committed): a strip 25.00 um wide and 272.805 um tall (6820.1 um^2),
of which the gain stage's band takes 85.5 to 230.5 um. COL enters at the top on Metal4, CMP leaves
at the bottom on Metal2, PD is a pin on the transfer gate's pad, and RG_N, TX, SEL, VRD, VBN, VBNC,
VBP, VBNK, VBNT, RAMP, AZ, AZ_N, the gain lines (AMP_RST, BYP, SB, SC and their complements) and the
supplies cross the strip on full-width Metal3 tracks at fixed heights, so that copies abut at the
25 um pitch. VBN's tracks (the sinks' gates) and VBNT's (the comparator's tail) lie above the gain
stage's band only, and VBNK's below it, at the comparator's second-stage sink. The comparator's input pair is drawn A B B A between dummies, the gain stage's pair as a
common centroid in four rows, and the stage's eight feedback units as one array over the pair's
channels. `make extract` extracts it (Magic, through `signoff extract`) and merges parallel fingers
into one device each (layout/extracted.py): the netlist that every bench listing the column
simulates. doc/column_layout.png shows it (layout/render.py, `make layout-plot`).

Each row of the sink and tail units has a substrate tie at both ends, and `make layout` stops when
any part of N+ active outside the N-well lies farther than 20 um from every substrate tie (rule LU.b,
which the kit's deck judges one active shape at a time; layout/ties.py, tests/test_ties.py).
`make layout` also writes build/layout/column_x2.gds, two copies abutted at the pitch. The kit's
DRC decks (run_drc.py, deep mode, density left out, with the maximal rule set) ran by hand on it and
on the column alone on 2026-12-27, on this tree's layout: no violation.

### Plots

`make plots RUN=... C=tt` draws the datasheet's curves into doc/ from the spec folders of a run
(doc/plots.py); each title names its run and whether it comes from the schematic, the extracted
column or the model. The three in doc/ come from the CI run on a clean clone (2026-12-25, `make
plots RUN=<clone>/build/signoff/serlume/spec C=tt`): doc/ramp.png, the ramp at trim code 16 with its
deviation from the end-point line over counts 10 to 1088 (0.069% of the swing at RAMP, 0.237% at
BUF; schematic); doc/noise_spectrum.png, the noise density at the first stage's output, unweighted
and with the CDS weight at the dark and the full-scale sample intervals, and its running integral
referred to FD (extracted column); doc/transfer.png, code against FD with the INL (chain model,
0.054% FS at worst). `make plots-check` draws the transfer from tests/cases/model_transfer.csv.

Rows not met yet stand in signoff/pending with their best figure and reason; records of attempts
are in doc/attempts/, the design failures in doc/failures.md, the design-review table in
doc/design_review.rst and the crossing-corner runs in doc/crossings.md.

## Use

    bash .ci/run                            # CI: installs, builds, tests, then signoff run whole
    make && make test                       # build from source (RTL, counter netlist, layout), run the tests

One bench at one corner: `make bench B=noise C=tt` (or `signoff sim signoff/serlume.toml noise
--corner tt`); one conversion at typical: `make conversion`; the x8 dark bench at the corners that
CI leaves out (20 mismatch samples each): `make hg-offset`; the trim bench with 39 separate columns
in place of 39 in parallel: `make array-separate C=ff_hot` (several hours).

`signoff` is a required tool: it is the project's sign-off (read `signoff help`), and it is not
part of this repository. Its last line is the verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that all that failed is on the pending list.

## Files

- cells/: one block a file, hand-written SPICE, each device's size explained beside it.
- rtl/: the sequencer, the counter and the logic's top (synthesisable SystemVerilog).
- benches/: plain ngspice decks and the command benches (trim, power, conv, dark_settle, gaindrift,
  gainswitch, colamp_ac, model) with their chip driver (benches/chip.py).
- model/: the chain model (real-number SystemVerilog around the logic's RTL) and its testbench.
- serlume/: the noise integrator, the trim procedure and the transfer figures; tests/ their tests,
  the model's and the layout scripts'.
- flow/: the stock OpenROAD flow on the logic, and the counter's netlist for the power bench.
- signoff/: the configuration, the locked limits (a copy) and the pending list.
- layout/: the column core's layout script, its substrate-tie reach check (layout/ties.py), the
  merge of the extraction's parallel fingers and its picture's generator.
- doc/: the datasheet (doc/datasheet.md), the design-review table, the design-failure notes, the
  crossing runs, the records of attempts, the plots with their generator (doc/plots.py), and the
  generator of the datasheet's table of rows (doc/rows_table.py).
