# Serlume datasheet

Serlume is a hard macro for a CMOS image sensor on IHP SG13G2. It holds one pixel column and the
ramp generator that every column of the array shares, and together they make a 10-bit
single-slope converter with digital correlated double sampling (CDS), counted at 100 MHz. Each
conversion samples the floating diffusion (FD) after reset and after transfer, and the counter
returns the difference of the two ramp counts as the code. Full scale is trimmed in production to
0.500 V at FD, so 1 LSB is 0.4883 mV at FD.

The analog blocks use thick-oxide devices (sg13_hv) on VDDA = 3.3 V, and the logic uses
sg13g2_stdcell on VDDD = 1.2 V. You place one column core per pixel column at a 25 um pitch, and one
ramp generator, bias cell and auto-zero driver per macro.

## Block diagram

```
                  column core, one per column
                +------------------------------------------------------+
  RG_N TX SEL ->| +-------+ COL  +------------+ OUT2 +----------+      |  CMP  +--------------+
  PD ---------->| | pixel |--+-->| comparator |----->| lvlshift |------+------>| counter      |--> CODE[9:0]
                | +---^---+  |   +--^----^----+      +----------+      |       | 10 bit u/d   |--> NEG, OVF
                |     |  col_sink   |    |                             |       +------^-------+
                +-----|-------------|----|-----------------------------+              |
                      | VRD_PIX     |    | AZ, AZ_N                            +-------+-------+
  VRD ------->+-------+--+          |    |                                     | sequencer     |<-- CLK, RST_N
  VRD_T ----->|  vrdmux  |<---------|----|--------------- VRD_SEL -------------|               |<-- START
              +----------+          |    |                                     |               |<-- TRIM_MODE
                                    |    +-----------+                         |               |<-- LONG
                                    |    |   azdrv   |<---------- AZ ----------|               |--> DONE
                                    |    +-----------+                         |               |--> RG_N TX SEL
                              RAMP  |                                          +---+-------+---+    requests
                             +------+-----+                                        |       |
                             |   rampbuf  |                                        |       |
                             +------^-----+                                        |       |
                                    | RAMPI                                        |       |
                             +------+--------------------+                         |       |
  TRIM[4:0] (static) ------->| rampgen: OTA, C_INT       |<-------- RAMP_RST ------+       |
                             | 8.5 pF, 5-bit trim DAC    |<-------- STEP ------------------+
                             +---------------------------+
  IREF ---> bias ---> VBN, VBNC, VBC, VBO to the ramp generator; VBNCOL, VBNCCOL, VBPCOL to the columns

  column gain stage (in the column core, between COL and the comparator's column input CIN):
       COL --+--[XBP: BYP]---------------------------+--> CIN
             |                                       |
             +--> colamp: x2 / x4 / x8 --> aout --[XGS: BYP_N]
  GAIN[1:0] -> sequencer -> AMP_RST_IN, BYP_IN, SB_IN, SC_IN -> gaindrv (1.2 to 3.3 V, 5 pF lines)
     -> AMP_RST, BYP/BYP_N, SB/SB_N, SC/SC_N -> every column's stage
```

The pixel's source follower drives the column line, which a cascoded 3 uA sink loads. The
comparator is AC-coupled to the column line and to the ramp through two 0.5 pF capacitors, and it
is auto-zeroed at the start of each conversion. Its output is shifted to 1.2 V and stops the
counter. The integrator of the ramp generator is fed by the trim DAC, and it reaches the columns
through rampbuf, eight copies of the pixel's follower, so that the ramp carries the follower's gain
and its drift with temperature and the FD-to-code gain does not. The reset-drain selector vrdmux
switches the pixel's reset drain from VRD to the tester's second level VRD_T in trim mode.

For low light each column has a gain stage, selected for the whole macro by GAIN[1:0] (x1, x2, x4,
x8). At x1 the comparator sees the column line through the bypass switch XBP. At x2 to x8 it sees
the output of colamp, a telescopic PMOS stage with capacitive feedback: eight 200 fF units on its
(-) input, of which one (x8), two (x4) or four (x2) are on the output and the rest on VSS, so the
gain is a ratio of like capacitors. The stage is reset (its output shorted to its (-) input) with
the pixel's reset and released at count 60, 60 counts before AZ ends at x2 to x8; it then holds the
reset level of the column line, and its output moves by G times the column's fall after TX. At x1 the stage
stays in reset as a follower of the column line, with its tail on, so that its nodes track the
line (its output is not on the comparator).

## Blocks

| Block | Cell | Function | Current from VDDA, by design |
|---|---|---|---|
| pixel | cells/pixel.spice | 4T pixel: PMOS reset to VRD (active-low RG_N), so FD is reset hard at every corner; transfer gate; source follower; row select | the column sink's 3 uA |
| col_sink | cells/col_sink.spice | cascoded NMOS column sink, three 1 uA units from the columns' VBN line under cascodes at their VBNC line | 3 uA |
| comparator | cells/comparator.spice | two-stage comparator, AC-coupled to RAMP and COL through 0.5 pF each and auto-zeroed; OUT2 rises when the falling ramp crosses the column; tail on VBNTCOL and the second stage's sink on VBNKCOL, lines of the comparators alone | 10 uA: tail 8 uA, second stage 2 uA while OUT2 is high or balanced |
| lvlshift | cells/lvlshift.spice | OUT2 (0 to VDDA) to CMP (0/VDDD): a thick-oxide inverter on VDDD, then a thin-oxide inverter | none static |
| rampgen | cells/rampgen.spice | Miller integrator with C_INT = 8.5 pF fed by the trim DAC, reset switch across C_INT, held level and STEP, own up-shifters for RAMP_RST, STEP and T0..T4 | about 91 uA: OTA 72, held level 10, trim DAC about 9 |
| colamp | cells/colamp.spice | column gain stage: PMOS pair 120u/2u with cascodes gated from the column line, cascoded NMOS mirror, eight 200 fF feedback units, 1 pF load, reset switch, gain-select switches, bypass and gain-path switches to CIN | 20 uA at every gain |
| gaindrv | cells/gaindrv.spice | 1.2 to 3.3 V shifter and a final inverter for each of the seven gain lines (AMP_RST, BYP/BYP_N, SB/SB_N, SC/SC_N), 5 pF each across the array | none static |
| ota | cells/ota.spice | folded-cascode OTA of the integrator: NMOS pair on a 48 uA tail, PMOS folding sources of 36 uA, wide-swing cascoded NMOS mirror | 72 uA |
| trimdac | cells/trimdac.spice | 5-bit binary PMOS current DAC with a base of 62 units, each unit a separate 2u/16u device | 0.25 uA reference, 8 uA follower |
| rampbuf | cells/rampbuf.spice | replica follower: eight copies of the pixel's follower and select at its current density, and RAMP's 20 pF hold capacitor, into the columns' coupling capacitors | 24 uA |
| bias | cells/bias.spice | IREF to VBN, VBNC, VBC and VBO for the ramp generator and rampbuf, and to the columns' own VBNCOL, VBNCCOL, VBPCOL, VBNKCOL and VBNTCOL; every branch is a mirror of IREF, so there is no start-up state | 35 uA, plus IREF |
| azdrv | cells/azdrv.spice | AZ_IN to AZ and AZ_N through one up-shifter and two inverters each, driving 20 pF each; AZ edge 7.6-13.3 ns (lvlup bench, crossing runs) | none static; C x VDDA^2 = 218 pJ a line per auto-zero at 3.3 V |
| vrdmux | cells/vrdmux.spice | thick-oxide transmission gates that select VRD or VRD_T for the pixel's reset drain, with their own up-shifter; settled to 0.1 mV in 4.2-6.8 ns (lvlup bench, crossing runs) | none static |
| lvlup | cells/lvlup.spice | 1.2 to 3.3 V shifter: ratioed cross-coupled latch with buffered true and complement outputs | none static |

cells/serlume_top.spice is the analog top, serlume_analog, which every bench includes; cells/column.spice
is the column core. The analog top carries the loads of the rest of the array:

| Node | Load | Stands for |
|---|---|---|
| COL | 2 pF | the column line through the pixel array |
| CMP | 10 fF | the wire to the counter's synchroniser |
| RAMP, VBNCOL, VBNCCOL, VBNKCOL, VBNTCOL, AZ, AZ_N | 39 comparators and 39 column sinks in parallel (cells/other_columns.spice), on their own supply branch | the other columns' coupling capacitors, AZ switches and comparator stages, which release and switch with this column's, and their sinks' gates |
| AZ, AZ_N | 20 pF MIM each | the other columns' switch gates, with the lines' wire |
| VBN, VBNC, VBC, VBO, VBNCOL, VBNCCOL, VBPCOL, VBNKCOL, VBNTCOL | 0.5 pF each | the bias lines' wire, the columns' lines along the row of columns |

