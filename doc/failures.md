# Design failures

Each design failure met while building Serlume: what failed, its cause, and the fix. Newest last
within each block.

## Logic and flow

- **Clock on a bus bit broke the extraction.** The first flow used the d_cosim view's `DIN[0]` as
  the clock port; the clock-buffer nets were named `clkbuf_*_DIN\[0\]`, 57 SPEF lines did not match
  (STA-1650) and the clock tree was timed without parasitics. Fix: the flow's top is
  `serlume_logic_core` with named ports, and `flow/run.sh` fails on any STA-1650.
- **`>` in a control-section `let`.** ngspice read it as an output redirection ("ambiguous output
  redirect"). Fix: the relational operator `gt`.
- **RST_N high from t = 0 under d_cosim.** The flops never left X, every output stayed 0 (RAMP_RST
  0, RG_N 0) and no conversion started. Fix: every bench holds RST_N low for the first 40 ns
  (4 clocks); benches/logic_cosim.inc says so.
- **Power run of the counter's netlist too slow.** A 20 ps print step also capped the time step:
  over 10 minutes. Fix: 0.1 ns print step and a 0.5 ns step cap, about 3 minutes; the figure
  moved by 0.1%.
- **Bench bug in the R1 check.** The check paired the wrong ramps, because SEL falls on the edge
  where the second ramp ends. Fix: count every RAMP_RST rise after reset.
- **Routed netlist with an SDF in Icarus.** The flow writes no SDF, and the one that OpenSTA
  writes from the routed design (slow corner, with its SPEF) is not read by Icarus as written:
  escaped instance names such as `u_cnt\.val\[2\]\$_DFFE_PN0P_` are split at the dot, COND
  entries with `==` and `1'b0` are refused, and triples with an empty typical value are "not
  defined". With plain names, no COND entries and the slow value in all three places, the logic
  bench gave 4 failures, each in a cycle where RST_N fell less than 2 ns before the checker's
  sample: the reference model resets at once, the netlist only after its reset buffers. Fix: the
  flow bench runs the routed netlist zero-delay with the kit's cell models, whose specify delays
  are 0 (rows routed_logic_bench and routed_logic_reset), and its timing is the flow's STA.

## Column core (pixel, sink, comparator, level shifter)

- **Photodiode model as a charge source.** A B-source I = ddt(q(V)) with the collapsing capacitance
  went into relaxation oscillation, and a behavioural `C='expr(v)'` stayed constant. Fix: a linear
  10 fF well node with a one-directional transfer path, G max(0, min(v_PD, V_PIN) - v_w).
- **First clamp on the first stage.** A PMOS from out1 to the other drain, gate at the tail, was
  strongly on at balance and cut the first stage's gain to about 3. Fix: a diode-connected PMOS on
  out1 carrying about 5% of the side current.
- **First stage with gain 155 and a 60 fF band limit.** Its pole lagged the ramp by about 200 ns:
  13-19 counts of true delay, hidden at first behind offsets by a crossing taken at the ramp.
  Fix: gain about 28 through the clamp and no extra MIM: delay 5.4-6.4 counts.
- **STEP together with the AZ fall.** The AZ switches were still closing (AZ_N's edge into 20 pF),
  the first stage followed part of the step and the reset landing moved 11-17 counts. Fix: STEP
  three counts after AZ falls (sequencer).
- **Small source follower (1u/0.5u or 2.5u/1u).** The column settled with 110-150 ns, because the
  floating FD follows the column through C_gs. Fix: 5u/0.45u.
- **Reset turn-off step.** RST w=0.5u made a +90 mV step on FD and a slow column tail. Fix:
  w=0.3u l=0.45u.
- **Leakage at 85 C in the noise deck.** Diffusions of the AZ switch and its dummies leaked through
  the weakly-on 10 GOhm switch (vbal_err 1.5 mV). Putting the switch wells at their source
  forward-biased a junction when out1 fell, so it was reverted. Fix: no first-stage dummies.
- **Solver tolerances for the noise bias and the second-pulse figure.** abstol 1e-12 could not
  resolve the microvolt balance through 100 GOhm; reltol 1e-4 and gmin 1e-12 gave errors above the
  0.05 mV threshold of the second-pulse figure. Fix: abstol 1e-15 in the noise deck; reltol 1e-6,
  vntol 1e-9, gmin 1e-15 in the pixel deck.
- **Crossing taken at the ramp.** It counted the comparator's offset as delay and gave negative
  delays. Fix: the crossing is taken at the first-stage gate difference against its static trip
  level.
- **Comparator on its first extraction.** The drawn column gave 14.1 counts of delay at tt
  (schematic 5.5), CMP stayed high after STEP and the CMP edge took 3.0 ns. Causes, from the
  extracted capacitances: the OUT2 and tail spines ran side by side across the strip (11.6 fF
  from the output back into the tail); OUT2 crossed the whole strip to the stage-2 sinks in the
  upper unit rows (36 fF); out1 carried 22.6 fF of track and spine; AZ_N coupled 3.1 fF into the
  ramp side's gate and 1.4 fF into the column side's. Fix: OUT2 between the supply spines and its
  sinks in a row of their own beside the shifter (16.9 fF); out1's and d1's spines beside their
  devices and the pb channel ordered so that out1 neighbours g2 (14.4 fF); each input gate track
  between quiet supply tracks, so AZ_N, tail and out1 reach both inputs alike (1.0 fF each); the
  tail from 4 to 8 unit sinks, since out1's slew sets the delay. Extracted: 6.6-7.5 counts over
  the four corners, CMP edge 1.4-1.7 ns, AZ loop 97.7-100.6 deg (comparator and azac benches).
- **CMP still high at the end of the blanking in the chain.** With AZ's track beside g2, AZ's fall
  kicked g2 down by 180 mV (2.9 fF) and out1 with it through C_2, OUT2 railed high, and CMP fell
  only 169 ns after STEP, past the reset ramp's 10-count blanking. The counter then took the
  blanking's end as the reset count: the conversion of 98.2 mV gave 212 codes where the crossings
  gave 196, an offset of 15 codes that the trim's pairs cancel, so the trimmed 100 mV code came out
  at 215.8 (trim bench, tt, extracted). The comparator bench did not see it, since it judges CMP
  145 ns after its STEP. Fix: the stage-2 AZ switch and dummy take their gates from the channel
  below, in a channel of their own (g2 to AZ 0.07 fF): the same conversion gives 202 codes for
  98.0 mV at the untrimmed code (conv bench, tt, extracted).
- **AZ's release kicked VBN.** The stage-2 sinks took their VBN gates from the channel that holds
  the AZ lines, so VBN's full-width track ran beside AZ_N (4.1 fF): AZ_N's rise lifted VBN by 5 mV,
  which decayed through the reset ramp and slowed the integrator's first ramp against its second
  (2.5 mV apart after 50 counts). The 100 mV conversion then carried an offset of -4.4 codes
  (conversions of 26 and 98 mV, tt, extracted), which the trim's pairs cancel and the 100 mV row
  does not. Fix: the stage-2 sinks' gates from the channel below, AZ_N's spine 3 um from VBN's,
  and VSS between VBN and the tail tracks: VBN to AZ_N 0.77 fF, to the tail 2.2 fF (9.2 before),
  offset -2.2 codes.

- **Narrow SEL in the follower's path.** With w=2u its on-resistance, in series with the
  follower, falls as the column rises and grows when hot, so it bent the follower's gain and
  added to its drift with temperature: -1.05% from -20 to 85 C at FD 2.2 V and -2.6% at 2.6 V (DC
  sweep at ss, hand run). Fix: w=6u (-0.69% and -1.05%), in the pixel and in rampbuf's copies.
- **FD coupled to RG_N and TX in the drawn column.** The reset and transfer lines cross the strip
  on full-width Metal3 tracks beside FD's own track; the C-only extraction puts 1.76 fF from RG_N
  and 1.68 fF from TX on FD (and 1.76 fF from VDDA), so the reset's turn-off lifts FD to 2.60 V
  instead of 2.24 V, C_FD is about 10 fF, and the chain's 0.375 fC gives a 37 mV step (gaindrift
  bench on the extraction, ss_cold). At 2.6 V the follower drifts more with temperature, and the
  trim bench on the extraction ends both trial conversions at the end of the ramp (310 and 308
  codes at tt, with main's design too). Fix: FD's track kept away from the RG_N and TX tracks, or
  shielded by a supply track, in layout/column.py (see "Row lines beside FD" below).
- **Row lines beside FD in the drawn column.** In the first extraction FD's Metal3 track lay
  between TX and PD, and its Metal2 risers ran about 5 um beside those of the TX and RST gates (the
  follower's 5 um sets the pixel row's height): 1.76 fF from RG_N and 1.68 fF from TX. RG_N's rise
  kicked FD up by 0.46 V instead of 25-50 mV, the column was still settling when AZ ended, and the
  reset crossing came at count 234 (dark bench, tt, extracted). Fix: layout/column.py puts FD on
  the pixel channel's lowest track and takes the TX and RST gates from the channel below: 0.03 fF
  from RG_N, 0.02 fF from TX.
- **AZ lines and OUT2 beside the comparator's gates in the drawn column.** The same parallel
  risers put 3.1 fF from AZ_N on gr against 1.4 fF on gc and 3.2 fF from AZ on g2, and the OUT2
  spine ran between the tail and the gate spines (11.6 fF to the tail). After AZ, OUT2 did not fall
  below the shifter's threshold in the reset ramp, and the crossing came at count 202 (dark bench,
  tt, extracted). Fix: the AZ switch gates come from the channel below and OUT2's spine runs
  between VSS and VDDA: 0.03 fF from AZ_N on each gate, landing 20.7 counts.
- **N+ active out of a substrate tie's reach in the drawn column.** The unit rows g1 and g3 (four
  4 um units each, sinks and comparator tails) had one substrate tie, at their left end, and their
  rightmost source and drain ran to 22.9 um: 1.1 um of N+ active lay beyond the 20 um of the kit's
  LU.b. The kit's KLayout deck judges LU.b a whole active shape at a time, and each of those shapes
  had its left part in reach, so the sign-off's DRC passed. Fix (layout/column.py): a second tie at
  the right end of each unit row, outside the thick-oxide box; the layout script now finds every
  part of N+ active farther than 20 um from every tie (layout/ties.py, tests/test_ties.py) and
  stops make layout on one.

