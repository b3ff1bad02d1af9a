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

A hand run of attempt 3's conversion deck with 5 pF more on VBO, VBC and VBNC (to their rails)
moved the 26 mV conversion by one code and the 98 mV conversion by none, so the bias lines' load
alone is not the cure. The offsets above come from three conversions each (about 2, 26 and 98 mV
at FD, codes 3, 53 and 207 in attempt 3), conv bench decks run by hand.

The trim procedure then changed for full scale (design review T13): the larger reset step is
0.110 V instead of 0.130 V, and the segment's gain is scaled by 1.0043 before each decision. The
trim bench at tt (`signoff sim signoff/serlume.toml trim --corner tt`, extracted column) still
lands on code 20 and 200.6; its trials give 191, 172, 182, 175 and 178 codes at codes 16, 24, 20,
22 and 21. The chain model's trim picks code 19, where the transistor conversion of 98.18 mV gives
199 codes (202.7 referred to 100 mV), because the transistor trials give 1.0-1.5% more codes than
the model's at the same code (191 against 188.6 at code 16). A hand run of that trial with the
chain's nodes saved shows the model's follower within 0.1% over the trial's FD steps. Between
counts 50 and 250 of the signal ramp, where the trial's crossings lie, the chain's ramp falls
80.9 mV against the model's 81.5 mV (0.7% slower, so 0.7% more codes) and sits 0.9 mV below the
model's at count 50; the model's ramp run, without a column on the shared bias lines, does not
see that. The rest, about 0.7%, is not found yet.

Still open (signoff/pending): 200.6 against the row's 201. The next step is a held level that does
not move with the bias lines (the step source of the ramp generator fed from a current that the
conversion cannot disturb), then the same three conversions to see the offset gone.