The bias lines are defined by unit devices, and the users size their devices as multiples of them:

| Line | Definition |
|---|---|
| VBN | V_GS of one sg13_hv_nmos w=1u l=4u at 1.0 uA: the IREF diode itself |
| VBO | V_SG of one sg13_hv_pmos w=2u l=4u at 1.0 uA |
| VBNC | gate of a unit NMOS cascode (1u/1u) over a self-cascode partner (1u/8u) at 1 uA, so that a unit sink under a unit cascode sits at about 0.27 V; VBN + 0.15 to 0.19 V |
| VBC | gate of a unit PMOS cascode (2u/1u) over a self-cascode partner (2u/8u) at 1 uA, so that a PMOS source under a cascode sits at about 0.28 V |
| VBNCOL | as VBN, four unit diodes at 4 uA fed from VBO: the columns' sink gate |
| VBNCCOL | as VBNC, four replicas at 4 uA fed from VBO: the columns' cascode gate |
| VBPCOL | V_SG of four unit PMOS diodes (2u/4u) at 4 uA: the gain stages' tail gate |
| VBNKCOL | V_GS of eight sg13_hv_nmos w=1u l=2u at 2 uA each, fed from VBO, held by 10 pF: the comparators' second-stage sink gate |
| VBNTCOL | as VBN, four unit diodes at 4 uA fed from VBO: the comparators' tail gate |

Each line is held by 1 pF of MIM (VBNKCOL by 10 pF), VBN, VBNC and the columns' NMOS lines to VSS and VBO, VBC and VBPCOL to VDDA.
IREF enters VBN through 10 kOhm, which with the line's capacitor keeps switching kicks off the pin.
The columns have their own lines, apart from the ramp generator's, and the comparators' second
stages and their tails each a line of their own, apart from the column sinks': the 40 comparators
decide, clear and release their auto-zero together, their second stages' sinks enter and leave
their linear region as OUT2 swings, and their tails' drains jump at the release and at STEP, each
kicking the gate line under them. On VBNKCOL and VBNTCOL that moves only the comparators' own
currents; VBNCOL, which sets every column's sink current and so its column line (and, at x8, eight
times that at the comparator), carries the sinks alone. The columns' lines are four-unit replicas,
so they recover within the settle after TX. The mirror
branches of the bias cell are not cascoded, because a cascode gate taken from another branch would
bring back a zero-current state; their 1-3% channel-length error moves only the cascode replicas'
currents, not VBN or VBO.

### Comparator

The first stage is an NMOS pair with a PMOS mirror. The ramp side drives the mirror's diode side and
the column side drives the output, out1, so out1 falls when the ramp falls below the column level.
During auto-zero each input gate is shorted to its own drain by a PMOS switch, and the coupling
capacitors store the input minus the balance level, VDDA less the mirror's V_SG. A diode-connected
PMOS on out1 sets the first stage's gain to about 28, so the stage tracks the ramp with a short lag
instead of railing after STEP. The second stage is a common-source PMOS coupled from out1 through
25 fF, with its own auto-zero switch; when out1 falls it turns on hard and OUT2 rises. Its sink, one
w=1u l=2u on 2 uA, takes its gate from VBNKCOL, and the first stage's tail from VBNTCOL, lines that no
other block of the column uses.

### Ramp generator

While RAMP_RST is high the reset switch shorts C_INT and the OTA follows its input VP, so the ramp
holds. VP is VRB, two stacked NMOS diodes at 10 uA, or with STEP high VRA = VRB + 10 uA x 1.50 kOhm,
about 15 mV higher (about 13 mV at RAMP after rampbuf). When RAMP_RST falls the integrator starts
from that level and the DAC current I_INT = (62 + code) x I_U falls the ramp at I_INT / C_INT. The
ramp at the columns is the integrator's output through rampbuf, whose gain of about 0.85 follows the
pixel follower's over temperature. The OTA's output swings from about 0.45 V to VDDA - 0.5 V, and
its input common mode spans 1.2 V to VDDA - 0.6 V. It has one stage, with its dominant pole at the
output; its folding and mirror nodes sit over a decade above the loop's unity gain of about 4 MHz.
The OTA's offset only moves the held level, to which the AC-coupled comparators are blind.

![The ramp at trim code 16 and its deviation from the end-point line, tt, schematic (make plots)](ramp.png)

### The array on the shared lines

One ramp generator serves 40 columns: this column and 39 others on the same RAMP, AZ, AZ_N, bias,
gain, row and VRD_PIX lines. Every column's result must not depend on what the others convert or on
when they switch, so the array keeps these lines as follows.

- RAMP carries each column's 0.5 pF coupling capacitor and the line's wire, and nothing else may load
  or switch it. rampbuf holds RAMP with its own 20 pF MIM: at the end of auto-zero every comparator
  opens its ramp-side switch on the same AZ_N edge and releases about 8 fC into RAMP, which the hold
  capacitor takes with a step of about 7 mV at tt and 11 mV at ff_hot.
- VBNCOL carries the column sinks alone. It sets every column's sink current, and so its column
  line, between the two samples of a conversion, so no device whose drain moves may take its gate
  from VBNCOL, and no switching line may run beside it: the column core draws VBN above the gain
  stage's band only, apart from AZ_N's tracks, with VSS between it and the comparator's tail.
- VBNKCOL carries the comparators' second-stage sinks and VBNTCOL their tails, which all 40 columns
  switch together when they decide, clear and release auto-zero; their kicks move only the
  comparators' own currents.
- VBNCCOL (cascode gates) and VBPCOL (the gain stages' tails) carry the 40 columns' gates; each column
  line is a 2 pF load of its own.

A wider array needs a ramp generator and bias lines of its own, since these benches show 40 columns
and no more.

The trim bench puts the other 39 columns themselves on every line: the run's column core as 39 copies
in parallel (each device with m=39, each MIM repeated), with their column lines, CMP wires and
photodiodes (benches/chip.py, array_top). While the 39 are alike and see the same charge, that is the
same circuit as 39 separate copies. Its trim runs on the array, every pixel taking VRD_T through
VRD_PIX, and it converts three scenes at the trimmed code: this column at 100 mV with the others
dark (the locked 100 mV rows), a flat field with every photodiode at the same charge, and a dark
frame. In the CI run of 959d273 (2026-12-27, extracted column) the flat field reads 0.08-0.14 counts
below the conversion with the others dark, for 100 mV at FD (row flat_less_alone), and the dark
frame reads its pixels' own dark FD step within 0.06 to 0.28 LSB, NEG low (row
dark_frame_own_step), at every corner. An array deck whose operating point falls back to the
transient runs again at gmin stepping factors 5 and then 20 (benches/chip.py).

The other benches keep the analog top's stand-in for the 39 columns (cells/other_columns.spice):
their whole comparators in parallel on RAMP, AZ, AZ_N, VBNCOL and VBNKCOL, with their column side
held (dark columns), and their sinks on VBNCOL and VBNCCOL. It does not carry their gain stages'
loads on VBPCOL and VBNCCOL, which only the trim bench has (Rows not met, below, for x8).

### Trim DAC

The DAC sources I_OUT = (62 + code) x I_U into the integrator's summing node, with code = T4..T0.
I_U is a 48th of a 0.25 uA reference, 5.21 nA, so code 16 gives 78 I_U = 0.406 uA by design, and the
span is 62/78 = -20.5% at code 0 and 93/78 = +19.2% at code 31. Every unit is one sg13_hv_pmos
w=2u l=16u at the reference's current density, so the ratio holds over temperature. The units of the
binary bits are separate devices, each with its own mismatch, so the MSB carries 16 independent draws
and the code stays monotonic (row trim_monotonic). The reference and the base are single devices of
identical fingers, whose mismatch is a gain error that the trim takes up. A PMOS follower on 8 uA
drives the units' gate line, about 20 pF, so that the reference loop settles within the power-up
time instead of with the 3 us time constant of a plain diode. I_OUT rises by 0.3-0.4% from VDDA
3.0 V to 3.6 V (schematic, hand run), mostly through the reference chain; a shared cascode under the
units removed only a third of it and is left out.

## Pins

### Macro