## Shared analog (bias, ramp generator, AZ driver, shifters)

- **Bias replica with an rhigh resistor.** Its corner spread and temperature coefficient moved the
  sink's V_DS between 0.19 and 0.37 V, with 10% current lost at ff_hot. Fix: a self-cascode MOS
  replica (l = 8u partner): 0.27-0.30 V.
- **First OTA too slow.** With a 20 uA tail the loop crossed at 1.2 MHz and only 4.6 of the 10 mV
  step had arrived when the ramp was released 80 ns later. Fix: 48 uA tail, 36 uA folding
  sources: 3.7 MHz.
- **Start level reference at 2 uA.** The STEP gate shares the OTA's input gate charge with it; it
  took about 1 us to recover, bent the first 100 counts and made the second step differ from the
  first by 62 uV. Fix: 10 uA with a 1 kOhm step resistor and a smaller input pair: 2.6 uV.
- **Trim-code sweep along one ramp (bench).** Changing the code mid-ramp disturbed the DAC's gate
  line, whose recovery through its 0.25 uA reference takes about 1.6 us: a false -2.6 LSB step.
  Fix: one run per code, since the trim is static in use.

- **Replica follower with the old STEP.** Through rampbuf's gain (about 0.85) the 10 mV step
  reached RAMP as about 7 mV; at 85 C on the extracted column CMP did not clear after STEP and the
  reset ramp's crossing was lost (gaindrift bench, ss_cold). Fix: the step resistor 1.17 k, so the
  step at RAMP is about 10 mV again.

