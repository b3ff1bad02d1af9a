# Column offset sigma and dark landing

Rows offset_sigma (at most 1 LSB, limit of this work 0.8 LSB) and dark_landing (count 12..56 in
every sample), dark bench, extracted column, 20 mismatch samples at tt.

## Attempt 1: the drawn column's couplings (layout/column.py)

The first extraction of the drawn column coupled RG_N and TX onto FD (1.7 fF each) and the AZ lines
unevenly onto the comparator's gates; no dark run landed inside the reset ramp (landing 202-234
counts at tt, no mismatch). FD was moved to the pixel channel's lowest track, the TX, RST, AZ
switch and stage-2 sink gates were taken from the channel below, and OUT2 was kept off VBN and the
gate spines. Nominal run at tt: landing 20.7 counts, dark offset 23.6-25.9 LSB.

## Attempt 2: the PD wire

Splitting sample 1 at tt by device group showed the ramp generator and bias as the term (-2.44 LSB
of a -2.16 LSB deviation): the untrimmed slope's mismatch scales the pedestal. The pedestal came
from the 1.3 fF of PD wire, which was removed (PD labelled on the transfer gate's pad). Nominal
run at tt: pedestal 6.27 LSB, landing 22.2 counts.

Figure (run `signoff sim signoff/serlume.toml dark --corner tt`, extracted column): 17 of 20
samples give offsets 4.28-7.59 LSB with sigma 0.918 LSB and land at 20.8-24.7 counts. Samples 6,
15 and 16 miss the reset crossing (landing 200 counts). Every sample found its DC operating point
by gmin stepping, without the transient fallback.

Why it fails: sigma is still above 0.8 LSB, and three samples lose the reset crossing. In
sample 6 OUT2 falls only to 0.62 V after the STEP (the shifter's inner node reaches 0.33 V), CMP
never goes low, and the crossing comes while CMP is still high (hand run of the sample's deck with
the nodes saved). In the nominal run OUT2 falls to about 0.56 V, at the shifter's threshold, because
M5's gate riser (g2) runs beside its drain riser (OUT2), 2.3 fF of negative feedback that holds
g2 down as OUT2 falls. Next: take M5's gate from below, then rerun the split by device group on the
remaining 0.9 LSB.

## Attempt 3: the comparator drawn for the chain's blanking and VBN kept off the AZ lines

The comparator's layout was redrawn for the extraction (doc/failures.md, the comparator notes):
OUT2 between supply spines with its sinks beside the shifter, g2 away from the AZ lines, VBN away
from AZ_N and the tail. Figures (run `signoff sim signoff/serlume.toml dark --corner C -j 3`,
extracted column, 20 samples each):

| corner | samples with a value | sigma (LSB) | offsets (LSB) | landing (counts) |
|---|---|---|---|---|
| tt | 20 | 0.312 | -0.93..0.43 | 38.8..41.7 |
| ss_hot | 20 | 0.072 | 0.47..0.74 | 35.4..37.3 |
| ff_hot | 20 | 0.084 | 2.01..2.35 | 30.0..31.4 |
| ss_cold | 18 | 0.03 | -0.80..-0.69 | 39.0..41.8 |

Why it still fails: ss_cold samples 1 and 9 find no DC operating point (dynamic and true gmin
stepping and source stepping fail), and ngspice's transient operating point ends with the trim
DAC's reference loop out of its settled state: its dominant node DR sits at 2.10 V instead of
1.26 V, VBI at 2.76 V, the DAC's units are nearly off, and DR recovers at the stack's 0.25 uA into
1 pF (0.23 V/us), so the ramp barely falls within the 3.6 us run (hand run of sample 1's deck with
the nodes saved). A nodeset on DR and VBI did not let the DC solution converge either. Next: find
the node on which the operating point fails in these two samples, and give the reference loop a
start-up that cannot stall.

## Attempt 4: the operating point by finer gmin steps, and the columns' own bias lines

Hand runs of the operating point of samples 1 and 9 at ss_cold (op alone, the CI decks) found the
failing part: with AZ_IN held by an ideal source, or with either of AZ and AZ_N unloaded, the
operating point converged; with the same level through the logic's 1.5 kOhm it did not. Dynamic
gmin stepping shunts every node, so AZ_IN sags through its source resistance and the AZ driver's
latched shifter is carried across its switching point, where steps of 10 in gmin lost the
solution. Steps of 3 (gminfactor=3 in the configurations' [spice] options) found the operating
point of all 80 dark decks by gmin stepping (hand runs); a factor of 2 lost sample 14 instead.
Then the columns got their own VBN and VBNC lines (cells/bias.spice, doc/attempts/code_100mv.md,
attempt 4), and the dark bench gave, with every operating point found by gmin stepping and none by
the transient fallback (`signoff sim signoff/serlume.toml dark --corner C -j 3`, extracted column,
20 samples each):

| corner | samples with a value | sigma (LSB) | offsets (LSB) | landing (counts) |
|---|---|---|---|---|
| tt | 20 | 0.309 | 4.63..5.74 | 34.5..36.7 |
| ss_cold | 20 | 0.029 | 0.97..1.07 | 39.9..42.5 |
| ss_hot | 20 | 0.060 | 2.01..2.27 | 43.3..45.5 |
| ff_hot | 20 | 0.110 | 4.15..4.55 | 29.4..31.1 |

The ss_cold, ss_hot and ff_hot runs were made with the columns' lines as unit replicas, the tt run
with the four-unit replicas of the final cell. Every corner keeps more than 20% margin below the
row's 1 LSB. The dark offset rose by about 5 LSB at tt: the shared VBN's kick had pulled the held
level down before the signal ramp and so hidden part of the pedestal that the PD node takes from FD
in the signal's TX pulse (doc/failures.md, dark pedestal).
