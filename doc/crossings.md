# Crossing corners

The four sign-off corners pair slow transistors with low supplies and fast ones with high supplies.
The runs below take each block's shortest bench once where the specification's ranges cross in
other ways. They were made before the columns got their own bias lines and before the trim's
0.110 V step (doc/failures.md); the rows they cover run at the four sign-off corners in every CI
run. They are run by hand, outside CI, one bench a corner:

    signoff sim benches/crossings.toml BENCH --corner NAME

benches/crossings.toml adds the five corners to the sign-off configuration:

| corner | process | VDDA | VDDD | temperature | MIM and resistors |
|---|---|---|---|---|---|
| x_ss_cold_3v6 | ss | 3.6 V | 1.08 V | -20 C | slow (wcs) |
| x_ff_hot_3v0 | ff | 3.0 V | 1.08 V | 85 C | fast (bcs) |
| x_ff_cold | ff | 3.6 V | 1.32 V | -20 C | fast (bcs) |
| x_ss_fastpass | ss | 3.0 V | 1.08 V | 85 C | fast (bcs) |
| x_ff_slowpass | ff | 3.6 V | 1.32 V | 85 C | slow (wcs) |

The column core is its C-only extraction in every run (layout/column.py as of the design in this
tree); the ramp generator, its replica follower, the bias and the AZ driver are schematics. The
runs were made on 2026-12-25 on this tree.

## Results

Limits are the rows of signoff/serlume.toml and signoff/serlume.limits.toml that each bench
serves. A figure outside its limit is marked **missed**.

| bench (block) | row: limit | x_ss_cold_3v6 | x_ff_hot_3v0 | x_ff_cold | x_ss_fastpass | x_ff_slowpass |
|---|---|---|---|---|---|---|
| azac (comparator AZ loop) | az_pm: >= 60 deg | 100.3 | 98.2 | 98.3 | 98.8 | 99.1 |
| noise (column) | read_noise: <= 0.8 mV | 0.181 | 0.223 | 0.184 | 0.227 | 0.218 |
| noise | noise_bias_point: <= 1 mV | 0.00006 | 0.831 | 0.00004 | 0.804 | 0.832 |
| noise | noise_upper_limit: <= 2% | 0.21 | 0.18 | 0.23 | 0.17 | 0.18 |
| comparator | cmp_delay: <= 8 counts | 6.24 | 6.50 | 5.96 | 7.15 | 6.63 |
| comparator | cmp_landing: 12..56 counts | 31.6 | 31.4 | 30.0 | 32.1 | 33.1 |
| comparator | cmp_clear_after_step: 1 | 1 | 1 | 1 | 1 | 1 |
| comparator | cmp_edge: <= 2 ns | 1.45 | 1.54 | 1.17 | 1.86 | 1.40 |
| pixel | fd_reset_hard: 2.2..2.3 V | 2.227 | 2.219 | 2.226 | 2.220 | 2.227 |
| pixel | column_headroom: >= 0.3 V | 0.568 | 0.640 | 0.703 | 0.507 | 0.661 |
| pixel | sf_vgs: <= 1.10 V | 0.923 | 0.770 | 0.794 | 0.898 | 0.757 |
| pixel | transfer_complete: <= 0.1 LSB | **0.160** | **0.514** | 0.080 | **0.791** | **0.207** |
| pixel | transfer_gain: -1..1% | **-2.94** | **-3.73** | **-2.74** | **-3.27** | **-2.71** |
| rampac (integrator) | ramp_pm: >= 60 deg | 85.9 | 85.1 | 84.9 | 85.2 | 86.0 |
| rampac | ota_gain: >= 60 dB | 82.9 | 80.1 | 82.9 | 80.0 | 80.2 |
| ramp (ramp generator, rampbuf) | ramp_swing: >= 0.6 V | 0.738 | 0.899 | 0.907 | 0.896 | 0.739 |
| ramp | trim_monotonic: >= 0.5 step | 0.998 | 0.998 | 0.999 | 0.998 | 0.995 |
| ramp | ramp_buf_headroom: >= 95% | 99.2 | 97.5 | 98.3 | 98.2 | 98.8 |
| lvlup (AZ driver, shifters) | lvlup_mixed_supplies: 1 | 1 | 1 | 1 | 1 | 1 |
| lvlup | lvlup_delay: <= 10 ns | 3.05 | 3.23 | 2.42 | 4.03 | 3.23 |

Other figures of the same runs: C_FD 6.41-6.55 fF and k_RD 0.990-0.991 (pixel); trim span
-20.5/+19.2% and ramp INL 0.03-0.17% (ramp); rampbuf gain 0.839-0.855 (ramp); AZ edge 7.6-13.3 ns
and the reset-drain selector's settling 4.2-6.8 ns (lvlup).

## What the crossings show

No block stops working at a crossing, and every row that the four corners meet is met here too.
The two complete-transfer rows of design review R8 are missed here as at the four corners; they
stand in signoff/pending with their records in doc/attempts/transfer.md. The tightest margins are
the noise deck's balance at 85 C (0.80-0.83 mV against 1 mV, leakage of the AZ switches'
diffusions through the deck's 10 GOhm hold), the CMP edge with slow transistors and fast passives
(1.86 ns against 2 ns) and the comparator delay at the same corner (7.15 counts against 8). These
are the hot and slow-transistor cases that the locked corners ss_hot and ff_hot already hold, so
no crossing is added as a row.