| Pin | Direction | Level | Driven by | Function |
|---|---|---|---|---|
| VDDA | supply | 3.3 V (3.0-3.6 V) | chip | analog supply, row lines |
| VDDD | supply | 1.2 V (1.08-1.32 V) | chip | logic, level shifters' low side |
| VSS | supply | 0 V | chip | ground |
| IREF | input | 1.00 uA into the pin | chip's bias, cascoded source | reference of every bias line |
| VRD | input | 2.20 V (1.9-2.3 V) | chip, or the tester in trim | pixel reset drain |
| VRD_T | input | 1.9-2.3 V | tester | reset drain of the second reset in trim mode |
| T0..T4 | input | 1.2 V, static | fuses | trim code TRIM[4:0], T4 the MSB |
| CLK | input | 1.2 V, 100 MHz | chip | counter and sequencer clock |
| RST_N | input | 1.2 V, active low | chip's power-on reset | asynchronous reset, released through two flops |
| START | input | 1.2 V, rising edge | chip | starts a conversion; asynchronous, synchronised by two flops |
| TRIM_MODE | input | 1.2 V, static | tester | trim conversion: a second reset in the TX slot |
| LONG | input | 1.2 V, static | chip | signal ramp of 1088 counts (1) or 320 counts (0) |
| GAIN[1:0] | input | 1.2 V, static in a conversion | chip | column gain: 00 x1, 01 x2, 10 x4, 11 x8; taken at START |
| CODE[9:0] | output | 1.2 V | counter | result, valid while DONE is high |
| NEG | output | 1.2 V | counter | result below 0; CODE reads 0 |
| OVF | output | 1.2 V | counter | result above 1023; CODE reads 1023 |
| DONE | output | 1.2 V | sequencer | end of conversion, held until the next START |
| RG_N, TX, SEL (requests) | output | 1.2 V | sequencer | row timing to the chip's row driver |
| RG_N, TX, SEL (row lines) | input | 0/VDDA, 30 ns edges | chip's row driver | reset gate (active low), transfer gate, row select |
| PD | analog | - | photodiode | pinned photodiode at the transfer gate; a bench model in simulation |
| RAMP | output | analog | rampbuf | the shared ramp, held by rampbuf's 20 pF: to the other columns' coupling capacitors (at most 39) |

Every logic output is a flop, so no output glitches. After RST_N the logic is idle, with RG_N,
RAMP_RST and AZ high and every other output low. START, TRIM_MODE, LONG and GAIN are taken at START's
synchronised edge, so TRIM_MODE, LONG and GAIN must be stable when START rises (a GAIN change in a
conversion reaches the stage at the next START); a START edge during a
conversion is ignored. The logic's timing budgets are 2 ns on every input and 10 fF on every
output (flow/constraint.sdc).

### Lines between the blocks

| Line | From | To | Level | Function |
|---|---|---|---|---|
| AZ_IN | sequencer (AZ) | azdrv | 1.2 V | auto-zero request, high while idle |
| AZ, AZ_N | azdrv | comparators | 0/VDDA, 20 pF each | auto-zero switches closed while AZ is high |
| RAMP_RST | sequencer | rampgen | 1.2 V | high: C_INT shorted, ramp held |
| STEP | sequencer | rampgen | 1.2 V | high: held level stepped up by about 13 mV at RAMP |
| VRD_SEL | sequencer | vrdmux | 1.2 V | high: reset drain switched to VRD_T |
| CMP | lvlshift | counter | 1.2 V | high once the falling ramp crossed the column |
| COL | pixel | comparator, col_sink | analog, about 0.9-1.4 V | column line, 2 pF of array wire |
| RAMPI | rampgen | rampbuf | analog | integrator output |
| VBN, VBNC, VBC, VBO | bias | rampgen, rampbuf | analog | sink gate, NMOS cascode gate, PMOS cascode gate, PMOS source gate |
| VBNCOL, VBNCCOL | bias | column cores (their VBN and VBNC pins) | analog | the columns' sink gate and NMOS cascode gate |
| VBNKCOL | bias | column cores (their VBNK pin) | analog | the comparators' second-stage sink gate (1u/2u per 2 uA) |
| VBNTCOL | bias | column cores (their VBNT pin) | analog | the comparators' tail gate (1u/4u per uA) |
| VBPCOL | bias | column cores (their VBP pin) | analog | the gain stages' tail gate (2u/4u per uA) |
| AMP_RST_IN, BYP_IN, SB_IN, SC_IN | sequencer | gaindrv | 1.2 V | gain stage requests: reset, x1 bypass, unit B on the output (x2, x4), units C on the output (x2) |
| AMP_RST, BYP, BYP_N, SB, SB_N, SC, SC_N | gaindrv | column cores | 0/VDDA, 5 pF each | the stage's reset switch, bypass and gain-path switches, unit selects |
| CIN | XBP or XGS | comparator | analog | the comparator's column input: COL at x1, the stage's output at x2..x8 |

In the d_cosim view (rtl/serlume_logic.sv) the logic has one input and one output vector:

| Bits | Pin |
|---|---|
| DIN[0] | CLK |
| DIN[1] | RST_N |
| DIN[2] | START |
| DIN[3] | TRIM_MODE |
| DIN[4] | LONG |
| DIN[5] | CMP |
| DIN[7:6] | GAIN[1:0] |
| DOUT[9:0] | CODE[9:0] |
| DOUT[10] | NEG |
| DOUT[11] | OVF |
| DOUT[12] | DONE |
| DOUT[13] | RG_N |
| DOUT[14] | TX |
| DOUT[15] | SEL |
| DOUT[16] | AZ |
| DOUT[17] | RAMP_RST |
| DOUT[18] | STEP |
| DOUT[19] | VRD_SEL |
| DOUT[20] | AMP_RST |
| DOUT[21] | BYP |
| DOUT[22] | SB |
| DOUT[23] | SC |

d_cosim maps the ports by position and lists a vector MSB first, so the single vectors keep the map
the same whatever order a generator gives the ports.

## Conversion

A rising START begins a conversion. Count 0 is the third clock edge after START rises (two flops
synchronise START and a third takes its edge). The sequencer then runs the table below, in counts
of 10 ns; a..b means counts a to b-1.

| Counts | Event |
|---|---|
| 0..40 | RG_N low: the pixel is reset to VRD. SEL rises at 0 and stays high until the end. |
| 0..60 | AMP_RST high: the gain stage is reset (at x1 it stays high through the conversion). |
| 0..90 | AZ high: the comparator is auto-zeroed. |
| 93 | STEP rises, 3 counts after AZ falls, so that the switches are open before the step. |
| 98..162 | Reset ramp, 64 counts: RAMP_RST low, the counter counts down. CMP is ignored for 98..108. |
| 162..172 | Ramp reset: RAMP_RST high, STEP low. In trim mode VRD_SEL rises at 162 and stays high until DONE. |
| 172..202 | TX high: the photodiode's charge moves to FD. In trim mode TX stays low and RG_N is low instead. |
| 202..265 | Settle after TX. |
| 265 | STEP rises again, the same pattern as before the reset ramp. |
| 270..T_END | Signal ramp: RAMP_RST low, the counter counts up. CMP is ignored for 270..280. |
| T_END | DONE rises; RAMP_RST high, STEP low, SEL low. |

At x2 to x8 every event from AZ's end on comes T_HGA = 30 counts later, so that the stage has
settled from its reset's release before the comparator's auto-zero ends (AZ ends at 120, the reset
ramp runs 128..192, TX 202..232), and the signal ramp waits T_HG = 40 counts more, for the column
line's settling after TX, which the stage multiplies: it is released at 340.

T_END is 590 with LONG low (signal ramp 320 counts, 5.90 us) and 1358 with LONG high (1088 counts,
13.58 us) at x1, and 660 and 1428 at x2 to x8. A full-scale conversion needs LONG high. The
320-count ramp covers about 290 codes (0.14 V at FD) after the reset landing; it serves the trim
conversions and the transistor benches. A signal ramp that ends without a crossing reads 1023 with
OVF at either length (an overload at x8 on the short ramp reads as one).

The counter holds an 11-bit signed value. It is cleared at count 0, counts down through the reset
ramp and up through the signal ramp, and each ramp's count stops at the first clock at which the
synchronised CMP is high after the 10 blanking counts. The blanking keeps a CMP left high from
before STEP from stopping the count. The result is N_signal - N_reset:

| Result | CODE | NEG | OVF |
|---|---|---|---|
| 0 to 1023 | the result | 0 | 0 |
| below 0 | 0 | 1 | 0 |
| above 1023 | 1023 (the count holds, it never wraps) | 0 | 1 |

The value also holds at -1024, which the 64-count reset ramp never reaches. CODE, NEG and OVF
follow the counter during a conversion, so read them while DONE is high.

The ramp is stepped up by STEP before both ramps in the same way, so the comparator's delay and the
start transient are the same in both samples and cancel in the difference. The reset sample lands
27 to 45 counts into the reset ramp over the corners and mismatch samples (rows cmp_landing and
dark_landing), and 26 to 37 counts with the other columns themselves on the ramp (row
array_landing), inside the 12 to 56 counts that the 64-count ramp leaves for offsets and delay.

## Power-up

Raise VDDA, VDDD, VRD and IREF together; hold RST_N low for at least two clocks after VDDD is up.
When the supplies rise in 10 us, the ramp slope is within 0.1% and the held level within 1 mV of
their final values after at most 18.8 us (ss_cold, row powerup_ready, CI run of 959d273,
2026-12-27), so allow 20 us before the first conversion that counts. While idle the comparator
stays in auto-zero (AZ high), so its coupled gates are never left floating.

