# Attempts: gain drift with temperature (row gain_drift)

Row (the project's own, in signoff/serlume.toml): the FD-to-code gain at one trim code (26) moves by
at most 0.4% between -20 and 85 C at the slow process. Bench: benches/gaindrift.py with its deck
benches/gaindrift.sp, run as `signoff sim signoff/serlume.toml gaindrift --corner ss_cold`; it converts the same FD step at both
temperatures itself and splits the change into the follower (a_sf), the ramp (slope, ramp_start) and
the comparator with the start levels (cmp). Each part is a ratio of the hot figure to the cold one,
so the parts multiply to the whole: for the design as it stands the product of the four is -0.272%
against the bench's -0.271% on the extraction, +0.173% against +0.174% on the schematic, and
-0.934% against -0.934% for main's design on the schematic. On the extraction the start and
comparator parts are large and of opposite sign (-5.1% and +3.8%), because the step is only 37 mV
there; their simple sum differs from the whole by their cross terms. Every run took about 20 s.

The bench's photo charge (0.375 fC, the chain's) gives a 102.6 mV step on the schematic but only
37 mV on the extraction, where C_FD is about 10 fF (see doc/failures.md, the FD coupling of the drawn
column). Runs marked "1.0 fC" are hand runs of the same bench with the charge raised to give about
100 mV on the extraction.

## Cause

On the schematic of main's design the gain falls 0.93%: the follower -0.85%, the ramp as the code
sees it -0.07% (slope +0.60%, start -0.67%), the comparator -0.01%. The follower is the term. Its
gain is set by the body effect, which grows with temperature, and by SEL's on-resistance in series
with it, which falls as the column rises and grows when hot. A DC sweep of the follower at ss
(3.0 V, hand run) gives a gain drift of -1.05% at FD 2.2 V and -2.6% at 2.6 V with SEL w=2u.

## Record

| # | change | gain_drift (bench at ss_cold) | parts: follower, slope, start, cmp (%) | why it failed |
|---|---|---|---|---|
| 0 | main's design | -0.93% schematic; -4.70% extraction; -2.55% extraction, 1.0 fC | -0.85, +0.60, -0.67, -0.01 (schematic) | the follower's drift reaches the code unopposed |
| 1 | rampbuf, eight replicas of the pixel follower, between the integrator and the columns; C_INT 10 to 8.5 pF so the slope at the columns stays | +0.11% schematic; no figure on the extraction | -0.87, +2.66, -1.78, +0.16 (schematic) | the 10 mV step reaches RAMP as about 7 mV; at 85 C, on the extraction, CMP did not clear after STEP and the reset ramp's edge was missing |
| 2 | as 1, STEP resistor 1.0 to 1.17 k (about 10 mV at RAMP again) | -1.13% extraction; -0.82% extraction, 1.0 fC | -3.05, +3.43, -5.19, +3.99 (extraction) | the drawn column's FD resets to 2.60 V, not 2.24 V; there the follower drifts -2.6% against the replica's -1.0% at its 2.1 V input |
| 3 | main's design with SEL w=6u in the pixel | -3.23% extraction | -1.33, -1.39, -2.82, +2.35 | without the replica the follower's remaining drift and the ramp's start still reach the code |
| 4 | as 2, SEL w=6u in the pixel and in rampbuf's copies | -0.27% extraction; -0.10% extraction, 1.0 fC; +0.17% schematic | -1.52, +2.84, -5.10, +3.76 (extraction) | met |

A hand run of design 2 on the extraction with VRD lowered to 1.84 V (so that FD resets near
2.24 V, as on the schematic) gave +0.16%: the replica tracks the pixel's follower where both sit at
the same level, which pointed at the follower's dependence on its level (SEL) as the remaining term.
