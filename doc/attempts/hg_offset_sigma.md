# Attempts: column offset sigma at x8 (row hg_offset_sigma)

Row (signoff/serlume.toml): after CDS, dark, at x8, the offset at FD of each mismatch sample
through its own ramp slope has a sigma of at most 61 uV (1 LSB of x8). Bench: benches/dark_hg.sp
on the drawn column (merged extraction), `signoff sim signoff/serlume.toml dark_hg --corner tt`.
The bench also gives each sample's dark FD step over the TX pulse (fd_dark_step_uv, the pixel's
part) and the offset less that step (stage_offset_fd_uv: follower, gain stage and comparator,
row hg_stage_offset_sigma).

| # | change | offset sigma at FD | dark FD step sigma | stage's own part, sigma | run |
|---|---|---|---|---|---|
| 1 | the design as it stands (TX w=0.3u l=1u) | 227 uV (2352..2795 uV) | 241 uV (1943..2411 uV) | 14 uV (384..409 uV) | dark_hg, 3 samples at tt, extracted column |
| 2 | TX l=0.45u | 9.9 uV (1746..1764 uV) | 7.1 uV (1365..1379 uV) | 6.2 uV | attempt 1's three decks by hand, TX's L changed in the extracted netlist |
| 3 | TX w=0.6u l=0.45u | 16.0 uV (2859..2888 uV) | 17.8 uV (2465..2499 uV) | 5.2 uV | as attempt 2 |

The design as it stands in the CI run of 2026-12-26 (20 samples at tt, extracted column, with the
stage's settling before AZ's end and its x1 follower state that came after the runs above): offset
sigma 161 uV, the stage's own part 18 uV (rows hg_offset_sigma and hg_stage_offset_sigma).

Cause, from the runs: the spread is the pixel's, not the gain stage's. The dark FD step over the
TX pulse (about 2.2 mV: the charge that TX's channel and its photodiode-side node take from FD and
leave there) spreads by 241 uV over the three samples, while the offset less that step spreads by
14 uV. Changing TX's size alone took the step's spread from 241 uV to 7 uV, so TX's own mismatch
sets it: with l=1u, at tt, the step depends on where TX's photodiode side cuts off during its fall,
and so on TX's threshold. The x1 row offset_sigma sees the same step (0.309 LSB = 151 uV at FD at
tt over 20 samples, doc/attempts/offset_sigma.md, attempt 4), which its 1 LSB limit holds; at x8
the limit is eight times smaller at FD.

Why attempts 2 and 3 were not kept: TX's l=1u is the pixel's choice for the rows of complete
transfer (doc/attempts/transfer.md): with l=0.45u a second TX pulse moved FD by up to 2.3 LSB at
full scale, against 0.57..2.95 LSB with l=1u on the schematic; both rows are still open. A shorter
TX trades a known x1 image lag for the x8 dark spread, a change of the pixel that the x1 rows and
their attempts would have to be run again for.

Still open (signoff/pending): the row is unmet at tt; the gain stage's own part (row
hg_stage_offset_sigma) is met. The next step is the pixel's TX, taken with the transfer rows: a
TX whose photodiode side is at a fixed potential when empty (the bench model's photodiode-side
node floats, doc/failures.md), or a shorter TX with a lower TX high level.