## Operating conditions

| Corner | Process | VDDA | VDDD | Temperature | MIM, resistors, HBT |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| ss_cold | slow | 3.0 V | 1.08 V | -20 C | slow (wcs) |
| ss_hot | slow | 3.0 V | 1.08 V | 85 C | slow (wcs) |
| ff_hot | fast | 3.6 V | 1.32 V | 85 C | fast (bcs) |

The trim runs once per die at the production test condition, 3.3 V, 1.2 V and 27 C, on the die's own
process; every figure at a corner is then taken at that corner's supplies and temperature with the
trim code found at the test condition. IREF is 1.00 uA, VRD 2.20 V and CLK 100 MHz at every corner.
doc/crossings.md gives the shortest bench of each block at five further corners where the ranges
cross (for example slow transistors with fast passives); no block fails there that passes at the
four corners.

## Electrical characteristics

Every figure comes from the whole CI run (`.ci/run`) on a clean clone of commit 959d273 on
2026-12-27, unless another run is named. The table is doc/rows_table.py's, from that run's values, with the
offset_sigma row's parameter written out.
Typ is the tt figure, and min and max are taken over the corners at which the row runs, with the
corner in brackets. A dash means that the run gives no separate figure there. The source column
says which netlist made the figure, and names the bench:

- **extracted**: the column core is the C-only extraction of its layout (layout/column.py); the
  ramp generator, rampbuf, the bias and the AZ driver are schematics.
- **schematic**: every block in the bench is a schematic.
- **model**: the real-number chain model.
- **RTL** or **routed**: the logic as RTL in Icarus, or its routed netlist in the stock flow.

The rows and their limits are those of signoff/serlume.limits.toml, signoff/column.limits.toml
(column read noise) and the project's own rows of signoff/serlume.toml.

