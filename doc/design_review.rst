Design review
=============

This table keeps the findings of Serlume's design reviews: the review of the plan before any
circuit (R1-R12), the second review of the plan (S1-S4), the review of the typical chain and of the
plan for the drawn column (T1-T13), the review of the replica ramp follower that T9 brought in
(V1-V9), the review of the columns' own bias lines (B1-B6), and findings on the built chain
(C1-C5). Each row gives the failing case, its severity, the fix or
the reason for none, the test or run that covers it and its result. Figures name their bench and
say whether they come from the schematic, the extracted column or the model. The whole sign-off
run (``signoff run signoff/serlume.toml`` and ``signoff run signoff/column.toml``, both in
``.ci/run``) is the record: its tables are build/signoff/serlume/spec/table.md and
build/signoff/column/spec/table.md.

Severity:

- **high**: a binding row fails, a conversion gives a wrong code, or the macro does not work at
  some corner or in some mismatch sample.
- **medium**: a figure is taken at a condition the chip never has, or hides a margin, so that a
  row could pass on the bench and fail on silicon.
- **low**: cost, set-up or documentation; nothing the chip does changes.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - Signal ramp not pre-stepped: at tt the 100 mV code is about 173 instead of 205, dark codes
       about -32.
     - high
     - STEP applied the same way before both ramps.
     - Logic bench (benches/logic_tb.sv) checks the STEP and RAMP_RST pattern around both ramps,
       on the RTL and on the routed netlist (flow bench, rows routed_logic_bench and
       routed_logic_reset); dark bench (rows offset_sigma, dark_landing).
     - Logic bench: 0 failures, 0 unknowns after reset (RTL); the same on the routed netlist, zero-delay with the kit's cell models (CI run of 959d273, 2026-12-27). Dark bench (CI run of 959d273, 2026-12-27, extracted column): pedestal 1.2-5.7 LSB over the corners, 80 of 80 runs with a value; offset_sigma met (T6).
   * - R2
     - Noise integral set by its upper limit (4-7 mV when integrated to 10 GHz).
     - high
     - Weight the first-stage output PSD by the CDS transfer, refer it to FD by the mid-band gain.
     - tests/test_cdsnoise.py (one-pole and white PSDs with known answers); noise bench row
       noise_upper_limit (1 GHz against 10 GHz within 2%).
     - tests/test_cdsnoise.py passes; the integral moves 0.15-0.19% between the two limits (CI run of 959d273, 2026-12-27, extracted column).
   * - R3
     - Noise bias point undefined with the AZ switches off: the first-stage gates float.
     - high
     - AZ switches held weakly on (10 GOhm) in the noise deck.
     - Noise bench row noise_bias_point (gate to drain below 1 mV).
     - 0.84 mV at ff_hot, 6e-5 mV at ss_cold (CI run of 959d273, 2026-12-27, extracted column); met with 16% margin, the hot figure being the diffusions' leakage through the 10 GOhm hold.
   * - R4
     - An NMOS reset at ss_cold ends soft and couples FD down, so the column line falls below the
       sink's compliance.
     - high
     - PMOS reset (active-low RG_N), hard reset at VRD = 2.2 V.
     - Pixel bench rows fd_reset_hard (2.2 to 2.3 V) and column_headroom (at least 0.3 V).
     - FD after reset 2.220-2.227 V; column headroom 0.501 V at ss_hot (CI run of 959d273, 2026-12-27, extracted column).
   * - R5
     - The trim truncates and quantizes: up to 2.7% before drift.
     - high
     - Each bit decided against half a step (rounding), widest span, N pairs averaged.
     - tests/test_trim.py on a stand-in chip from both sides of a half code, with noisy codes.
     - tests/test_trim.py passes (``make test``): the rounding trim lands on the nearer code from both sides of a half code, and with 4.8 codes rms on each difference over 1024 pairs.
   * - R6
     - The trim measures the follower's gain where it is highest, 0.8-0.9% above the end-point
       gain.
     - medium
     - Trim segment centred mid-window; k_RD from the pixel bench.
     - Pixel bench prints k_RD at every corner; the model prints FS at the trim point and the
       corner.
     - k_RD 0.989-0.992 on the extraction (pixel bench; 0.990-0.991 at the crossings), 0.990 the procedure's constant in serlume/trim.py for both trims. The model bench measures its own k_RD (0.990-0.992) and prints the segment against the end point (T13): +0.38 to +0.47%, now scaled out in the trim; full scale after the model's trim 499.5-502.2 mV at the four corners (model bench, CI run of 959d273, 2026-12-27).
   * - R7
     - A ramp characterised over 1024 counts leaves the top codes extrapolated.
     - medium
     - The ramp bench runs 1400 counts; the model fails past the simulated ramp.
     - Ramp bench; the model's test of a ramp too short.
     - The ramp bench runs the step plus 1400 counts at every corner. The model bench runs the ramp over the step plus 1100 counts at code 31 and stops when a run covers fewer than 1088; the model stops when a ramp runs past its table (tests/test_model.py, a ramp of 1000 counts at code 31: passes).
   * - R8
     - Incomplete transfer from a capacitor photodiode: 77% of reset kTC and mismatch survive CDS.
     - high
     - Pinned-photodiode bench model, small TX.
     - Pixel bench rows transfer_complete (second TX pulse below 0.1 LSB) and transfer_gain
       (within 1%).
     - Missed at full scale: second pulse 0.22-0.94 LSB, transfer error -1.24 to -3.22% (worst ss_hot) (CI run of 959d273, 2026-12-27, extracted column); signoff/pending, doc/attempts/transfer.md.
   * - R9
     - Comparator delay outside the reset ramp at ss_cold (20-40 counts).
     - high
     - Landing budget 12 to 56 counts, clamp before the band limit, delay at most 8 counts.
     - Comparator bench rows cmp_delay and cmp_landing; dark bench row dark_landing in every
       mismatch sample.
     - Delay 5.89-6.79 counts (ss_hot worst), landing 27.9-29.7 (comparator bench); dark landing 32.5-53.6 counts in all 80 samples (CI run of 959d273, 2026-12-27, extracted column).
   * - R10
     - Settle after TX of 20 counts leaves 1-20 mV on the column line.
     - medium
     - Settle 60 counts, I_col at least 3 uA.
     - Row settle_after_tx (bench dark_settle: settle 60 against 120 counts).
     - Met after the columns got their own bias lines (B1-B6): 0.0013-0.032 LSB (ss_cold worst; CI run of 959d273, 2026-12-27, extracted column); before, 0.30-0.52 LSB.
   * - R11
     - The model's trim chosen from corner runs passes by construction.
     - medium
     - Trim at the test condition on the corner's process, then convert at the corner.
     - Trim bench (transistors); the model's trim.
     - Transistor trim bench: trims at 3.3 V, 1.2 V, 27 C on the corner's process, then converts at the corner. The model bench does the same from its own block runs at both conditions, with the procedure's k_RD and 1024 noisy pairs a trial: trim codes 19 (tt), 27 (ss_cold, ss_hot), 11 (ff_hot).
   * - R12
     - A fixed photo charge gives an FD step of 94-106 mV, so the code moves 8-12 LSB before any
       converter error.
     - medium
     - FD step measured, held to 100 +- 10 mV, the code referred to 100 mV.
     - Trim bench prints both.
     - FD step 98.8-100.2 mV over the corners; codes referred to 100 mV 203.9-205.5 (trim bench at each corner, CI run of 959d273, 2026-12-27, extracted column).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - S1
     - A CMP left high from before STEP stops the count at zero.
     - high
     - The counter ignores CMP for the first 10 counts of each ramp.
     - Logic bench (inputs of 0-20 LSB with CMP high before STEP), on the RTL and on the routed
       netlist; comparator bench row cmp_clear_after_step.
     - Logic: 0 failures (RTL, and the routed netlist zero-delay in the flow bench); CMP low after STEP at every corner (CI run of 959d273, 2026-12-27, extracted column). The chain's own blanking (CMP low 14 counts after STEP) failed on the first extraction and was mended in the layout (doc/failures.md).
   * - S2
     - The macro cannot make the trim's second reset.
     - high
     - TRIM_MODE: a second RG_N pulse in the TX slot, VRD_SEL high, the reset drain switched to
       VRD_T (vrdmux).
     - Trim bench.
     - Trim bench: every trim trial runs TRIM_MODE with its second reset to VRD_T through vrdmux.
   * - S3
     - The trim's averaging ignores the reset kTC noise of each pair.
     - medium
     - N pairs a trial (1024 on silicon).
     - tests/test_trim.py with 4.8 codes rms on each difference; the noisy model's kTC term.
     - tests/test_trim.py passes with the kTC-sized noise. The model draws kT/C_FD at each reset, so it cancels in a conversion and not in a trim conversion (tests/test_model.py: 2.0-2.9 counts rms on a straight chain); the model's trim averages 1024 such pairs a trial (model bench).
   * - S4
     - The up-shifters never run at low VDDD against high VDDA.
     - high
     - Shifters sized for VDDD 1.08 V against VDDA 3.6 V.
     - Lvlup bench rows lvlup_mixed_supplies and lvlup_delay at every corner.
     - All four supply pairs switch at every corner; worst delay 8.15 ns at ss_hot (schematic, CI run of 959d273, 2026-12-27).

