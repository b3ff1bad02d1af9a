# Attempts: the trimmed 100 mV code at typical (row code_100mv_tt)

Row (signoff/serlume.limits.toml): the 100 mV FD step after trim gives 205 +- 4 codes at tt. Bench:
benches/trim.py (five trial pairs at the test condition, then the 100 mV conversion at the trimmed
code), `signoff sim signoff/serlume.toml trim --corner tt`, on the column's C-only extraction. Each
run takes about 8 minutes.

The trim's pairs measure the FD-to-code gain from the difference of two conversions, so an offset
that every conversion carries cancels there; the 100 mV conversion keeps it. What stays between
the two is the offset of a TX conversion (its code less the gain times the FD step) and the trim's
own rounding to the nearest of 32 codes (about 1.2% a code).

| # | state of the design | 100 mV code after trim (tt) | offset of a TX conversion | why it missed |
|---|---|---|---|---|
| 1 | first extraction with the comparator mended for delay | 215.8 (trim code 21) | +15 codes | CMP still high at the end of the reset ramp's blanking: the reset count was the blanking's end (doc/failures.md) |
| 2 | stage-2 AZ gates taken away from g2 | 195.9 (trim code 20, k_RD 0.979 in the bench) | -5.0 codes | AZ's release kicked VBN through 4.1 fF, and the first ramp ran slower than the second |
| 3 | VBN away from AZ_N and the tail; k_RD 0.990 from the extracted pixel | 200.6 (trim code 20) | -2.2 codes | the held level VRA/VRB sits 1.4 mV lower before the second ramp than before the first, as the shared bias lines move by about 1 mV during a conversion |
| 4 | the columns on their own VBN and VBNC lines (cells/bias.spice) | 204.7 (trim code 19) | not taken apart | met |

A hand run of attempt 3's conversion deck with 5 pF more on VBO, VBC and VBNC (to their rails)
moved the 26 mV conversion by one code and the 98 mV conversion by none, so the bias lines' load
alone is not the cure. The offsets above come from three conversions each (about 2, 26 and 98 mV
at FD, codes 3, 53 and 207 in attempt 3), conv bench decks run by hand.

Attempt 4 found the line. In attempt 3's conversion deck (hand runs, tt, trim code 20), the
difference of the held level between the ramps followed VBN: 1.26 mV lower before the second
ramp, VBO 0.90 mV higher, VRA 1.54 mV lower. A 1 nF capacitor on VBN alone took the difference to
0.000 mV and the ramp-count difference from 196.8 to 198.6 counts; the same capacitor on the ramp
generator's VBN with the column on a separate 1 uA line gave 199.3 counts. The comparator's kicks
reach VBN through the column's sinks and the line recovers through its 1 uA diode in about 0.5 us,
so the history before each ramp differs. The bias cell now gives the columns their own replica
lines; with them the held level differs by 0.015 mV between the ramps (199.3 counts, no 1 nF), and
the trim bench at tt gives 204.7 at trim code 19 (`signoff sim signoff/serlume.toml trim --corner
tt`, extracted column).

The trim procedure then changed for full scale (design review T13): the larger reset step is
0.110 V instead of 0.130 V, and the segment's gain is scaled by 1.0043 before each decision
(serlume/trim.py). Before the bias lines were split, the chain model's trim picked code 19 at tt
and the transistor trim code 20, since the transistor trials gave 1.0-1.5% more codes than the
model's at the same code; in a hand run the chain's ramp fell 0.7% slower than the model's between
counts 50 and 250, where the trial's crossings lie, and sat 0.9 mV below it at count 50, in runs
whose ramp generator still shared VBN with the column.

With the split lines and the changed procedure, the whole CI run on a clean clone (2026-12-25)
gives 207.4 at tt (trim code 18) and 207.0-208.1 at the other corners (trim codes 26, 26 and 10),
so both rows are met. The transistor trim now lands one code below the chain model's at every
corner (19, 27, 27 and 11): noiseless, it reads one pair of integer codes a trial (about 180 over
the segment, 0.55% a code), where the model averages 1024 noisy pairs.