- **The ramp lost the reset sample with the real columns on it.** Every bench loaded RAMP with a
  20 pF MIM to VSS for the other columns, which held RAMP still when the comparators' AZ switches
  opened. The columns themselves hold nothing: their coupling capacitors lead to gates that float
  after the release, and RAMP's only capacitance to VSS was rampbuf's output. With 39 columns on
  RAMP (the array bench, the extracted column as 39 copies in parallel) their release of about 8 fC
  each moved RAMP by 42 mV at ff_hot, every comparator kept a common offset of 7.6 mV against STEP's
  10 mV, CMP stayed high past the synchroniser's last sample of the blanking, and the logic read
  204 for a 100 mV step whose reset crossing was lost (rows array_cmp_clear, array_landing and
  array_code_crossings failed at ff_hot; at tt the reset sample landed at 17 counts). Fix: rampbuf
  holds RAMP with its own 20 pF (cells/rampbuf.spice), and the analog top stands for the other
  columns with their comparators' first stages in parallel (cells/other_columns.spice), which gives
  the real columns' landing within 0.2 count while the bias lines are left apart. The same runs on the
  shared bias lines land 2-2.5 counts earlier, from the columns' kicks on VBNCOL, which the stand-in
  does not carry.
- **The stand-in on the columns' VBNCOL.** With the stand-in's 312 tail units on VBNCOL, the x8
  dark code moved 0.21 LSB of x8 between settles of 60 and 120 counts at ss_cold (row hg_settle,
  limit 0.1, CI run). Fix: the stand-in's tails draw from a twin of VBNCOL of their own (0.064),
  so that it stands for the columns on RAMP only. The array itself at x8 (dark_settle_hg by hand on
  the analog top with the 39 columns in place) gives 0.47 LSB at ss_cold, and 0.31 with the
  columns' VBNCOL and VBNCCOL kept apart: the columns' lines, VBPCOL among them, settle too slowly
  with 40 columns' loads and kicks at x8. Not fixed; it stands in signoff/pending. The twin line
  went with the second stages' move to VBNKCOL (below): the stand-in's tails are on VBNCOL again and
  give 0.040 at ss_cold, and the array itself 0.31 (hand runs).
- **The columns' joint decisions on VBNCOL.** VBNCOL set every column's sink current and biased
  its comparator's tail and second-stage sinks. The 40 comparators clear, release and decide
  together, and their second stages' sinks (2 x w=1u l=4u each), entering and leaving their linear
  region as OUT2 swings, kicked the line; the drawing also ran 0.77 fF of AZ_N beside VBN per
  column. The line moved the sinks' current, and so every column line, before each sample, by
  different amounts in the two ramps. With the columns themselves on every line at tt, trim code 19
  (hand runs): a flat field read 210.1 for 100 mV where the column with the others dark read 205.8,
  and a dark frame read 0.26 counts for a pixel step of 3.6 LSB. The array bench lit this column
  alone and converted at a single column's trim code, so no two columns' signal decisions met, and
  the stand-in's tails drew from a line of their own. Attempts: the second-stage sinks on a line of
  their own in the netlist only: flat less alone +4.3 to +1.0 code, the dark frame unchanged; then
  drawn, with VBN kept above the gain stage's band, away from AZ_N (the dark frame within 0.1 LSB of
  its step, flat less alone +0.9); a 1 uF diagnostic on that line then gave -0.2, so the remaining
  kick was the second stages' own; a w=1u l=2u sink took it to +0.2. Then, with the stand-in
  carrying the other comparators' second stages, the x8 conversion at ff_hot lost its reset sample
  (CMP still high 8 counts after the ramp's release): at AZ's release the gain stage's output kicks
  CIN toward the crossing, and the drawn AZ_N beside VBN, which had pulled every column line down at
  that instant, had hidden the thin margin (7.56 counts of 8 before). Neither 10 pF nor 16 uA on
  VBNKCOL, nor the tails off VBNCOL, nor a 4 uA second stage alone cleared it in time (hand runs of
  the x8 deck at code 10); a 4 uA second stage with them cleared it, but left the stage-2 AZ switch
  too little V_SG at ss_cold, where the array and 7 of 20 dark samples found no operating point (CI
  run, stopped). Fix: the comparator's tails on VBNTCOL and its second-stage sink (one w=1u l=2u on
  2 uA) on VBNKCOL, a 16 uA replica held by 10 pF, so that VBNCOL carries the column sinks alone
  (cells/bias.spice, cells/comparator.spice, layout/column.py: VBN and VBNT above the gain stage's
  band, VBNK below it), and STEP 15 mV at the integrator instead of 11.7 (cells/rampgen.spice):
  the x8 conversion clears after 7.33 counts at ff_hot, against 7.56 before (hand runs). The trim
  bench now trims and converts at x1 with the 39 columns themselves on every line, the flat field and
  the dark frame among its conversions, and takes the x8/x1 ratio with the stand-in; the analog top's
  stand-in carries the other columns' whole comparators on their own lines and their sinks
  (cells/other_columns.spice). With the columns themselves, the x8 conversion at ff_hot had lost its
  reset sample as well; the array's x8 case stands in signoff/pending.