Review of the typical chain and of the plan for the drawn column
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - T1
     - A conversion at tt takes 34,500 time points (about 100 s); the sign-off took 34 minutes of
       its spec check on 8 cores before any extraction.
     - medium
     - The counter clock is a digital ring inside the logic's d_cosim block, taken on forced time points (a marker bridge 10 ps ahead of each edge); CMP reaches the logic on the ring's grid; CODE, NEG and OVF are held until DONE; each output bridge has a marker 50 ps ahead. The analog-facing lines keep their bridges, edges and source impedance; the time step is unchanged. Records in doc/attempts/sim_cost.md.
     - conv bench at tt against the bench with the analog clock, in one run; the whole .ci/run with its wall and CPU time.
     - Conversion 82.2 s wall / 81.0 s CPU with the analog clock, 23.9 s / 23.7 s now (3.4 times), same code. Whole .ci/run: 17 min 57 s wall, 118.6 CPU-minutes on 8 cores (34 minutes of spec check before, on the schematics).
   * - T2
     - Pixel, comparator, noise and azac decks biased VBNC from a diode that is not the bias cell's
       replica.
     - medium
     - Every column bench feeds the column from cells/bias.spice with IREF through 1 GOhm.
     - Pixel, comparator, noise and azac benches at every corner.
     - Pixel, comparator, noise and azac benches at every corner and at the crossings (doc/crossings.md); every row they serve is met except R8's two.
   * - T3
     - Cells, benches, the sequencer and the configuration cited documents outside the project.
     - low
     - Citations of the project's own files only.
     - Reading of every file (a text search for the outside names finds none).
     - Done.
   * - T4
     - Noise weighted with a constant T of 3.7 us, while the samples lie 1.72 us apart dark and
       about 12 us at full scale.
     - medium
     - T from the timing table (rtl/sequencer.sv) and the counts of the signal, worst over the FD
       window, dark figure printed beside it.
     - tests/test_cdsnoise.py (timing table parsed, missing and swapped entries fail); noise bench
       row read_noise.
     - read_noise 0.188-0.235 mV at full scale, dark figure 0.178-0.217 mV beside it (CI run of 959d273, 2026-12-27, extracted column).
   * - T5
     - ``make test`` fails on a fresh clone (pytest only in CI's environment).
     - low
     - The Makefile makes its own environment (``make venv``: build/venv with numpy and pytest) and ``make test`` runs in it; .ci/run calls the same target.
     - The README's two commands on a fresh clone.
     - A clone with an empty HOME: ``make conversion`` and ``make test`` both exit 0 (38 tests passed).
   * - T6
     - The trim DAC's reference settles with tau about 3 us; one ss_cold mismatch sample has no DC
       operating point and its ramp stalls.
     - high
     - The trim DAC's gate line VBI is driven by a PMOS follower on 8 uA instead of the 0.25 uA diode; the row driver holds RG_N low until 20 ns, so FD has a DC path at the operating point.
     - Rows powerup_ready (ramp slope within 0.1% and held level within 1 mV, at most 20 us after supplies and IREF rise in 10 us) and powerup_settled at ss_cold and ff_hot; every dark sample finds its operating point without the transient fallback (the dark bench's logs).
     - Met: power-up ready in 18.8 us (ss_cold) and 16.8 us (ff_hot), settled (the last three ramps' slopes agree to 0 ppm as printed, row powerup_settled); every one of the 80 dark samples finds its operating point by gmin stepping, with dynamic gmin steps of 3 (doc/failures.md; CI run of 959d273, 2026-12-27, extracted column).
   * - T7
     - Offset sigma 0.874 LSB at tt against 0.073 at ss_cold with no mechanism; the dark offset
       moves with the time step (14.31, 14.59, 15.61 LSB).
     - high
     - Charge tolerance 1e-17 C in the conversion benches; the PD port labelled on the transfer gate's pad instead of a Metal3 track (1.3 fF that the pixel does not have); the drawn column's couplings onto FD, the comparator's gates and VBN taken out (doc/failures.md).
     - Dark bench at tt with a 2, 1 and 0.5 ns maximum step; rows offset_sigma and dark_landing, 20 mismatch samples at each corner, extracted column.
     - Converged: 6.266, 6.231 and 6.252 LSB at a 2, 1 and 0.5 ns maximum step (tt, no mismatch). offset_sigma 0.332 LSB (tt), 0.051 (ss_hot), 0.097 (ff_hot), 0.028 (ss_cold), 80 of 80 runs: every corner below 0.8 LSB (CI run of 959d273, 2026-12-27, extracted column).
   * - T8
     - The settle comparison of R10 was never built.
     - medium
     - A second build of the logic with the settle 60 counts longer, two dark decks side by side.
     - Row settle_after_tx.
     - Built; met at 0.0013-0.032 LSB (CI run of 959d273, 2026-12-27, extracted column).
   * - T9
     - The trimmed gain falls 1.46% from -20 to 85 C at ss (codes 205.0 and 202.0), against a
       0.4% drift budget.
     - high
     - The ramp reaches the columns through rampbuf, eight copies of the pixel's source follower, so that the ramp carries the follower's gain and drift; C_INT 8.5 pF, STEP resistor 1.17 k, SEL 6 um wide. This changes the signal path; its own review is the last table below.
     - Row gain_drift (gaindrift bench: the FD-to-code gain at trim code 26 at -20 and 85 C, slow process, with its follower, ramp and comparator parts); records in doc/attempts/gain_drift.md.
     - Met: +0.25% (CI run of 959d273, 2026-12-27, extracted column).
   * - T10
     - In the flat extraction FD is xpix_fd, not xpix.fd: the 100 mV conversion's measure fails
       and code_100mv fails at every corner.
     - high
     - benches/chip.py looks each probe up in the netlist that the run is given (xa.xcol.xpix.fd on the schematic, xa.xcol.xpix_fd in the extraction) and fails with the probe's name where neither is there; the conversion and gain-drift benches are command benches (benches/conv.py, benches/gaindrift.py) so that they can do the same.
     - tests/test_probes.py (schematic and extracted names, a missing node, a missing netlist), tests/test_gaindrift.py (the deck's FD line, a missing or blank figure); conv and trim benches on the extraction, gaindrift on both.
     - tests/test_probes.py passes; every conversion bench finds xa.xcol.xpix_fd in the extraction (CI run of 959d273, 2026-12-27, extracted column).
   * - T11
     - The comparator's dummy (pmos w=0.2u) is under the PCell's 0.30 um minimum: the PCell draws
       0.3 um silently and LVS fails.
     - high
     - Every size in cells/column.spice within the PCell minimums before drawing (the stage-2 AZ
       dummy at w=0.3u, its switch at w=0.6u).
     - LVS of the drawn column (signoff/column.toml); comparator and azac benches rerun.
     - LVS matched and DRC clean (signoff/column.toml, SIGNOFF PASS); comparator and azac rows met.
   * - T12
     - The chain model's follower curve must cover what full scale reaches: at ff_hot the untrimmed
       full scale reaches about 546 mV below V_R, and a curve taken over 0.5 V would leave the top
       codes extrapolated.
     - medium
     - The model bench sweeps FD from V_R + 20 mV down to V_R - 0.65 V (DC, reset on) at the test
       condition and at the corner, and stops with an error when a sweep ends less than 0.6 V
       below V_R. The model stops with an error at any FD outside its curve and never
       extrapolates; the ramp's table is treated alike (R7).
     - Model bench at the four corners; tests/test_model_bench.py (a sweep that ends 0.55 V below
       V_R, or a ramp run of 1000 counts, stops the bench); tests/test_model.py (a follower swept
       down to 2.0 V only fails on a 300 mV step; a ramp of 1000 counts fails at code 31's
       1088-count ramp).
     - The untrimmed full scale reaches 533 mV at ff_hot (+6.7%) and 439 mV at ss_hot, inside the
       650 mV curve at every corner; no run left a table (model bench, ``signoff sim
       signoff/serlume.toml model`` at each corner, parameters from the extracted column and the
       schematic ramp generator). tests/test_model_bench.py and tests/test_model.py pass.
   * - T13
     - A trim conversion starts from a reset at VRD_T, so its two codes (about 41 and 266 at tt
       with the first 0.130 V step)
       use the first quarter of the ramp and the middle of the FD window, while full scale is the
       end-point slope over 1024 codes: the trim aims at a gain that full scale does not have.
     - high
     - The model bench prints the term, t13_term_pct: the full scale that the trim's segment
       implies over the end-point full scale, noiseless, at the test condition and the model's
       trim code. It is +0.39 to +0.48%, the same sign at every corner, beside a trim that rounds
       to within half a step (up to 0.65%) of a 1.5% budget, so the trim now scales the segment's
       gain by ENDPOINT_PER_SEGMENT = 1.0043 (serlume/trim.py, for the model's trim and
       benches/trim.py alike). The same runs showed the larger step's code at the end of the
       320-count short ramp at code 16 on the slow process (270 in every pair): the larger step
       is now 0.110 V instead of 0.130 V (codes about 40 and 222 at tt, trim code 19; doc/failures.md). The
       model trims with the procedure's k_RD (0.990), not with its own, so that its trim does not
       pass by construction (R11).
     - Model bench term t13_term_pct and row fs_trimmed at the four corners; tests/test_trim.py
       (the end-point scaling moves the code its way).
     - t13_term_pct +0.430% (tt), +0.381% (ss_cold and ss_hot, one test process), +0.467%
       (ff_hot); fs_mv after the model's trim 500.8 mV (tt, code 19), 502.2 (ss_cold, 27), 500.9
       (ss_hot, 27), 499.5 (ff_hot, 11) (CI run of 959d273, 2026-12-27, model). The transistor trim bench, run with the
       same procedure on the array, lands on the same codes; its 100 mV codes are 203.9-205.5,
       inside both rows.

Review of the replica ramp follower
-----------------------------------

The change of T9 sends the integrator's output through rampbuf, eight copies of the pixel's
source follower at its current density and body bias, so that the ramp at the comparators
carries the follower's gain and its drift with temperature. C_INT goes from 10 to 8.5 pF and the
STEP resistor from 1.0 to 1.17 k, so that the slope and the step at the columns stay where they
were; SEL is 6 um wide in the pixel and in the copies. One reviewer worked these cases through the
changed chain. Figures are from the extracted column unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - V1
     - The gain drift is not cut.
     - high
     - The replica follower itself.
     - Row gain_drift (gaindrift bench at ss_cold, both temperatures).
     - +0.25% at ss_cold (CI run of 959d273, 2026-12-27, extracted column).
   * - V2
     - The buffer's headroom eats the ramp's swing at the lowest held level.
     - high
     - None needed: the held level leaves the buffer in saturation over the whole ramp.
     - Rows ramp_swing and ramp_buf_headroom (the buffer's slope at count 1400 of code 31 at least
       95% of its mean), ramp bench at every corner and at the crossings.
     - Ramp swing 0.730 V at ss_hot (limit 0.6); the buffer's end slope 97.6% at ff_hot (limit 95%) (CI run of 959d273, 2026-12-27, schematic); 97.5-99.2% at the crossings (doc/crossings.md).
   * - V3
     - The buffer's settling after STEP and RAMP_RST moves the start level or the landing.
     - high
     - STEP resistor 1.17 k, so the step at RAMP is about 10 mV again; an attempt without it lost
       the clearing after STEP (doc/attempts/gain_drift.md).
     - Rows cmp_landing, cmp_clear_after_step and dark_landing.
     - Landing 27.9-29.7 counts in the comparator bench and 32.5-53.6 in the dark bench; CMP low after STEP at every corner (CI run of 959d273, 2026-12-27, extracted column).
   * - V4
     - The buffer's noise adds to the read noise.
     - medium
     - None: its noise is common to every column of a row, which read_noise leaves out; kT/C on
       its 20 pF with the follower's and sink's excess factors is about 20 uV rms after CDS
       (estimate by hand).
     - Noise bench (the column's own figure), unchanged by the buffer.
     - read_noise 0.188-0.235 mV (CI run of 959d273, 2026-12-27, extracted column).
   * - V5
     - The buffer's mismatch.
     - low
     - None: its offset is common to both ramps and cancels in CDS; its gain error is common to
       every column and is taken up by the trim.
     - By construction.
     - No run.
   * - V6
     - Power.
     - medium
     - None needed: the buffer draws 24 uA.
     - Row power (power bench at every corner).
     - 0.689 mW at tt (limit 0.9) (CI run of 959d273, 2026-12-27, extracted column).
   * - V7
     - The integrator's phase margin with its new load.
     - high
     - rampbuf holds the integrator's 20 pF on its input, so the loop sees the load that rampac
       measures.
     - Rows ramp_pm and ota_gain at every corner and at the crossings.
     - 85.1-86.0 deg, OTA gain 80.0-82.4 dB (CI run of 959d273, 2026-12-27, schematic).
   * - V8
     - The trim range no longer covers every corner.
     - high
     - C_INT 8.5 pF keeps the untrimmed slope at the columns.
     - Rows code_100mv_tt and code_100mv (trim bench at every corner).
     - Trim codes 11 (ff_hot) to 27 (ss_cold, ss_hot) of 0-31; 100 mV codes 203.9-205.5, tt at 204.5 (CI run of 959d273, 2026-12-27, extracted column).
   * - V9
     - The wider SEL breaks the drawn column or moves the pixel's rows.
     - medium
     - layout/column.py draws from the cell's sizes.
     - signoff/column.toml (DRC, LVS); pixel bench rows at every corner.
     - DRC clean, LVS matched; FD after reset 2.220-2.227 V, headroom 0.501 V (CI run of 959d273, 2026-12-27, extracted column).

Review of the columns' own bias lines
-------------------------------------

The comparator's kicks reached the ramp generator through the shared VBN, and the held level
before the signal ramp sat 1.5 mV lower than before the reset ramp (doc/attempts/code_100mv.md,
attempt 4). The bias cell now gives the columns their own VBN and VBNC lines (VBNCOL and VBNCCOL:
replicas of four units fed from VBO, each held by 1 pF), while the ramp generator, rampbuf and the bias
mirrors keep VBN and VBNC. The cases below were worked through the changed bias, each with the run
that covers it. Figures are from the extracted column.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - B1
     - The column still kicks its own line, so the column level moves between the samples.
     - high
     - None beyond the split: the column's line carries only its own sinks' kicks, and the row
       settle_after_tx bounds what remains.
     - Row settle_after_tx (dark_settle at every corner).
     - 0.0013-0.032 LSB over the corners (limit 0.1; CI run of 959d273, 2026-12-27, extracted column); with unit replicas 0.096 LSB at tt and 0.118 at ff_hot, so the lines became four-unit replicas.
   * - B2
     - The replica's mirror error moves the column sink's current, and with it the column's
       headroom and the follower's V_GS.
     - medium
     - Unit devices at IREF's density, so the error is a unit mirror's mismatch (a few %).
     - Rows column_headroom and sf_vgs (pixel bench at every corner).
     - Column headroom 0.501-0.650 V, follower V_GS 0.758-0.937 V (CI run of 959d273, 2026-12-27, extracted column).
   * - B3
     - The new lines start slower than the ramp at power-up, or not at all.
     - high
     - Both are mirrors of IREF through VBO with no start-up state; their 1 pF is charged through
       the unit diode as the other lines are.
     - The operating point of every conversion bench (gmin stepping, no transient fallback), row
       powerup_ready for the ramp.
     - 80 of 80 dark samples and every conversion bench find the operating point by gmin stepping; at ss_hot three of the trim bench's array conversions did so at factor 5 after falling back at 10 (CI run of 959d273, 2026-12-27, extracted column).
   * - B4
     - The mismatch of the columns' line moves the column offset.
     - medium
     - None needed: it is common to both samples of a conversion and cancels in CDS.
     - Row offset_sigma (dark bench, 20 samples at every corner).
     - Sigma 0.332 LSB at tt, 0.028 at ss_cold, 0.051 at ss_hot, 0.097 at ff_hot (limit 1; CI run of 959d273, 2026-12-27, extracted column).
   * - B5
     - Power.
     - low
     - None needed: two more branches of four units, 8 uA.
     - Row power.
     - 0.689 mW at tt (CI run of 959d273, 2026-12-27, extracted column).
   * - B6
     - The column benches are still biased from the ramp generator's lines.
     - medium
     - The column benches (pixel, comparator, noise, azac) take the columns' lines from the bias
       cell.
     - The benches' netlists.
     - Changed with the split.

Findings on the built chain
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - C1
     - ``trim(chip, VRD_T)`` ran old defaults (130 mV, k_RD 1.0, factor 1.0): 1-2 codes low.
     - high
     - Defaults are the module's constants.
     - tests/test_trim.py, test_defaults_are_the_documented_procedure.
     - Passes; read 11 for 12 before.
   * - C2
     - The datasheet's offset sigma read as an array's column spread, its landing as 28-29 counts.
     - low
     - The texts say what the runs measure.
     - Datasheet, README.
     - Changed.
   * - C3
     - Real columns on RAMP: their joint AZ release moved it 42 mV at ff_hot; reset sample lost.
     - high
     - rampbuf's own 20 pF hold; stand-in of their first stages.
     - Trim bench rows array_* (the columns themselves).
     - Met; landing 34.8-47.3 counts (CI run of 959d273, 2026-12-27).
   * - C4
     - Columns' joint decisions kicked VBNCOL: flat field 210 at tt, dark frame below its step.
     - high
     - Comparator on VBNKCOL, VBNTCOL; VBN away from AZ_N; STEP 15 mV.
     - Trim bench on the array: flat_*, dark_frame_own_step.
     - Flat -0.14..-0.08 count; dark +0.06..+0.28 LSB (CI run of 959d273, 2026-12-27).
   * - C5
     - Unit rows g1, g3: 1.1 um of N+ beyond LU.b's 20 um from the row's one tie (kit deck: per shape).
     - high
     - A second tie at each unit row's right end; make layout stops on any N+ part out of reach.
     - layout/ties.py in layout/column.py; tests/test_ties.py; kit DRC decks on column_x2.
     - No part out of reach; decks clean (hand run, 2026-12-27); signoff/column.toml SIGNOFF PASS (CI run of 959d273).