| Row | Parameter | Limit | Min | Typ | Max | Unit | Source | Result |
|---|---|---|---|---|---|---|---|---|
| code_100mv_tt | 100 mV FD step after trim, code 205 +-4 at typical (transistors, extracted column) | 201 to 209 | - | 204.5 | - | code | extracted, trim | met |
| code_100mv | 100 mV FD step after trim, code 205 +-8 at every corner (transistors, extracted column) | 197 to 213 | 203.9 (ss_cold) | 204.5 | 205.5 (ff_hot) | code | extracted, trim | met |
| fs_trimmed | full scale at FD after trim, 0.500 V +-1.5% (model, ramp slope from transistors) | 492.5 to 507.5 | 499.5 (ff_hot) | 500.8 | 502.2 (ss_cold) | mV | model | met |
| fs_untrimmed | full-scale error before trim, reported (model) | reported | -12.19 (ss_hot) | -3.537 | 6.717 (ff_hot) | % | model | reported |
| read_noise | read noise at FD, CDS-weighted .noise estimate (extracted column) | at most 0.8 | 0.1875 (ss_cold) | 0.2045 | 0.235 (ff_hot) | mV | extracted, noise | met |
| read_noise_stretch | read noise at FD, stretch (estimate) | at most 0.5 (goal) | 0.1875 (ss_cold) | 0.2045 | 0.235 (ff_hot) | mV | extracted, noise | goal met |
| offset_sigma | one column's offset sigma after CDS, dark, over 20 mismatch samples, each column with the analog top's stand-in for the other 39 (alike, dark) on the ramp and bias lines (the spread between columns that share those lines is not in it) | at most 1 | 0.02814 (ss_cold) | 0.3322 | 0.3322 (tt) | LSB | extracted, dark | met |
| inl | INL from FD to code (model) | at most 0.5 | 0.03439 (ss_cold) | 0.07328 | 0.07394 (ff_hot) | % FS | model | met |
| inl_stretch | INL from FD to code, stretch (model) | at most 0.2 (goal) | 0.03439 (ss_cold) | 0.07328 | 0.07394 (ff_hot) | % FS | model | goal met |
| power | power of one column, the ramp generator and the counter (transistors) | at most 0.9 | - | 0.6888 | - | mW | extracted, power | met |
| agreement | model and transistors agree on the 100 mV code | at most 3 | 0 (ss_cold) | 1 | 1 (tt) | LSB | model | met |
| ramp_pm | phase margin of the ramp integrator loop into its 20 pF load | at least 60 | 85.13 (ff_hot) | 85.5 | 86.04 (ss_hot) | deg | schematic, rampac | met |
| az_pm | phase margin of the comparator first stage in its auto-zero loop | at least 60 | 99.73 (ff_hot) | 101 | 102.4 (ss_hot) | deg | extracted, azac | met |
| logic_bench | mismatches of the counter and sequencer against their reference model | at most 0 | - | 0 | - | count | RTL, logic | met |
| logic_reset | outputs unknown after reset | at most 0 | - | 0 | - | count | RTL, logic | met |
| route_violations | violations after routing in the stock flow | at most 0 | - | 0 | - | count | routed, flow | met |
| setup_slack | worst setup slack at the slow and fast corners, 5% derate | at least 0 | - | 5.9 | - | ns | routed, flow | met |
| hold_slack | worst hold slack at the slow and fast corners, 5% derate | at least 0 | - | 0.109 | - | ns | routed, flow | met |
| conv_code_untrimmed | the 100 mV conversion at the untrimmed code 16, printed for the record (transistors) | reported | - | 209 | - | code | extracted, conv | reported |
| fd_reset_hard | R4: FD after reset is VRD (2.20 V) plus the reset's upward feedthrough at every corner | 2.2 to 2.3 | 2.22 (ss_cold) | 2.223 | 2.227 (ff_hot) | V | extracted, pixel | met |
| column_headroom | R4: column line at full scale at least 0.3 V above the sink's compliance | at least 0.3 | 0.5008 (ss_hot) | 0.5992 | 0.6503 (ff_hot) | V | extracted, pixel | met |
| sf_vgs | source follower V_GS at most 1.10 V | at most 1.1 | 0.7582 (ff_hot) | 0.8511 | 0.9371 (ss_cold) | V | extracted, pixel | met |
| transfer_complete | R8: a second TX pulse moves FD by less than 0.1 LSB (complete transfer) | at most 0.1 | 0.2191 (ff_hot) | 0.254 | 0.938 (ss_hot) | LSB | extracted, pixel | **not met** |
| transfer_gain | R8: the FD step equals the photodiode's charge over C_FD within 1% | -1 to 1 | -3.224 (ss_hot) | -2.985 | -1.236 (ss_cold) | % | extracted, pixel | **not met** |
| cmp_delay | R9: comparator and shifter delay after the crossing, recovery from STEP included | at most 8 | 5.89 (ss_cold) | 6.063 | 6.785 (ss_hot) | count | extracted, comparator | met |
| cmp_landing | R9: the reset ramp's crossing lands at count 12..56 | 12 to 56 | 27.93 (ff_hot) | 28.18 | 29.68 (ss_hot) | count | extracted, comparator | met |
| cmp_clear_after_step | second review, case 1: CMP is low again within the blanking after STEP | at least 1 | 1 (tt) | 1 | 1 (tt) | flag | extracted, comparator | met |
| cmp_edge | level shifter's edge into the counter at most 2 ns | at most 2 | 1.442 (tt) | 1.442 | 1.823 (ss_hot) | ns | extracted, comparator | met |
| ota_gain | integrator OTA DC gain at least 60 dB | at least 60 | 79.99 (ss_hot) | 81.69 | 82.37 (ss_cold) | dB | schematic, rampac | met |
| ramp_swing | ramp swing below the stepped level at the fastest trim code | at least 0.6 | 0.7302 (ss_hot) | 0.8092 | 0.9044 (ff_hot) | V | schematic, ramp | met |
| ramp_buf_headroom | rampbuf's slope at count 1400 of the fastest code at least 95% of its mean: its sink stays saturated past the longest ramp | at least 95 | 97.61 (ff_hot) | 98.76 | 99.3 (ss_hot) | % | schematic, ramp | met |
| trim_monotonic | each trim code's slope increment at least half the mean step (monotonic trim) | at least 0.5 | 0.9953 (ss_hot) | 0.997 | 0.9979 (ss_cold) | step | schematic, ramp | met |
| lvlup_mixed_supplies | second review, case 4: every 1.2 to 3.3 V shifter switches fully at VDDD 1.08/1.32 V against VDDA 3.0/3.6 V with its real load | at least 1 | 1 (tt) | 1 | 1 (tt) | flag | schematic, lvlup | met |
| lvlup_delay | second review, case 4: worst up-shifter delay over the mixed supply pairs | at most 10 | 5.78 (ff_hot) | 5.99 | 8.15 (ss_hot) | ns | schematic, lvlup | met |
| noise_bias_point | R3: first stage balanced through the weakly-on AZ switches in the noise deck | at most 1 | 5.667e-05 (ss_cold) | 0.002175 | 0.836 (ff_hot) | mV | extracted, noise | met |
| noise_upper_limit | R2: the CDS-weighted integral agrees within 2% at 1 GHz and 10 GHz upper limits | at most 2 | 0.1546 (ss_hot) | 0.1864 | 0.191 (ss_cold) | % | extracted, noise | met |
| dark_landing | R9: the reset crossing lands at count 12..56 in every mismatch sample | 12 to 56 | 32.46 (ff_hot) | 39.4..41.96 | 53.64 (ss_hot) | count | extracted, dark | met |
| gain_drift | T9: FD-to-code gain at trim code 26 moves by at most 0.4% from -20 to 85 C at the slow process | -0.4 to 0.4 | 0.2498 (ss_cold) | - | 0.2498 (ss_cold) | % | extracted, gaindrift | met |
| settle_after_tx | R10: the dark code moves by less than 0.1 LSB when the settle after TX goes from 60 to 120 counts | at most 0.1 | 0.0013 (ff_hot) | 0.024 | 0.0322 (ss_cold) | LSB | extracted, dark_settle | met |
| powerup_ready | supplies and IREF from 0 in 10 us: ramp slope within 0.1% and held level within 1 mV of their final values | at most 20 | 16.8 (ff_hot) | - | 18.8 (ss_cold) | us | schematic, powerup | met |
| powerup_settled | the power-up run ends settled: its last three ramp slopes agree within 0.01% | at most 100 | 0 (ss_cold) | - | 0 (ss_cold) | ppm | schematic, powerup | met |
| routed_logic_bench | the logic bench against its reference model on the routed netlist (6_final.v) with the kit's cell models, zero-delay in Icarus: the flow writes no SDF, and Icarus does not take OpenSTA's as written | at most 0 | - | 0 | - | count | routed, flow | met |
| routed_logic_reset | outputs unknown after reset on the routed netlist (6_final.v) with the kit's cell models, zero-delay in Icarus | at most 0 | - | 0 | - | count | routed, flow | met |
| array_cmp_clear | with the 39 other columns on every shared line, CMP is low 8 counts after each ramp's release, before the synchroniser's last sample in the blanking, in the 100 mV conversion, the flat field and the dark frame | at least 1 | 1 (tt) | 1 | 1 (tt) | flag | extracted, trim | met |
| array_landing | R9 with the 39 other columns on every shared line: the reset crossing lands at count 12..56 | 12 to 56 | 34.81 (ff_hot) | 39.65 | 47.25 (ss_hot) | count | extracted, trim | met |
| array_code_crossings | with the 39 other columns on every shared line, the logic's code equals N_signal - N_reset from the comparator's crossings within a count (no sample lost to the blanking) | -1 to 1 | -0.152 (ss_hot) | -0.015 | 0.65 (ff_hot) | count | extracted, trim | met |
| flat_code_100mv_tt | a flat field, every column's photodiode at the 100 mV charge, after the trim on the array: this column's code for 100 mV at FD, 205 +- 4 at typical | 201 to 209 | - | 204.5 | - | code | extracted, trim | met |
| flat_code_100mv | a flat field, every column's photodiode at the 100 mV charge, after the trim on the array: this column's code for 100 mV at FD, 205 +- 8 | 197 to 213 | 203.9 (ss_cold) | 204.5 | 204.7 (ff_hot) | code | extracted, trim | met |
| flat_less_alone | the flat field's count less the count with the other columns dark (N_signal - N_reset from the comparator's crossings, each for 100 mV at FD): a column's result does not depend on what the others convert, within half an LSB | -0.5 to 0.5 | -0.137 (ss_hot) | -0.1205 | -0.0797 (ff_hot) | count | extracted, trim | met |
| dark_frame_own_step | a dark frame, every column dark: this column's result from the comparator's crossings less its pixel's own FD step over TX at the column's gain, within 1 LSB | -1 to 1 | 0.0607 (ss_cold) | 0.145 | 0.2814 (ff_hot) | LSB | extracted, trim | met |
| amp_gain_x2 | gain stage's closed-loop gain at x2 over a full-scale step at its output (0.25 V at FD), within 1.5% | 1.97 to 2.03 | 2.002 (ss_hot) | 2.004 | 2.005 (ff_hot) | V/V | extracted, colamp | met |
| amp_gain_x4 | gain stage's closed-loop gain at x4 over a full-scale step at its output, within 1.5% | 3.94 to 4.06 | 4 (ss_hot) | 4.004 | 4.006 (ff_hot) | V/V | extracted, colamp | met |
| amp_gain_x8 | gain stage's closed-loop gain at x8 over a full-scale step at its output, within 1.5% | 7.88 to 8.12 | 7.975 (ss_hot) | 7.988 | 7.989 (ff_hot) | V/V | extracted, colamp | met |
| amp_pm_x8 | phase margin of the gain stage amplifying at x8 into its load, the comparator in its comparison phase | at least 60 | 84.88 (ff_hot) | 85.18 | 85.77 (ss_hot) | deg | extracted, colamp_ac | met |
| amp_pm_x2 | phase margin of the gain stage amplifying at x2 into its load | at least 60 | 80.71 (ff_hot) | 80.89 | 81.24 (ss_hot) | deg | extracted, colamp_ac | met |
| amp_pm_x8_reset | phase margin of the gain stage in reset (a follower through its reset switch) at x8 | at least 60 | 77.07 (ss_hot) | 77.72 | 77.72 (tt) | deg | extracted, colamp_ac | met |
| amp_pm_x2_reset | phase margin of the gain stage in reset at x2 | at least 60 | 75.8 (ss_hot) | 76.31 | 76.37 (ss_cold) | deg | extracted, colamp_ac | met |
| hg_read_noise | read noise at FD at x8, CDS-weighted .noise estimate (quantization and row-common ramp noise excluded) | at most 0.15 | 0.1053 (ss_cold) | 0.1165 | 0.1459 (ff_hot) | mV | extracted, colamp_ac | met |
| hg_read_noise_goal | read noise at FD at x8, goal (estimate) | at most 0.12 (goal) | 0.1053 (ss_cold) | 0.1165 | 0.1459 (ff_hot) | mV | extracted, colamp_ac | goal not met |
| hg_noise_bias_point | R3 at x8: the comparator's first stage balanced through its weakly-on AZ switches in the noise deck | at most 1 | 5.667e-05 (ss_cold) | 0.002175 | 0.836 (ff_hot) | mV | extracted, colamp_ac | met |
| hg_noise_upper_limit | R2 at x8: the CDS-weighted integral agrees within 2% at 1 GHz and 10 GHz upper limits | at most 2 | 0.006844 (ff_hot) | 0.008968 | 0.009462 (ss_cold) | % | extracted, colamp_ac | met |
| hg_offset_sigma | column offset sigma at x8 after CDS, dark, at FD through each sample's own ramp slope (the shared ramp's spread is a die's, which the trim takes out): 1 LSB of x8 | at most 61 | - | 143.8 | - | uV | extracted, dark_hg | **not met** |
| hg_stage_offset_sigma | the column's own part of hg_offset_sigma (follower, gain stage, comparator): each sample's offset at FD less its own dark FD step over the TX pulse, 1 LSB of x8 | at most 61 | - | 8.157 | - | uV | extracted, dark_hg | met |
| hg_dark_landing | R9 at x8: the reset crossing lands at count 12..56 in every mismatch sample | 12 to 56 | 40.07 (tt) | 40.07..42.71 | 42.71 (tt) | count | extracted, dark_hg | met |
| hg_cmp_clear | second review, case 1, at x8: CMP is low at the end of each ramp's blanking in every mismatch sample (the stage still settling from its reset's release had held it high past the reset ramp's blanking at ss_hot) | at least 1 | 1 (tt) | 1..1 | 1 (tt) | flag | extracted, dark_hg | met |
| hg_settle | R10 at x8: the x8 dark code moves by less than 0.1 LSB of x8 when the settle after TX grows by 60 counts | at most 0.1 | 0.0423 (ss_cold) | - | 0.0423 (ss_cold) | LSB | extracted, dark_settle_hg | met |
| gain_switch | the first x8 dark conversion after x1 (gain pins changed at DONE) within 1 LSB of x8 of the settled one | at most 1 | 0.1344 (ss_cold) | - | 0.2102 (ff_hot) | LSB | extracted, gainswitch | met |
| hg_overload_code | a 0.5 V FD step at x8 (eight times its full scale) reads 1023 | 1023 to 1023 | 1023 (ss_cold) | - | 1023 (ss_cold) | code | extracted, gainswitch | met |
| hg_overload_flag | the overload at x8 sets OVF | at least 1 | 1 (ss_cold) | - | 1 (ss_cold) | flag | extracted, gainswitch | met |
| hg_overload_recovery | the x8 dark conversion after the overload within 1 LSB of x8 of a dark after dark | at most 1 | 0.001 (ss_cold) | - | 0.008 (ff_hot) | LSB | extracted, gainswitch | met |
| hg_gain_ratio | FD-to-code gain at x8 over x1 on the same chip after its trim: 12.5 mV and 100 mV steps, each over a dark conversion, within 2% | 7.84 to 8.16 | 7.957 (ff_hot) | 7.975 | 7.975 (tt) | ratio | extracted, trim | met |
| power_hg | power of one column at x8, the ramp generator and the counter | at most 0.9 | - | 0.71 | - | mW | extracted, power | met |
| hg_inl | INL at x8 from FD to code over the x8 full scale (model) | at most 0.5 | 0.1278 (ss_cold) | 0.1347 | 0.2126 (ff_hot) | % FS | model | met |
| hg_agreement | model and transistors agree on the 12.5 mV code at x8, in LSB of x8 | at most 3 | 1 (tt) | 1 | 3 (ss_hot) | LSB | model | met |
| cosim_ovf_code | a signal ramp without a crossing reads 1023 in d_cosim (the counter's overload at the short ramp) | 1023 to 1023 | 1023 (tt) | 1023 | 1023 (tt) | code | RTL, cosim_smoke | met |
| cosim_ovf_flag | and sets OVF | at least 1 | 1 (tt) | 1 | 1 (tt) | flag | RTL, cosim_smoke | met |
| cosim_amp_rst | AMP_RST falls at count 60 of an x8 conversion in d_cosim (timing table), given from that conversion's START | 0.72 to 0.73 | 0.7253 (ff_hot) | 0.7253 | 0.7253 (ss_cold) | us | RTL, cosim_smoke | met |
| cosim_amp_rst_x1 | AMP_RST stays high through an x1 conversion in d_cosim: the gain stage parked, its reset closed | at least 1 | 1 (tt) | 1 | 1 (tt) | flag | RTL, cosim_smoke | met |
| cosim_known_code | the logic in d_cosim converts a CMP edge placed 100 counts apart to code 100 (wrapper and bridges) | 100 to 100 | 100 (tt) | 100 | 100 (tt) | code | RTL, cosim_smoke | met |
| cosim_done_time | DONE comes 590 counts after count 0 (timing table with the 320-count signal ramp) | 5.89 to 5.91 | 5.9 (ss_cold) | 5.9 | 5.9 (tt) | us | RTL, cosim_smoke | met |

The logic and flow rows run once: the logic bench has no process corner, and the flow times its own
slow and fast corners in one run. The trim bench trims on the array; its codes are 19 (tt), 27
(ss_cold) and 11 (ff_hot), and the FD step of the 100 mV rows is 98.8-100.2 mV; the code is referred
to 100 mV. Its ss_hot run gave no figure: its first array conversion found no operating point at a
gmin stepping factor of 10 (an array deck now runs again at factors 5 and 20), so the trim bench's
rows above show tt, ss_cold and ff_hot only. The chain model's own trim, on 1024 noisy pairs a
trial, is the model bench's; the agreement row compares the model and one transistor conversion at
the model's code. The transistor trim bench is noiseless and runs one pair a trial, so its trials
read integer codes (about 180 over the segment, a quantization of 0.55%). The offset_sigma figures
come from 20 samples a corner. Each is the spread of one column from sample to sample: the dark
bench holds one column in each mismatch sample with the analog top's stand-in for the other 39,
alike and dark, so the spread between the columns of one array, which share the ramp and bias
lines, is not in the figure. Every dark sample found its operating point by gmin stepping.

With the 39 other columns themselves on every line, the trim bench's 100 mV conversion lands 39.7
(tt), 44.3 (ss_cold) and 34.8 (ff_hot) counts into the reset ramp, and its CMP is low again 1.3-3.5
counts after the ramp's release (rows array_landing and array_cmp_clear). STEP, 15 mV at the
integrator, sets those landings; the dark samples land at 32.5 to 53.6 counts (row dark_landing).

Block figures of the model bench: C_FD 6.45-6.51 fF on the extraction over the corners, and the T13
term (the trim's segment against the end-point full scale) +0.40 to +0.48%. Block figures of the
crossing runs (doc/crossings.md), the pixel's on the extracted column and the ramp's on the
schematic: C_FD 6.41-6.55 fF, k_RD (FD per VRD after reset) 0.990-0.991, rampbuf gain 0.839-0.855,
trim span -20.5% (code 0) and +19.2% (code 31) of the slope at code 16, and ramp INL 0.03-0.17% of
the drop over counts 10 to 1088.

![Code against FD and the INL at tt, chain model (make plots)](transfer.png)

### Rows not met

- **transfer_complete** and **transfer_gain**: at full scale the transfer gate turns off while
  still in its linear region, so part of its channel charge stays on the photodiode side
  (doc/attempts/transfer.md). At the 100 mV step of the main rows the second pulse moves FD by
  0.035 LSB at tt (hand run).
- **hg_offset_sigma**: 143.8 uV at tt against 61 uV. The spread is the pixel's dark FD step over the
  TX pulse (TX's threshold); the column's own part is 8 uV (row hg_stage_offset_sigma, met)
  (doc/attempts/hg_offset_sigma.md).
- **x8 settling with the array** (no row yet): with the 39 other columns themselves on every shared
  line, the x8 dark code moves 0.31 LSB of x8 between settles of 60 and 120 counts at ss_cold,
  against 0.1 (0.040 with the stand-in, row hg_settle), and the x8 dark result is 16.0 LSB of x8
  against 9.9 with the stand-in. The columns' gain stages load and kick VBPCOL and VBNCCOL, which
  settle too slowly after TX at x8 with 40 columns on them; the stand-in does not carry the gain
  stages (hand run at ss_cold, 2026-12-27, doc/failures.md). At ff_hot the x8 conversion of 12.5 mV
  with the columns themselves lost its reset sample (CMP still high at the blanking's last sample),
  so the trim bench takes its x8/x1 ratio with the stand-in.

These rows stand in signoff/pending with their figures; doc/failures.md keeps the causes found so
far.

## Trim

The trim sets the ramp slope, and so full scale, once per die. The ramp current is
I_INT = (62 + code) x I_U from the 5-bit DAC, with I_U = 0.25 uA / 48 = 5.21 nA by design, so the
converter's gain falls as the code rises and the code spans -20.5% to +19.2% of the slope at code 16.
The procedure is serlume/trim.py: `trim(chip, vrd_t)`, called with a chip and VRD_T alone, runs
the procedure below with its 20 and 110 mV steps, k_RD = 0.990, the factor 1.0043 and 1024 pairs a
trial. benches/trim.py runs it on the transistor chain with one pair a trial.

The procedure measures the gain at FD with two trim conversions that need no light. In a trim
conversion (TRIM_MODE high) the pixel is reset to VRD as usual, and in the TX slot it is reset a
second time, to VRD_T through vrdmux. The code of such a conversion is the difference of the two
reset levels at FD. Two trim conversions whose second levels differ give the gain:

    gain = (code2 - code1) / ((delta2 - delta1) x k_RD)      codes per volt at FD

where delta1 and delta2 are the steps of VRD_T below VRD and k_RD = 0.990 is FD's share of a VRD
step after reset (pixel bench on the extracted column). The target is 1024 codes over 0.500 V, that
is 2048 codes per volt.

To trim a die, set the test condition (3.3 V, 1.2 V, 27 C) and then:

1. Set VRD to 2.015 V, TRIM_MODE high and LONG low.
2. Start with the trim code at 0 and try each bit from T4 down to T0: set the trial code (the code
   so far with this bit set) on TRIM[4:0].
3. For each pair, run a conversion with VRD_T at VRD - 20 mV (1.995 V), then one with VRD_T at
   VRD - 110 mV (1.905 V), and take the difference of the two codes. The two steps place the
   measured segment on 1.95 V, the middle of the FD window below the 2.20 V reset level, and keep
   the larger step's code inside the 320-count signal ramp of a trim conversion on every process.
4. Average the differences over the pairs and compute the gain as above.
5. Keep the bit if gain x 1.0043 x I(trial) / I(trial - 1/2) is above 2048 per volt, where
   I(c) = 0.8 + 0.0129 c is the DAC's law; otherwise clear it.
6. After T0, program the code into the fuses that drive T0..T4.

Step 5 decides each bit against the gain that half a step lower would give, so the result is the
code nearest the target, within half a step (0.65%) of it; a plain keep-or-clear bisection would
truncate by up to one step. The factor 1.0043 refers the segment's gain to full scale: the segment
uses the first quarter of the ramp and the middle of the FD window, while full scale is the
end-point line over 1024 codes, and the chain model measures their ratio at 1.0039 to 1.0048 at the
test condition on the three processes (model bench, figure t13_term_pct). A trial whose larger step gives no larger code, or a conversion without
DONE, stops the trim without a code.

Each trim conversion holds two separate resets, so the kTC noise of four resets (about 2.4 mV rms at
FD) stands in each difference: use 1024 pairs a trial, which bring its 3-sigma share of the gain to
about 0.2%. A trim conversion takes about 593 counts from START (5.93 us), so 5 trials of 1024 pairs take
61 ms of conversions, plus the time that your tester needs to move VRD_T between conversions. The
transistor bench is noiseless and uses one pair a trial. Noiseless codes are integers: one code of
the difference (about 184 codes, 0.54%) is 0.35 of a step near code 3 and 0.49 near code 28, so a
noiseless chip whose ideal code lies that close to a half code can land on the farther code. The
reset noise on silicon dithers the codes, and the pairs' average rounds them. tests/test_trim.py
checks the rounding from both sides of a half code, noiseless and with 4.8 codes rms of noise on
each difference, and that the function's defaults are this procedure; one noiseless case (ideal
code 3.2, which lands on 4) is kept there as a listed miss.

## Read noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the read noise
is an estimate. benches/noise.sp holds the column at the comparator's trip point: the pixel after
reset, the sink and SEL on, and the comparator's first stage balanced through its auto-zero switches
held weakly on (10 GOhm, set by a replica of the switch; row noise_bias_point checks the balance). It
writes the output noise spectrum S(f) at the first-stage output from 1 Hz to 10 GHz and the gain
|H(FD to out1)|. serlume/cdsnoise.py then weights S by the CDS transfer and refers the result to FD:

    v_out^2 = integral S(f) x 2 (1 - cos 2 pi f T) df
    v_FD = v_out / |H(FD to out1)| at 31.6 kHz (the middle of 10-100 kHz)

The weight removes what is common to both samples (reset kTC, offsets and most 1/f noise) and
doubles what is not. T is the time between the two samples, (T_R2 - T_R1 + code) x 10 ns from the
sequencer's table, so 1.72 us for a dark pixel and 11.95 us at full scale; the figure is the worst
over the codes of the FD window (the largest T passes the most 1/f noise), with the dark figure
beside it (0.177-0.216 mV in the same run). The integral is taken to 1 GHz and to 10 GHz and must
agree within 2% (row noise_upper_limit). S is interpolated log-log between the analysis points and
the weight is integrated in closed form on each sub-interval, so a coarse grid does not alias the
cosine.

The estimate leaves out:

- the auto-zero switching and the comparator's sampling, which only a periodic analysis sees;
- the second stage, the level shifter and the comparator's decision, since the spectrum is taken at
  the first stage's output;
- quantization noise of the counter;
- noise of the ramp and of rampbuf, which is common to every column of a row (about 20 uV rms after
  CDS for kT/C on the 20 pF line, by hand);
- reset kTC, which cancels in CDS on silicon; in the deck the reset switch is held at 10 TOhm, which
  low-passes it at about 4 Hz and adds less than 20 uV;
- photon shot noise and the photodiode's dark current, since the deck has no photo charge;
- the follower's bias across the FD window, since the deck is biased at the reset level.

tests/test_cdsnoise.py checks the integrator on one-pole and white spectra with known answers and
fails on missing, garbled and swapped inputs.

![Noise density at the first stage's output with the CDS weight and its running integral at FD, tt, extracted column (make plots)](noise_spectrum.png)

## Chain model

The chain model (model/serlume_chain.sv) is a real-number SystemVerilog model of one conversion
around the logic's own RTL (rtl/serlume_logic_core.sv), and it runs in Icarus. It is built from the
same equations as the circuit, with every parameter taken from transistor runs of the blocks at the
same corner:

| Part | Equation in the model | From the run |
|---|---|---|
| FD after reset | FD = V_R + k_RD x (VRD - VRD_nominal), plus a kT/C_FD draw at each reset when noise is on | V_R, C_FD and k_RD from a reset and a calibration charge on the pixel (extracted column) |
| FD after transfer | FD = FD_reset - Q_ph / C_FD | C_FD as above |
| column line | the follower's curve COL(FD), looked up in a DC sweep from V_R down to V_R - 0.6 V | pixel, follower and sink (extracted column); outside the sweep the model stops with an error |
| ramp | the held level, the STEP and the measured ramp at code 31, scaled in time by I_INT(code) / I_INT(31) | rampgen and rampbuf over the STEP and 1088 counts; the DAC's base and each bit's current from DC runs; a ramp run shorter than the longest signal ramp stops the bench |
| comparator | CMP rises a measured delay after the ramp, weighted by its measured share against the column, crosses the column level sampled at auto-zero | the comparator's delay and ramp weight from two transient trips (extracted column) |
| read noise | each conversion draws the CDS-weighted read noise of the column's own .noise run | benches/noise.sp's circuit and serlume/cdsnoise.py at the corner |
| counter and sequencer | the RTL itself | rtl/ |

The model bench (benches/model.py) runs every block twice: at the test condition (3.3 V, 1.2 V,
27 C on the corner's process) for the model's trim, and at the corner for the figures. It trims the
model with serlume/trim.py on 1024 pairs a trial with the reset kTC in, then sweeps FD noiselessly
over the window in steps of half an LSB (a sixteenth near the ends) and finds every code's
transition level. Full scale (fs_mv) is the FD swing of the end-point line over 1024 codes, INL
(inl_pct) the largest distance of a transition level from that line in % of full scale, and
fs_untrimmed_err_pct the full-scale error at code 16. The agreement (agree_lsb) compares the model's
code for the 100 mV step with one transistor conversion of the same step at the same trim code,
made inside the bench. The figure code is serlume/transfer.py, with its tests in
tests/test_transfer.py and tests/test_model.py.

## Verification benches

Every bench runs through the sign-off, one bench at one corner with `signoff sim
signoff/serlume.toml BENCH --corner CORNER` (or `make bench B=BENCH C=CORNER`). Decks are plain
ngspice; command benches are Python scripts that build their decks from benches/chain.inc.

| Bench | File | What it runs | Figures it prints |
|---|---|---|---|
| trim | benches/trim.py | with the 39 other columns themselves on every shared line (the run's column core, 39 in parallel): the trim at the test condition on the corner's process (one pair a trial, every column converting the trim's steps), then at the corner with that code a conversion of about 100 mV with the others dark, a dark frame and a flat field (every column at the same charge); then, with the analog top's stand-in, the x8/x1 gain ratio from 100 mV at x1, 12.5 mV at x8 and dark conversions at each gain; the lit FD steps must lie within 100 +- 10 mV and codes are referred to 100 mV | trim_code, delta_fd_mv, code_raw, code_100mv, cmp_clear, landing_counts, code_less_crossings, flat_code_100mv, flat_less_alone_counts, dark_counts, dark_neg, dark_own_step_lsb, dark_less_own_lsb, counts_x8, hg_gain_ratio |
| conv | benches/conv.py | one conversion of about 100 mV at the untrimmed code 16, 320-count ramp | conv_code, conv_delta_fd_mv |
| power | benches/power.py | the mean of VDDA x I(VDDA) + VDDD x I(VDDD) over one conversion, START to DONE, less the stand-in for the other columns (its own supply branch), plus the counter's synthesised netlist counting at 100 MHz (benches/logic_power.sp) | analog_uw, counter_uw, power_mw |
| dark | benches/dark.sp | a dark conversion, one mismatch sample a run; the offset is real-valued, from each ramp's CMP edge counted from that ramp's release | reset_landing_counts, offset_lsb |
| dark_settle | benches/dark_settle.py | the dark conversion with the settle after TX at 60 counts and, from a second build of the logic, 60 counts longer | dark_settle_shift_lsb |
| noise | benches/noise.sp | the column at the trip point in .noise and its FD-to-out1 gain, for serlume/cdsnoise.py | vbal_err_mv, read_noise_mv, read_noise_dark_mv, read_noise_limit_change_pct |
| pixel | benches/pixel.sp | reset, a full-scale transfer and a second TX pulse, a calibration charge into FD, a reset at VRD - 0.1 V, the sink's compliance on a second column | fd_reset_v, sf_vgs_v, c_fd_ff, fd_transfer_err_pct, fd_second_tx_lsb, col_fs_margin_v, k_rd, a_sf |
| comparator | benches/comparator.sp | the whole column against an ideal ramp with a 100 mV signal; the crossing is taken at the first-stage gate difference against its static trip level, so offsets cancel and the delay is the comparator's and shifter's own | cmp_delay_counts, cmp_land_reset_count, cmp_low_after_step, cmp_edge_ns |
| azac | benches/azac.sp | the auto-zero loop's return ratio, from two AC current injections (into gc and into out1) | pm_deg, az_loop_ugf_mhz |
| rampac | benches/rampac.sp | the integrator's loop gain by voltage injection between the OTA output and C_INT, mid-ramp at code 16; an inductor closes the loop at DC only | dc_gain_db, ugf_hz, pm_deg |
| ramp | benches/ramp.sp | rampgen and rampbuf, with the analog top's stand-in for the columns on RAMP, at codes 0, 16 and 31 with a 1400-count signal ramp, then one short run per trim code | slope_mid_mv, trim_span_pct_lo/hi, ramp_inl_pct, swing_v, buf_gain, buf_slope_pct, trim_step_min_lsb |
| lvlup | benches/lvlup.sp | the shifters of azdrv, rampgen and vrdmux with their real loads at the four supply pairs VDDA 3.0/3.6 V against VDDD 1.08/1.32 V | lvlup_delay_ns, lvlup_ok, az_edge_ns, vrd_settle_ns |
| gaindrift | benches/gaindrift.py | one conversion at trim code 26 at -20 C and at 85 C, from ideal sequencer sources (deck benches/gaindrift.sp, FD probed by its name in the run's netlist); the code is taken from the CMP edges as a real number, up to count 790 | gain_drift_pct and its shares: follower, slope, ramp start, comparator |
| powerup | benches/powerup.sp | supplies, VRD and IREF from 0 in 10 us, a ramp every 2 us at code 16 | powerup_ready_us, powerup_tail_ppm |
| logic | benches/logic_run.sh | logic_tb (benches/logic_tb.sv): conversions with random crossings from a fixed seed (early crossings, CMP high before STEP, codes below 0 and above 1023, CMP that never rises, trim mode, both ramp lengths, START and RST_N during a conversion), every output compared every cycle with a reference model written from the timing table, and the STEP and RAMP_RST pattern of the two ramps compared; logic_reset_tb: RST_N with every other input unknown, then a reset in the middle of a conversion | failures, reset_unknowns |
| cosim_smoke | benches/logic_cosim_smoke.sp | the logic in d_cosim alone, with CMP edges 100 counts apart | cosim_code, cosim_done_us |
| flow | flow/run.sh | the stock OpenROAD flow on serlume_logic_core, then each corner alone as a cross-check, then the logic bench on the routed netlist with the kit's cell models | route_violations, setup_slack_ns, hold_slack_ns, routed_failures, routed_reset_unknowns |
| model | benches/model.py | the chain model's block runs at the test condition and at the corner, its trim on 1024 noisy pairs a trial, noiseless sweeps over the FD window, and one transistor conversion of the 100 mV step at the model's trim code | fs_mv, fs_untrimmed_err_pct, inl_pct, agree_lsb, t13_term_pct, model_trim_code |

The conversion benches share benches/chain.inc: the analog top, the logic in d_cosim
(benches/logic_cosim.inc) and the pinned-photodiode model (benches/pd_model.inc), with every source
through a real impedance:

| Source | Model in the benches |
|---|---|
| row driver (RG_N, TX, SEL) | 0/VDDA, 30 ns edges, 1 kOhm; RG_N held low until 20 ns (the row driver's power-on reset) and a shutter TX pulse during the first reset |
| logic outputs | 0/VDDD, 100 ps edges, 1.5 kOhm (a stdcell output) |
| logic inputs | threshold VDDD/2, 5 fF each |
| CLK | a digital ring inside the d_cosim block, rising every 10 ns from about 5 ns |
| RST_N | low until 40 ns |
| IREF | 1.00 uA with 1 GOhm (a cascoded source) |
| VRD, VRD_T | through 100 Ohm |
| T0..T4 | static, through 1 kOhm |
| photodiode | 10 fF well pinned at 1.2 V, a one-way transfer path opened by TX from 1.5 V to 2.5 V; 0.65 fC of photo charge over 1 us, about 100 mV at the drawn FD |

The photodiode model is a bench model, not part of the macro. Its well is a linear 10 fF node, empty
at V_PIN = 1.2 V, that the photocurrent fills during the exposure. Charge moves from the well to
the PD node at G x s(v_TX) x max(0, min(v_PD, V_PIN) - v_well), with G = 1 uS and s rising from 0 at
TX = 1.5 V to 1 at 2.5 V, so the transfer is complete and one-directional: TX's turn-off coupling can
dip the PD node but cannot put charge back into an empty well. The PD node itself holds 0.1 fF
besides the transfer gate's junction, which a real pinned photodiode does not have; the shutter
pulse leaves that node where every frame's transfer leaves it.

d_cosim gives every output 0 at the operating point, before the RTL has run. The bench adaptor
(benches/logic_cosim.sv) therefore hands out RG_N, AZ and RAMP_RST inverted, and the deck inverts
them back, so that every bench starts in the logic's idle state. CODE, NEG and OVF leave the adaptor
only while DONE is high, because each toggle would be a breakpoint of the whole chain.

## Layout

The column core (pixel, column sink, gain stage, comparator and level shifter) is drawn from the
kit's PCells by layout/column.py (`make layout`, build/layout/column.gds, not committed). It is a
strip 25.00 um wide and 272.805 um tall (6820.1 um^2), of which the gain stage's band takes 85.5 to
230.5 um. Its extraction passes LVS and DRC in `signoff run signoff/column.toml`, and every bench
that lists the column simulates its C-only extraction with parallel fingers merged (make extract,
layout/extracted.py).

![Column core layout](column_layout.png)

The pitch is set by the comparator's two 0.5 pF coupling MIMs and the gain stage's feedback units,
two columns of four. Copies abut at the 25 um pitch: the row, gain and bias lines and the supplies
cross the strip on full-width Metal3 tracks at fixed heights and join the next copy. `make layout`
also writes build/layout/column_x2.gds, two copies abutted at the pitch; the kit's DRC decks
(run_drc.py, deep mode, density left out, with the maximal rule set) found no violation in it or in
the column alone (hand runs of 2026-12-27 on this tree's layout). Each row of the sink and tail units
has a substrate tie at both ends: no part of the N+ active outside the N-well lies farther than
20 um from a tie (LU.b). The kit's deck judges that rule one active shape at a time, so the layout
script checks it for every part (layout/ties.py) and stops on a miss.

| Pin | Layer | Where | Height (um) |
|---|---|---|---|
| CMP | Metal2 | bottom edge, x = 13.53 um | 0 |
| VSS | Metal3 | crossing | 0.50, 9.51, 41.52, 86.03, 209.47, 229.28, 235.09, 242.09, 249.09, 255.50, 269.91 |
| VDDD | Metal3 | crossing | 1.10 |
| VBNK | Metal3 | crossing | 10.11 |
| AZ_N | Metal3 | crossing | 13.51, 31.12 |
| AZ | Metal3 | crossing | 14.11 |
| VDDA | Metal3 | crossing | 22.91, 32.92, 42.73, 200.66, 210.67, 269.31 |
| RAMP | Metal3 | crossing | 61.33 |
| BYP | Metal3 | crossing | 86.62 |
| BYP_N | Metal3 | crossing | 87.23 |
| VBNC | Metal3 | crossing | 98.83, 256.10 |
| VBP | Metal3 | crossing | 200.06, 211.27 |
| SB | Metal3 | crossing | 219.47 |
| SB_N | Metal3 | crossing | 220.08 |
| SC | Metal3 | crossing | 220.68 |
| SC_N | Metal3 | crossing | 221.28 |
| AMP_RST | Metal3 | crossing | 221.88 |
| VBN | Metal3 | crossing | 234.49, 241.49, 248.50 |
| VBNT | Metal3 | crossing | 235.69, 242.69, 249.69 |
| TX | Metal3 | crossing | 257.90 |
| RG_N | Metal3 | crossing | 258.50 |
| PD | Metal2 | the transfer gate's pad, x = 2.53 um | 260.15 |
| SEL | Metal3 | crossing | 270.50 |
| VRD | Metal3 | crossing | 271.70 |
| COL | Metal4 | top edge, x = 21.30 um | 272.805 |

Heights are track centres from the strip's lower edge (label positions of the drawn GDS). COL leaves
at the top towards the pixel array's column line and CMP at the bottom towards the counter. PD has
no track: the photodiode abuts the transfer gate, and a wire on PD would add a capacitance that the
pixel does not have. The comparator's input pair is drawn A B B A between dummies, the mirror with
dummies, the two coupling MIMs as identical neighbours, and the column sink's and the comparator
tail's unit sinks share one centroid, their gates on VBN and VBNT, with a VSS track between the two
lines. The gain stage's input pair is a common centroid in four rows,
its cascodes and mirror matched neighbours, and its eight feedback units one array over the pair's
channels, every top plate on the (-) input. FD lies on the pixel channel's lowest track, away from
the RG_N and TX tracks.

The ramp generator, rampbuf, the bias, the AZ driver and the gain driver are not drawn; the
sign-off simulates them as schematics.