- **The stand-in's first forms.** The other columns' whole comparators in parallel, with their column
  side on one node, moved VBNCOL by 17 mV where the real columns moved it by 7 mV, and landed 10
  counts early; the first stages alone land with the real columns. With their column lines as a
  capacitor of their own, the column-side node had no DC path, the operating point failed, and
  ngspice's transient fallback left the ramp stalled (landing 77 counts at tt). Fix: the column side
  of the coupling capacitors on VSS, the lines being held by their followers.
- **Operating points with the stand-in or the array.** The ramp bench started with AZ low, so the
  stand-in's gates floated at the operating point: gmin and source stepping failed in 34 of its 35
  runs and the trim sweep read a code step of -1.2 (row trim_monotonic). The model's ramp run held
  AZ_N high throughout, with the same result (its sweep stopped at code 996). Fix: both start with
  AZ closed and release it before STEP, as a conversion does. With the 39 columns in place, dynamic
  gmin stepping at the configuration's factor of 3 failed at ss_cold and the fallback left the trim
  DAC's reference unsettled (the reset ramp never crossed); the array bench sets a factor of 10.
  With the comparator's lines apart, a factor of 10 failed at ss_hot in the trim bench's first
  array conversion (CI run, 2026-12-27; factors 3, 5, 20 and 30 converge there by hand, 2 does not):
  an array deck whose operating point falls back to the transient now runs again at factors 5 and
  then 20 (benches/chip.py, run_deck).

## The chain

- **No operating point with the logic in place.** d_cosim gives 0 on every output before the RTL
  has run, so at the operating point AZ was low (the comparator's coupled gates floating), the ramp
  free and the pixel in reset; gmin and source stepping failed, and the event-driven loop gave up
  ("Too many iterations without convergence", at the node of CMP). Fix: AZ is high while idle
  (the comparator's gates are never left floating), and the bench adaptor (benches/logic_cosim.sv)
  hands the idle-high lines (RG_N, AZ, RAMP_RST) out inverted, to be inverted back by XSPICE
  inverters, so that the DC state is the logic's idle state.
- **d_cosim runs once a deck.** After `reset`, the second transient of a trim trial never saw
  DONE: the co-simulated logic does not restart. Fix: both trim conversions of a trial in one
  transient, the second START after the first DONE, VRD_T moved between them.
- **First reset too short for the column line.** With SEL rising at count 0 and the reset ending
  at 20, the column line (through the follower, about 300 ns to settle after SEL) was still
  rising when the reset ended, and the first reset's feedthrough on FD came to 67 mV against
  48 mV for the trim mode's second reset: 19 mV (about 40 codes) between the two samples of a
  trim conversion, which pushed the 130 mV trim conversion past the end of the 320-count ramp.
  Fix: the reset is 40 counts and the whole table after it moves by 20 counts; the two
  feedthroughs then agree within about 1 mV (hand run at tt).
- **A mismatch sample with no operating point.** In one of 80 dark samples (ss_cold, seed 10)
  gmin and source stepping failed, and ngspice's transient fallback (10 us by default) left the
  trim DAC's reference node unsettled: about 20 pF of unit gates on a 0.25 uA diode, a time
  constant near 3 us. The ramp did not fall, the reset crossing came at count 76 and the signal
  crossing was lost. A 200 us fallback let it run (landing 34.9) but gave an offset of 9.4 LSB
  against about 2 in the other samples, so it was not taken. Open (signoff/pending): a faster
  DAC reference.
  The whole sign-off run of 2026-12-25 (clean clone) shows the same fallback, with figures in
  range, in the conv bench at ss_cold, the pixel bench at tt and dark sample 16 at tt: signoff
  notes it under those benches. Their DC operating point is found only by ngspice's transient
  fallback, so a slow node may start unsettled; the faster DAC reference (pending dac-reference)
  and nodesets for the DC solution are the work that remains.
- **Probe of FD in the extraction.** The benches probed v(xa.xcol.xpix.fd); in the flat extraction
  of the column that net is xpix_fd, and signoff renames probes only in decks, for an instance at
  the deck's top, so the 100 mV conversion's measure failed at every corner. Fix: the conversion
  benches (benches/chip.py) look the node up in the run's netlist, schematic path or extracted
  name, and fail with the probe's name when neither is there; the conv bench is a command.
  The gaindrift deck kept the extracted name v(xa.xcol.xpix_fd), so under `--schematic` every FD
  measure failed. Fix: benches/gaindrift.py fills FD's name into the deck from the run's netlist.
  The schematic's FD (3.9 fF) then takes the photo charge as a 178 mV step, whose signal crossing
  came after the run's end at count 590, so the run now ends at count 790. On the extraction the
  figures are unchanged to the last printed digit (gain_drift_pct 0.251072 at ss_cold); on the
  schematic gain_drift_pct is 0.253739 (`signoff sim signoff/serlume.toml gaindrift --corner
  ss_cold --schematic`, 2026-12-25).
- **Reset crossing missing in the conv bench on the extracted column.** At tt, CMP is high from the
  start of the run to the end of the reset ramp (it falls at 2.58 us, with the ramp reset), so the
  reset count is the blanking's 10 and the code (144) is the signal count less 10; the integer code
  hides it. The same on the bench with the analog clock and on the digital-clock attempt, and in
  the dark bench (tt, sample 1, analog clock: landing 231.8 counts, offset -172 LSB, a hand run of
  its deck; all 20 samples at tt with the digital clock: landing 225.9..239.1 counts, since the
  first trip found is the signal ramp's). Cause: the comparator's and FD's couplings in the first
  drawing (the two notes above and "Row lines beside FD"); with them mended the reset crossing lands
  at count 22.6 (dark bench, tt, no mismatch, extracted).
- **Trim trial without a signal crossing on the extracted column.** At tt, trim code 16, both trim
  conversions give 310 and 308 codes: in the signal ramp CMP rises only after DONE. The same on the
  bench with the analog clock (hand run of the trial deck), so the trim bench stops at its first
  trial. Cause: the same couplings, which lifted FD after reset and left CMP high after STEP.
- **Digital counter clock in the conversion benches.** A 100 ps bridge edge after a long time step
  did not converge (Timestep too small at AZ or RAMP_RST), and with few analog time points d_cosim
  met rejected time points after Icarus had run ahead (time reversal in the dark bench), since an
  event between digital models places no analog time point. Fix: a marker bridge 50 ps ahead of
  each output's bridge, and the logic's clock as a short pulse whose edges sit on the breakpoints
  of its own marker bridge (doc/attempts/sim_cost.md).
  Fix: the DAC's gate line VBI is driven by a PMOS follower on 8 uA (cells/trimdac.spice) instead of
  the 0.25 uA diode, and the row driver holds RG_N low until 20 ns (benches/chain.inc, VPOR), so
  that FD has a DC path at the operating point. From a cold start (supplies and IREF from 0 in
  10 us) the ramp slope is within 0.1% of its final value from 16.8 us at ss_cold and ff_hot
  (powerup bench, schematic).
- **Dark figure moved with the time step.** The photodiode model's PD node (0.1 fF and TX's
  junction, held through 10 TOhm) floats between TX pulses, and its level after the shutter moved
  by 11 mV between step sizes: 14.31, 14.59 and 15.61 LSB at tt for the default, 1 ns and 0.5 ns
  maximum step (schematic). With the charge tolerance at 1e-17 C (benches/chain.inc) the dark
  bench gives 23.639, 23.637 and 23.629 LSB at a 2, 1 and 0.5 ns maximum step (tt, no mismatch,
  extracted column with the Metal3 PD track), within 0.01 LSB. With the PD wire removed (below)
  the node is light again: 6.266, 6.231 and 6.252 LSB, within 0.035 LSB.
- **Dark pedestal from the PD wire.** The dark pedestal is the charge that the PD node takes from
  FD in the signal's TX pulse: after the shutter (FD held at VRD by the reset) the node sits lower
  than after the signal's pulse (FD floating at its reset level and lifted by TX), 51 mV at tt. The
  drawn PD port was a Metal3 track with 1.3 fF, which a pinned photodiode abutting the transfer
  gate does not have, and it made the pedestal 25.9 LSB (tt, extracted). The mismatch term follows
  the pedestal: splitting sample 1 at tt by device group moved the offset from the nominal 25.93 LSB
  by -0.18 (pixel), -0.11 (comparator and shifter), +0.06 (sink) and -2.44 LSB (ramp generator and
  bias), since the untrimmed ramp slope's mismatch scales the pedestal. Fix: PD is labelled on the
  transfer gate's own pad (layout/column.py), 0.15 fF of wire: pedestal 6.27 LSB at tt.
- **Comparator decision after TX kicks VBN.** The TX pulse lifts the column by about 30 mV and the
  comparator, balanced between the ramps, flips and flips back. OUT2's 3 V step couples onto VBN
  (2.7 fF from a Metal3 track beside it, plus the stage-2 sinks' own overlap); VBN dipped 3.6 mV
  and recovered over about 400 ns, moving the sink current (the column level), VBO (the held level
  VRB) and the trim DAC's reference (the slope). The dark code moved 1.70 LSB when the settle went
  from 60 to 120 counts (dark_settle, tt). OUT2's track was moved away from VBN (0.27 fF: 0.55
  LSB), and the PD wire was removed (0.23 LSB at tt, 0.28 at ss_cold). What remained came from the
  line being shared: the comparator's OUT2, tail and gates still kick VBN through the column's own
  sinks, and VBN recovers through its 1 uA diode with a time constant of about 0.5 us. Before the
  second ramp the held level VRA sat 1.54 mV lower than before the first (VBN 1.26 mV lower, VBO
  0.90 mV higher), so a TX conversion carried about -2.2 codes (trim bench at tt, extracted
  column). With a 1 nF capacitor on the ramp generator's VBN alone (hand run) the difference
  vanished. Fix: the bias cell gives the columns their own VBN and VBNC lines (VBNCOL, VBNCCOL,
  replicas fed from VBO, cells/bias.spice), and the ramp generator, rampbuf and the bias mirrors
  keep VBN and VBNC. In the same conversion deck the held level then differs by 0.015 mV between
  the ramps; code_100mv at tt went from 200.6 to 204.7 (trim code 19). With unit replicas the
  settle shift was 0.096 LSB at tt and 0.118 at ff_hot: the column's own line still recovered
  through a 1 uA diode, and with 1 nF on it the shift vanished (hand run at ff_hot). The replicas
  are four units each (4 uA a line), and the shift is 0.0023-0.024 LSB over the corners (CI run of
  2026-12-25, extracted column).
- **The trim's larger step past the end of the short ramp.** With the second reset 0.130 V
  below VRD_T, the trim conversion at code 16 on the slow process gave 270 codes in all of its
  1024 pairs (chain model at ss_hot's test condition): the signal ramp's 320 counts ended before
  the crossing, the trial read 2060 codes a volt against the 2314 of the unclipped ramp, and the
  trim decided its first bit on a clipped code (kept, since the slow process needs a code near
  26, but a trial nearer the target would have been cleared). Fix: the larger step is 0.110 V
  (serlume/trim.py, for the model's trim and the transistor trim alike); the same trial's second
  code is 252 on average and 262 at most over 1024 pairs (chain model, ss_hot).
- **The trim function's defaults were not the procedure.** serlume/trim.py's `trim()` kept the
  defaults of its first version (steps 20 and 130 mV, k_RD 1.0, end-point factor 1.0) after the
  module's constants became 0.110 V, 0.990 and 1.0043, and its command line used them. Both benches
  passed the constants, and tests/test_trim.py ran on a stand-in chip whose law has neither term,
  so nothing failed; a tester calling `trim(chip, VRD_T)` would have trimmed 1 to 2 codes low
  (about 2.5% of full scale on a tt die). Fix: the defaults are the constants, the command line's
  stand-in chip has the procedure's k_RD and factor, and a test on a chip with both terms holds
  the defaults to the procedure (it read code 11 for 12 before the fix). With the 110 mV step
  the noiseless stand-in at code 3.2 lands on 4 (a listed miss; the noisy trim rounds it).
- **No DC operating point in two ss_cold mismatch samples.** Samples 1 and 9 of the dark bench at
  ss_cold failed gmin and source stepping; ngspice's transient operating point then left the trim
  DAC's reference loop with DR at 2.10 V instead of 1.26 V, the DAC's units almost off, and DR
  recovered at 0.23 V/us, so the ramp did not fall within the run (extracted column, hand run of
  sample 1's deck). A nodeset on DR and VBI, or on the AZ driver's latch, did not help. Hand runs of
  the operating point alone located it at the AZ driver's input: with AZ_IN held by an ideal source
  the operating point converged, with the same level through the logic's 1.5 kOhm it did not, nor
  with either of AZ and AZ_N left unloaded. Dynamic gmin stepping shunts every node, so AZ_IN sags
  through its source resistance and the latched shifter of azdrv, with its large drivers, is
  carried across its switching point; in steps of 10 in gmin the solution was lost there. Fix:
  dynamic gmin stepping in steps of 3 (gminfactor=3 in the configurations' [spice] options). A
  factor of 2 lost sample 14 at ss_cold instead, so the setting was checked on the operating points
  of all 80 dark decks (four corners, 20 samples): each converged by gmin stepping, with no
  transient fallback (hand runs of the CI decks), and again in the dark bench of the CI run with
  the columns' own bias lines.
- **The model bench stopped on the planted trim DAC fault instead of failing it.** With the DAC's
  base halved, the model bench at ss_cold and ss_hot gave no figure: the comparator run's slow
  ramp spanned 40 of the measured ramp's counts, too little to pass the trip at the faulty slope,
  and then the end-point sweep looked for code 1 near zero swing, where the faulty chip already
  reads 37 (its reset sample is clipped at the end of the reset ramp). A figure that no run gives
  does not catch the fault (the fault check of the CI run of 2026-12-25 failed on it). Fix
  (benches/model.py): the slow ramp runs 25 mV at a sixteenth of the slope, whatever the slope, and
  the end-point line starts at the first transition that the FD window reaches, printed when it is
  not code 1. On the faulty copy fs_mv is then 175 mV at ss_cold (hand run), and on the product the
  figures are unchanged (500.56 mV at tt).
- **The pixel bench's operating points by the transient fallback.** At tt the pixel bench's first
  transient, its k_RD transient, its AC run and every one of the 291 points of the sink's compliance
  sweep fell back to ngspice's transient operating point (243 fallbacks, 6 minutes of a CI run):
  the tolerances that the second-pulse figure needs (reltol 1e-6, vntol 1e-9, abstol 1e-15, gmin
  1e-15) left Newton no room. Fix (benches/pixel.sp): vntol 1e-8 for the transient runs (10 nV,
  far below the 2.2 uV that reltol gives at FD), and the default tolerances for the compliance sweep,
  the AC run and the k_RD runs, whose figures (a 1% current drop, a gain, a difference of two
  resets) do not need them. Every operating point is then found by gmin stepping at the four
  corners, the bench takes about 1.5 minutes at tt, and its figures stay within 11 uV, except
  transfer_complete at tt (0.195 to 0.137 LSB, from the defined starting state; still missed) and
  k_RD (0.989-0.992 over the corners, both resets now at the same tolerances).


## Column gain stage (colamp, gaindrv, its benches)

- **The layout script's checks passed make without a GDS.** KLayout ends a script that calls
  sys.exit with a message with status 0 and prints nothing, so `make layout` passed whenever one of
  layout/column.py's checks stopped it (the feedback units' sizes after a netlist change, for one).
  Fix: the checks print their message on stderr and exit 1.
- **The extracted column too slow for the chain.** Every finger of the drawn stage came out of the
  extraction as its own device (146 MOS in the column), and the trim DAC's unit devices as many
  instances: a conversion took longer than the CI budget allows. Fix: layout/extracted.py merges
  parallel fingers of one device into one instance with its fingers (40 MOS, tests/test_extracted.py),
  `make extract` writes that netlist, and the trim DAC's bits are one multi-finger device each.
- **A measure vector read as a node.** benches/chip.py named each conversion's code `code{n}`; in
  a sequence, the second conversion's bit 1 was then read by `v(code1)` from the first conversion's
  vector instead of the node CODE1 (ngspice takes a vector of that name first), and the trim's
  trial pairs read their second conversion with bit 1 at the first one's value. Fix: the vectors are
  named `result{n}`, and the docstring says why.
- **The photodiode model remembered the last conversion.** In a sequence, the model's TX-side node
  (0.1 fF on 10 TOhm) keeps the level at which each TX pulse leaves it, and the next TX shares
  charge with FD by the change. The first remedy sampled the level after the shutter and set it
  again before each START: through its 1 MOhm switch into 10 fF the sample settled to 98% only, and
  a level set before START moved again as the reset pulled FD to VRD, so the dark FD step read
  2.2 mV in the first conversion and 5.0 mV in the next (gainswitch, hand run at tt). Set instead
  between TX and the signal ramp's start, the set kicked the floating FD through TX and an overload
  still moved the next dark conversion by 28 LSB of x8. Fix (benches/chain.inc): a 1 kOhm switch,
  and the level set at START + 0.34 us, inside the reset that holds FD at VRD, the point at which
  the first conversion's sample is taken; the conversion after an overload then reads 46.968
  counts against 46.972 before it (hand run at tt).
- **The gain lines' edges.** gaindrv first gave each line the bare 1.2 to 3.3 V shifter, whose
  2u/0.4u buffer drives about 100 fF: into the 5 pF of a line across the array its delay was 25 ns
  and its edge 52 ns (ss_cold, VDDA 3.0 V, VDDD 1.08 V, hand run), against the 10 ns that every
  shifter keeps. Fix: a final inverter on each line (12u/4u, a quarter of azdrv's stage with a third
  more), driven from the shifter's complementary output: 7.4 ns there, and the lvlup bench takes
  the gain lines at their 5 pF.
- **Settling after TX at x8.** With the signal ramp at count 270 at every gain, the dark conversion
  at x8 moved by 0.195 LSB of x8 at ss_cold when the settle time after TX was lengthened (row
  hg_settle, limit 0.1; dark_settle_hg): the stage's step after TX is eight times the follower's.
  Fix: the sequencer waits T_HG counts longer after TX at x2..x8 (rtl/sequencer.sv); 20 counts
  gave 0.123 LSB, 40 counts 0.080 LSB (hand runs of dark_settle_hg at ss_cold).
- **The dark offset at x8 is the pixel's.** hg_offset_sigma came out at 227 uV against 61 uV
  (dark_hg, 3 samples at tt, extracted column). The bench now gives the dark FD step over the TX
  pulse: it spreads by 241 uV, the offset less it by 14 uV, and a shorter TX took the step's spread
  to 7 uV; TX's length is held by the transfer rows. Not fixed: the row stays open
  (doc/attempts/hg_offset_sigma.md, signoff/pending), and the stage's own part is row
  hg_stage_offset_sigma.
- **The x8 code 21 LSB high at ss_hot.** With AZ ending 30 counts after the stage's reset opened,
  the stage's output was still rising (the reset switch's charge, about 15 mV at the output, and the
  column line's own tail after its reset, both times eight) when the comparator's auto-zero ended.
  CMP then cleared only 10.2-10.4 counts after the reset ramp's release, past the 10-count blanking,
  the counter took the blanking's end for the reset crossing, and the code read 220 where the trip
  times gave 198.5 (transistor conversion of a 12.5 mV step at trim code 31, ss_hot; the trip-time
  counts of the dark bench did not show it). Fix: at x2..x8 AZ's end and every event after it come
  T_HGA = 30 counts later (rtl/sequencer.sv), and the x8 dark bench flags CMP at each blanking's
  end (row hg_cmp_clear). The same conversion then reads 199 against 199.5 counts (20 uA tail).
- **The trim DAC's reference as one long device.** To save simulation time the reference's stack of
  four 1u/4u units was drawn as one 1u/16u device. It is not the same device: the ramp's slope at
  code 16 fell by 6% at tt and 9.6% at ss_cold, the trim ran to code 31 at ss_cold, fs_trimmed read
  474.9 mV there and the FD-to-code gain drifted by -6.1% from -20 to 85 C (CI run of this tree
  before the fix). Fix: the stack of four units again (cells/trimdac.spice); the parallel units stay
  merged into multi-finger devices, which are the same device. gain_drift is then 0.36% at ss_cold.
- **The stage at x1.** Parked with its tail off and a trickle of 75-112 nA, the stage's nodes
  slewed for tens of microseconds after SEL rose (the output from 0.08 V towards the column level),
  and the tail's drift reached the column line through the pair's gates: the dark code moved by
  0.1-0.2 LSB when the wait after TX went from 60 to 120 counts (row settle_after_tx, CI run of this
  tree). With its reset closed as well at x1 the shift was 0.11 LSB at ss_hot; with the trickle
  removed too it was 0.015 LSB, but with every node of the stage floating the gaindrift bench found
  no operating point at ss_cold. Fix: at x1 the stage keeps its tail on (XEN's gate on VSS) and its
  reset closed, a follower of the column line whose nodes track the line; settle_after_tx is then
  0.0024 LSB at ss_hot and 0.020 at tt (hand runs), at 66 uW more at x1.
- **A faster stage that cost the gain ratio.** A 30 uA tail (six units into VBPCOL) took the x8
  loop's time constant from 136-171 ns to 63-75 ns, but the stage's closed-loop gain fell to
  7.92-7.94 and the chain's x8/x1 ratio to 7.84 at ff_hot, at the edge of 7.84-8.16 (CI run of this
  tree). Fix: 20 uA again; the settling is the sequencer's (T_HGA, T_HG), and the ratio is 7.90 at
  ff_hot (trim bench, hand run).
- **A cut-short last conversion with no end.** benches/chip.py took each conversion's end from
  RAMP_RST's rise; a last conversion cut short (last_counts_only) has none within its run, and the
  trim bench stopped on "measure t_end3 out of interval" at every corner. Fix: such a conversion ends
  with the run.
- **The model's x1 agreement on two overflowed codes.** On the trim DAC fault both the model and the
  transistors read 1023 with OVF, and agree_lsb gave 0, a pass that says nothing. Fix: benches/model.py
  gives no agreement figure at x1 or x8 when either conversion overflowed or gave no count
  (tests/test_model_bench.py).
- **The lvlup bench's step.** With the gain driver's seven 5 pF lines added, the bench took 170 s a
  corner: its 10 ps print step was also ngspice's default step cap. Fix: a 0.1 ns cap, the 10 ps
  crossing grid kept (linearize); 22 s at tt with the same delays.
- **The d_cosim smoke's AMP_RST figure.** Once AMP_RST stays high through an x1 conversion, the
  smoke's first AMP_RST fall came in its x8 conversion, 7.03 us in (row cosim_amp_rst, 0.72-0.73 us).
  Fix: the figure is the x8 conversion's fall from its own START, and a second figure checks that
  AMP_RST stays high through the x1 conversion (row cosim_amp_rst_x1).
- **A lone via on a spine.** With XEN's gate moved from BYP to VSS, BYP's spine in the band kept one
  track, and its via's Metal4 pad (0.26 x 0.29 um) broke the Metal4 minimum area. Fix
  (layout/column.py): a spine with one track gets a pad of the minimum area.
- **The pixel bench's first operating point.** Since the gain stage joined the column, the pixel
  bench's first transient, run at its tight tolerances (gmin 1e-15, vntol 1e-9), finds its
  operating point only by ngspice's transient fallback at tt and ss_hot (gmin and source stepping
  fail; the sign-off notes it). A nodeset of the stage's nodes at the fallback's own levels did not
  help (hand run at tt). Not fixed: the fallback ends in a settled state before the bench's first
  measure at 1.45 us, and the bench's figures at tt are the same with and without the nodeset.

## Documents

- **Two statements that claimed more than their runs.** The datasheet and the README called the
  dark bench's figure "column offset sigma", which a reader takes as the spread between the columns
  of one array, while the bench holds one column a mismatch sample, alone on the ramp and bias
  lines. The datasheet gave the reset landing as 28-29 counts, the comparator bench's figure
  against an ideal ramp, while the dark bench's samples land up to 46 counts. Fix: both say what
  their runs measure.
