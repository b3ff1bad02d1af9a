"""model bench (command): the chain model's parameters from block runs, its trim and its figures."""

import math
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import chip  # noqa: E402
from serlume import transfer, trim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# The trim procedure's levels and constant (serlume/trim.py), and the untrimmed code
VRD_NOMINAL, DELTA1, DELTA2, VRD_T = trim.VRD_NOMINAL, trim.DELTA1, trim.DELTA2, trim.VRD_T
UNTRIMMED = 16
PAIRS = 1024

# Ramp run: counts of 10 ns in the sequencer's pattern from the first STEP
RAMP_CODE = 31
RAMP_COUNTS = 1100
RAMP_NEEDED = 1088
T_STEP1, T_REL1, T_END1, T_STEP2, T_REL2 = 500e-9, 550e-9, 1190e-9, 2220e-9, 2270e-9

# Follower sweep below V_R
SWEEP_ABOVE, SWEEP_BELOW, SWEEP_STEP = 0.020, 0.650, 0.005
SWEEP_NEEDED = 0.600

# Transfer sweeps: a half LSB over the window, a sixteenth at the ends
LSB = 0.5 / 1024
COARSE, FINE = LSB / 2, LSB / 16

# Gain stage run at x8: the pixel in reset, so that FD follows the drain; AMP_RST opens at 1 us,
# the drain rises 15 mV by 1.5 us and falls from 2 us over the x8 full scale and 20% more in
# 10 us. At that slope the amplifier's lag shifts the table by a near-constant column fall, which
# cancels between the two samples of a conversion. The table starts at 3 us, when the lag has
# settled, and must span from a column rise of 1 mV to the fall at FD 70 mV below V_R.
GAIN_X8 = 3
AMP_ABOVE, AMP_BELOW = 0.015, 0.075
T_AMP_OPEN, T_AMP_RISE, T_AMP_FALL, T_AMP_TABLE, T_AMP_END = 1e-6, 1.3e-6, 2e-6, 3e-6, 12e-6
AMP_STEP = 20e-9
AMP_NEEDED_RISE, AMP_NEEDED_FD = 0.001, 0.070

SUPPLY = """VA VDDA 0 {vdd}
VD VDDD 0 {vddd}
* IREF: 1.00 uA with a cascoded source's 1 GOhm, as in the chain
II VDDA IREF 1u
RIREF VDDA IREF 1G
xbias IREF VBN VBNC VBC VBO VBNCOL VBNCCOL VBPCOL VBNKCOL VBNTCOL VDDA 0 bias
cw_vbn VBN 0 0.5p
cw_vbnc VBNC 0 0.5p
cw_vbc VBC 0 0.5p
cw_vbo VBO 0 0.5p
cw_vbncol VBNCOL 0 0.5p
cw_vbnccol VBNCCOL 0 0.5p
cw_vbpcol VBPCOL 0 0.5p
cw_vbnkcol VBNKCOL 0 0.5p
cw_vbntcol VBNTCOL 0 0.5p"""


def code_bits(code, name="t"):
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(5)}


# The column under test: dark photodiode, the array's column line, the counter's input
def column_under_test(gain=0):
    path = ("gain x1: the column line reaches the comparator through the bypass, the amplifier is off" if gain == 0
            else f"gain x{1 << gain}: the amplifier's output reaches the comparator, its reset closed until altered")
    return f""".include {BENCHES / 'pd_model.inc'}
XPD PD TX 0 pd_model iph=0 texp=1u tstart=10n
* {path}
.param gain={gain} amp_rst=1
.include {BENCHES / 'gain_lines.inc'}
XCOL PD VRD RG_N TX SEL COL RAMP AZ AZ_N VBNCOL VBNCCOL VBPCOL VBNKCOL VBNTCOL BYP BYP_N SB SB_N SC SC_N AMP_RST CMP VDDA VDDD 0
+ column
CCOL COL 0 2p
CFF CMP 0 15f"""


COLUMN_UNDER_TEST = column_under_test()


# Ramp generator
def ramp_run(tag, trim_condition):
    """Held level, the two started levels and the signal ramp at RAMP (after rampbuf) at code 31,
    count by count, and the summing node's level."""
    stop = T_REL2 + (RAMP_COUNTS + 2) * 10e-9
    pins = "\n".join(f"VT{bit} T{bit} 0 {{{value}*vddd}}" for bit, value in enumerate(code_bits(RAMP_CODE).values()))
    circuit = f"""{SUPPLY}
xramp RAMPI RST STP T0 T1 T2 T3 T4 VBN VBNC VBC VBO VDDA VDDD 0 rampgen
xrbuf RAMPI RAMP VBN VBNC VDDA 0 rampbuf
* the other columns: the stand-in for 39 of them (comparators and sinks) and this column's 0.5 pF coupling MIM. The
* stand-in's AZ switches are closed at the operating point, so that its gates start balanced, and
* open 300 ns before STEP, so that their release has settled before the held level is taken.
.include {ROOT / 'cells' / 'other_columns.spice'}
VAZNO AZ_NO 0 PWL(0 0 {T_STEP1 - 300e-9} 0 {T_STEP1 - 290e-9} {{vdd}})
VAZO AZ_O 0 PWL(0 {{vdd}} {T_STEP1 - 300e-9} {{vdd}} {T_STEP1 - 290e-9} 0)
xoth RAMP AZ_O AZ_NO VBNCOL VBNCCOL VBNKCOL VBNTCOL VDDA 0 other_columns
xccol RAMP 0 cap_cmim w=18.26u l=18.26u
{pins}
* STEP and RAMP_RST in the sequencer's pattern, 1.2 V through 1 k with 200 ps edges
VSTPS STPS 0 PWL(0 0 {T_STEP1} 0 {T_STEP1 + 0.2e-9} {{vddd}} {T_END1} {{vddd}} {T_END1 + 0.2e-9} 0 {T_STEP2} 0 {T_STEP2 + 0.2e-9} {{vddd}})
RSTP STPS STP 1k
VRSTS RSTS 0 PWL(0 {{vddd}} {T_REL1} {{vddd}} {T_REL1 + 0.2e-9} 0 {T_END1} 0 {T_END1 + 0.2e-9} {{vddd}} {T_REL2} {{vddd}} {T_REL2 + 0.2e-9} 0)
RRST RSTS RST 1k
.options method=gear reltol=1e-4"""
    x = chip.probe_name_in("xramp.x", circuit)
    control = f"""save v(RAMP) v({x})
tran 1n {stop:.6g} 0 5n
meas tran held find v(RAMP) at={T_STEP1 - 10e-9:.6g}
meas tran start1 find v(RAMP) at={T_REL1 - 1e-9:.6g}
meas tran start2 find v(RAMP) at={T_REL2 - 1e-9:.6g}
meas tran vx find v({x}) at={T_REL2 - 1e-9:.6g}
echo "chip: ramp held $&held start1 $&start1 start2 $&start2 vx $&vx"
linearize v(RAMP)
wrdata ramp_{tag}.txt v(RAMP)"""
    lines = chip.run_circuit(f"model_ramp_{tag}", "chain model's ramp run (benches/model.py)", circuit, control, trim_condition)
    found = named(lines, "ramp", f"the ramp run ({tag})")
    times, values = read_columns(pathlib.Path(chip.env("SIGNOFF_DIR")) / f"ramp_{tag}.txt", f"the ramp run ({tag})")
    return found, ramp_table(times, values, f"the ramp run ({tag})")


def ramp_table(times, values, what):
    """The ramp count by count from its release (T_REL2); a run that ends before the longest signal
    ramp is an error, since the model never extrapolates."""
    reach = (times[-1] - T_REL2) / 10e-9
    if reach < RAMP_NEEDED:
        raise chip.ChipError(f"{what} covers {reach:.0f} counts after its release; the model needs "
                             f"{RAMP_NEEDED} (the longest signal ramp), and never extrapolates")
    counts = int(min(RAMP_COUNTS, math.floor(reach)))
    return [transfer.lookup(times, values, T_REL2 + n * 10e-9, what) for n in range(counts + 1)]


# Trim DAC
def dac_run(tag, trim_condition, v_x):
    """The trim DAC's base current and each bit's current into the summing node held at its level."""
    switches = "\n".join(f"VTN{bit} TN{bit} 0 {{vdd}}" for bit in range(5))
    circuit = f"""{SUPPLY}
xdac X TN0 TN1 TN2 TN3 TN4 VBN VBNC VBO VDDA 0 trimdac
VX X 0 {v_x:.6f}
* the switches' gates at VDDA: every bit off (low turns a bit on)
{switches}"""
    # each op is a plot of its own: every current is printed, the differences taken here
    control = ["op", 'let i_base = i(VX)', 'echo "chip: dac base $&i_base"']
    for bit in range(5):
        control += [f"alter VTN{bit} dc = 0", "op", f"let i_{bit} = i(VX)",
                    f'echo "chip: dac bit{bit} $&i_{bit}"', f"alter VTN{bit} dc = {{vdd}}"]
    # alter takes no expression: every bit is set back from the corner's own value
    vdd = chip.corner_number("trim_vdd" if trim_condition else "vdd")
    text = "\n".join(control).replace("{vdd}", f"{vdd}")
    lines = chip.run_circuit(f"model_dac_{tag}", "chain model's trim DAC run (benches/model.py)", circuit, text, trim_condition)
    found = named(lines, "dac", f"the trim DAC run ({tag})")
    base = found["base"]
    bits = [found[f"bit{bit}"] - base for bit in range(5)]
    if base == 0 or any(value / base <= 0 for value in bits):
        raise chip.ChipError(f"the trim DAC run ({tag}): base {base:.4g} A and bits {bits} do not add in one direction")
    sign = 1 if base > 0 else -1
    return sign * base, [sign * value for value in bits]


# Pixel and follower
def pixel_run(tag, trim_condition):
    """V_R, C_FD and k_RD from a transient, then the follower's curve over FD (DC, reset on)."""
    vdd = chip.corner_number("trim_vdd" if trim_condition else "vdd")
    circuit_head = f"""{SUPPLY}
VVRD vrd0 0 PWL(0 2.2 2990n 2.2 3000n 2.1)
RVRD vrd0 VRD 1k
* reset 0..200 ns at 2.2 V; again 3100..3300 ns at 2.1 V (k_RD)
VRG rg0 0 PWL(0 0 200n 0 230n {{vdd}} 3100n {{vdd}} 3130n 0 3300n 0 3330n {{vdd}})
RRG rg0 RG_N 1k
VTX tx0 0 0
RTX tx0 TX 1k
VSEL sel0 0 {{vdd}}
RSEL sel0 SEL 1k
* AZ held: the comparator input is a fixed load on the column line
VAZ az0 0 {{vdd}}
RAZ az0 AZ 2k
CAZ AZ 0 20p
VAZN azn0 0 0
RAZN azn0 AZ_N 2k
CAZN AZ_N 0 20p
VR r0 0 1.5
RR r0 RAMP 1k
CR RAMP 0 20p
{COLUMN_UNDER_TEST}"""
    fd = chip.probe_name_in("xcol.xpix.fd", circuit_head)
    # the chain's photo charge as an ideal current out of FD, 0.65 nA for 1 us
    circuit = circuit_head + f"""
ICAL {fd} 0 PULSE(0 0.65n 1000n 1n 1n 1u 1)
.options gmin=1e-15
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-15"""
    control = f"""save v({fd}) v(COL)
tran 1n 3900n 0 2n
meas tran fd_r find v({fd}) at=900n
meas tran fd_q find v({fd}) at=2900n
meas tran fd_rb find v({fd}) at=3880n
let c_fd = 0.65e-15/(fd_r - fd_q)
let k_rd = (fd_r - fd_rb)/0.1
echo "chip: pixel fd_reset $&fd_r c_fd $&c_fd k_rd $&k_rd"
let v_hi = fd_r + {SWEEP_ABOVE}
let v_lo = fd_r - {SWEEP_BELOW}
set s_hi = "$&v_hi"
set s_lo = "$&v_lo"
dc VVRD $s_lo $s_hi {SWEEP_STEP}
wrdata follower_{tag}.txt v({fd}) v(COL)"""
    lines = chip.run_circuit(f"model_pixel_{tag}", "chain model's pixel run (benches/model.py)", circuit,
                             control.replace("{vdd}", f"{vdd}"), trim_condition)
    found = named(lines, "pixel", f"the pixel run ({tag})")
    rows = read_rows(pathlib.Path(chip.env("SIGNOFF_DIR")) / f"follower_{tag}.txt", 4, f"the follower sweep ({tag})")
    return found, follower_curve([(row[1], row[3]) for row in rows], found["fd_reset"], f"the follower sweep ({tag})")


def follower_curve(points, fd_reset, what):
    """(FD, column) points with FD rising; a sweep that does not reach from V_R down to
    V_R - 0.6 V is an error (T12: untrimmed full scale reaches about 546 mV at ff_hot)."""
    curve = sorted(points)
    low, high = curve[0][0], curve[-1][0]
    if fd_reset - low < SWEEP_NEEDED or high < fd_reset:
        raise chip.ChipError(f"{what} covers FD {low:.4f}..{high:.4f} V; the model needs "
                             f"V_R = {fd_reset:.4f} V down to V_R - {SWEEP_NEEDED} V")
    return curve


# Gain stage
def amp_run(tag, trim_condition, follower, fd_reset):
    """The gain stage's transfer at x8: (column fall, output fall) since AMP_RST opened, every
    AMP_STEP of a slow fall of the reset drain."""
    vdd = chip.corner_number("trim_vdd" if trim_condition else "vdd")
    high, low = 2.2 + AMP_ABOVE, 2.2 - AMP_BELOW
    circuit_head = f"""{SUPPLY}
VVRD vrd0 0 PWL(0 2.2 {T_AMP_RISE:.6g} 2.2 {T_AMP_RISE + 0.2e-6:.6g} {high} {T_AMP_FALL:.6g} {high}
+ {T_AMP_END:.6g} {low})
RVRD vrd0 VRD 1k
* reset on throughout: FD follows the drain
VRG rg0 0 0
RRG rg0 RG_N 1k
VTX tx0 0 0
RTX tx0 TX 1k
VSEL sel0 0 {{vdd}}
RSEL sel0 SEL 1k
* AZ held: a comparator released from AZ trips as the output passes its level, and its kick moved
* the output by 1 mV there
VAZ az0 0 {{vdd}}
RAZ az0 AZ 2k
CAZ AZ 0 20p
VAZN azn0 0 0
RAZN azn0 AZ_N 2k
CAZN AZ_N 0 20p
VR r0 0 1.5
RR r0 RAMP 1k
CR RAMP 0 20p
{column_under_test(GAIN_X8)}"""
    aout = chip.probe_name_in("xcol.xamp.aout", circuit_head)
    circuit = circuit_head + "\n.options method=gear reltol=1e-4"
    before = T_AMP_OPEN - 10e-9
    control = f"""save v(COL) v({aout})
alter VAR pwl = [ 0 {vdd} {T_AMP_OPEN:.6g} {vdd} {T_AMP_OPEN + 50e-9:.6g} 0 ]
tran 10n {T_AMP_END:.6g} 0 10n
meas tran col_reset find v(COL) at={before:.6g}
meas tran out_reset find v({aout}) at={before:.6g}
echo "chip: amp col_reset $&col_reset out_reset $&out_reset"
wrdata amp_{tag}.txt v(COL) v({aout})"""
    lines = chip.run_circuit(f"model_amp_{tag}", "chain model's gain stage run at x8 (benches/model.py)", circuit,
                             control, trim_condition)
    found = named(lines, "amp", f"the gain stage run ({tag})")
    rows = read_rows(pathlib.Path(chip.env("SIGNOFF_DIR")) / f"amp_{tag}.txt", 4, f"the gain stage run ({tag})")
    times, columns, outputs = [], [], []
    for t, col, _, out in rows:
        if times and t <= times[-1]:
            continue
        times += [t]
        columns += [col]
        outputs += [out]
    # every AMP_STEP from T_AMP_TABLE, short of the run's last point
    grid = [T_AMP_TABLE + n * AMP_STEP for n in range(int(round((T_AMP_END - T_AMP_TABLE) / AMP_STEP)))]
    table = [(found["col_reset"] - transfer.lookup(times, columns, t, f"the gain stage run ({tag})"),
              found["out_reset"] - transfer.lookup(times, outputs, t, f"the gain stage run ({tag})")) for t in grid]
    return amp_table(table, follower, fd_reset, f"the gain stage run ({tag})")


def amp_table(table, follower, fd_reset, what):
    """The gain stage's (column fall, output fall) rows; a table whose column fall does not rise, or
    that does not span from a 1 mV column rise to the fall at FD AMP_NEEDED_FD below V_R, is an
    error, since the model never extrapolates."""
    if any(b[0] <= a[0] for a, b in zip(table, table[1:])):
        raise chip.ChipError(f"{what}: the column's fall does not rise through the slow fall of the drain")
    fds, columns = zip(*follower)
    needed = (transfer.lookup(fds, columns, fd_reset, what)
              - transfer.lookup(fds, columns, fd_reset - AMP_NEEDED_FD, what))
    if table[0][0] > -AMP_NEEDED_RISE or table[-1][0] < needed:
        raise chip.ChipError(f"{what} covers a column fall of {table[0][0] * 1e3:.2f}..{table[-1][0] * 1e3:.2f} mV; "
                             f"the model needs {-AMP_NEEDED_RISE * 1e3:.2f}..{needed * 1e3:.2f} mV (FD "
                             f"{AMP_NEEDED_FD * 1e3:.0f} mV below V_R)")
    return table


# Comparator
def comparator_run(tag, trim_condition, slope):
    """The comparator's delay after the crossing and the ramp's weight against the column's, on a
    reset ramp at the ramp's slope (V a count). The crossing is where the first-stage gate
    difference passes its static trip level, taken from the same ramp 16 times slower. The weight
    is the column's fall over the ramp's between two trips, the second with FD lowered by about
    85 mV after AZ: the first stage's gain from each input at the trip, common mode included."""
    vdd = chip.corner_number("trim_vdd" if trim_condition else "vdd")
    vddd = chip.corner_number("trim_vddd" if trim_condition else "vddd")
    # the ramp runs 0.13 V, past the lowered column's trip whatever the slope
    counts = math.ceil(0.13 / slope)
    fast_end = 780e-9 + counts * 10e-9
    # the slow ramp runs 25 mV at a sixteenth of the slope, past the trip after the 10 mV step
    slow_counts = math.ceil(0.025 * 16 / slope)
    slow_end = 780e-9 + slow_counts * 10e-9
    fast = f"0 1.5 730n 1.5 735n 1.51 780n 1.51 {fast_end:.6g} {1.51 - counts * slope:.6f}"
    slow = f"0 1.5 730n 1.5 735n 1.51 780n 1.51 {slow_end:.6g} {1.51 - slow_counts * slope / 16:.6f}"
    circuit_head = f"""{SUPPLY}
VVRD vrd0 0 2.2
RVRD vrd0 VRD 1k
VRG rg0 0 PWL(0 0 200n 0 230n {{vdd}})
RRG rg0 RG_N 1k
VTX tx0 0 0
RTX tx0 TX 1k
VSEL sel0 0 {{vdd}}
RSEL sel0 SEL 1k
* AZ through 1 kOhm into the other columns' 20 pF, released at 700 ns
VAZ az0 0 PULSE({{vdd}} 0 700n 2n 2n 100u 200u)
RAZ az0 AZ 1k
CAZ AZ 0 20p
VAZN azn0 0 PULSE(0 {{vdd}} 700n 2n 2n 100u 200u)
RAZN azn0 AZ_N 1k
CAZN AZ_N 0 20p
* the reset ramp: a 10 mV step, released 5 counts later
VR r0 0 PWL({fast})
RR r0 RAMP 1k
CR RAMP 0 20p
{COLUMN_UNDER_TEST}"""
    gr = chip.probe_name_in("xcol.xcmp.gr", circuit_head)
    gc = chip.probe_name_in("xcol.xcmp.gc", circuit_head)
    fd = chip.probe_name_in("xcol.xpix.fd", circuit_head)
    # a charge out of FD after AZ (off until the third run)
    circuit = circuit_head + f"""
ICAL {fd} 0 PULSE(0 0 720n 1n 1n 50n 1)
.options method=gear reltol=1e-4"""
    control = f"""save v(CMP) v(COL) v(RAMP) v({gr}) v({gc})
alter VR pwl = [ {slow} ]
tran 1n {slow_end:.6g} 0 5n
meas tran t_slow when v(CMP)={vddd / 2} rise=1 from=780n
let gd = v({gr}) - v({gc})
meas tran gd_trip find gd at=t_slow
set s_trip = "$&gd_trip"
alter VR pwl = [ {fast} ]
tran 0.2n {fast_end:.6g} 0 1n
let dd = v({gr}) - v({gc}) - $s_trip
meas tran t_x when dd=0 fall=1 from=780n
meas tran t_c when v(CMP)={vddd / 2} rise=1 from=780n
meas tran ramp_a find v(RAMP) at=t_c
meas tran col_a find v(COL) at=t_c
let delay_ns = (t_c - t_x)*1e9
echo "chip: comparator delay $&delay_ns ramp_a $&ramp_a col_a $&col_a"
alter ICAL pulse = [ 0 11n 720n 1n 1n 50n 1 ]
tran 0.2n {fast_end:.6g} 0 1n
meas tran t_c2 when v(CMP)={vddd / 2} rise=1 from=780n
meas tran ramp_b find v(RAMP) at=t_c2
meas tran col_b find v(COL) at=t_c2
echo "chip: comparator ramp_b $&ramp_b col_b $&col_b"
"""
    lines = chip.run_circuit(f"model_cmp_{tag}", "chain model's comparator run (benches/model.py)", circuit,
                             control.replace("{vdd}", f"{vdd}"), trim_condition)
    found = named(lines, "comparator", f"the comparator run ({tag})")
    if not 0 < found["delay"] < 200:
        raise chip.ChipError(f"the comparator run ({tag}) gives a delay of {found['delay']:.4g} ns")
    column, ramp = found["col_a"] - found["col_b"], found["ramp_a"] - found["ramp_b"]
    if not (0.05 < column < 0.12 and 0.9 < column / ramp < 1.1):
        raise chip.ChipError(f"the comparator run ({tag}): the column fell {column * 1e3:.2f} mV and the ramp "
                             f"{ramp * 1e3:.2f} mV between the two trips")
    return found["delay"], column / ramp


# Helpers
def named(lines, word, what):
    """{name: number} of the 'chip: WORD name value ...' lines."""
    found = {}
    for line in lines:
        words = line.split()
        if words[:1] == [word]:
            try:
                found |= {key: float(value) for key, value in zip(words[1::2], words[2::2])}
            except ValueError:
                raise chip.ChipError(f"{what} printed a garbled line: {line[:80]}") from None
    if not found:
        raise chip.ChipError(f"{what} printed no '{word}' figures")
    return found


def read_rows(path, columns, what):
    if not path.is_file():
        raise chip.ChipError(f"{what}: ngspice wrote no {path.name}")
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            continue  # a header line
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise chip.ChipError(f"{what}: {path.name} holds a line of {len(row)} values, not {columns}")
        rows.append(row)
    if len(rows) < 10:
        raise chip.ChipError(f"{what}: {path.name} holds {len(rows)} points")
    return rows


def read_columns(path, what):
    rows = read_rows(path, 2, what)
    times, values = [], []
    for t, v in rows:
        if times and t <= times[-1]:
            continue
        times.append(t)
        values.append(v)
    return times, values


def characterise(tag, trim_condition):
    """The model's parameters at one condition, from its own transistor runs."""
    condition = "the test condition" if trim_condition else "the corner"
    temp = chip.corner_number("trim_temp" if trim_condition else "temp")
    print(f"* model: block runs at {condition} ({tag})", file=sys.stderr)
    ramp, table = ramp_run(tag, trim_condition)
    base, bits = dac_run(tag, trim_condition, ramp["vx"])
    pixel, curve = pixel_run(tag, trim_condition)
    scalars = {"temp_c": temp, "c_fd_f": pixel["c_fd"], "k_rd": pixel["k_rd"], "vrd_nominal_v": VRD_NOMINAL,
               "fd_reset_v": pixel["fd_reset"], "ramp_held_v": ramp["held"], "ramp_start1_v": ramp["start1"],
               "ramp_start2_v": ramp["start2"], "ramp_code": RAMP_CODE, "dac_base_a": base, "read_noise_v": 0.0,
               "cmp_delay_ns": 0.0, "cmp_ramp_weight": 1.0}
    params = transfer.ModelParams(scalars, bits, curve, table)
    slope_16 = (table[10] - table[RAMP_NEEDED]) / (RAMP_NEEDED - 10) * params.slope_ratio(UNTRIMMED)
    scalars["cmp_delay_ns"], scalars["cmp_ramp_weight"] = comparator_run(tag, trim_condition, slope_16)
    noise = chip.noise_run(f"model_noise_{tag}", 0, trim_condition)
    scalars["read_noise_v"] = chip.figure(noise, "read_noise_mv", f"the noise run ({tag})") * 1e-3

    # gain stage at x8
    params.amp[GAIN_X8] = amp_run(tag, trim_condition, curve, pixel["fd_reset"])
    noise = chip.noise_run(f"model_noise_x8_{tag}", GAIN_X8, trim_condition)
    params.amp_noise[GAIN_X8] = chip.figure(noise, "read_noise_mv", f"the x8 noise run ({tag})") * 1e-3
    params.check(f"the model's parameters ({tag})")
    path = pathlib.Path(chip.env("SIGNOFF_DIR")) / f"model_params_{tag}.txt"
    params.write(path, f"Serlume chain model parameters at {condition}, corner {chip.env('SIGNOFF_CORNER')}")
    print(f"* model ({tag}): V_R {pixel['fd_reset']:.4f} V, C_FD {pixel['c_fd'] * 1e15:.3f} fF, k_RD {pixel['k_rd']:.4f}, "
          f"ramp slope at code 16 {slope_16 * 1e3:.4f} mV a count, held {ramp['held']:.4f} V, step "
          f"{(ramp['start2'] - ramp['held']) * 1e3:.2f} mV, delay {scalars['cmp_delay_ns']:.1f} ns, read noise "
          f"{scalars['read_noise_v'] * 1e3:.3f} mV, ramp's weight at the comparator {scalars['cmp_ramp_weight']:.5f}",
          file=sys.stderr)
    table = params.amp[GAIN_X8]
    middle = [row for row in table if 0.1 * table[-1][0] < row[0] < 0.9 * table[-1][0]]
    slope = (middle[-1][1] - middle[0][1]) / (middle[-1][0] - middle[0][0])
    print(f"* model ({tag}): gain stage at x8 {slope:.4f} over the middle of its table, column fall "
          f"{table[0][0] * 1e3:.2f}..{table[-1][0] * 1e3:.2f} mV to output fall {table[0][1] * 1e3:.1f}.."
          f"{table[-1][1] * 1e3:.1f} mV, read noise at FD {params.amp_noise[GAIN_X8] * 1e3:.4f} mV", file=sys.stderr)
    return params, path


def same_condition():
    return all(chip.corner_number(a) == chip.corner_number(b) for a, b in
               (("vdd", "trim_vdd"), ("vddd", "trim_vddd"), ("temp", "trim_temp")))


# Transfer from the model
def conversions(vvp, params_path, name, code, swings, c_fd, gain=0):
    """Noiseless normal conversions (long ramp) at FD swings (V) at a gain code; returns the results in order."""
    jobs = [f"0 1 {gain} {code} {VRD_NOMINAL} {VRD_NOMINAL} {swing * c_fd * 1e15:.9g} 1" for swing in swings]
    return chip.run_model(vvp, name, params_path, jobs)


def unquantized(found, what):
    """The conversions' counts before the counter's quantization; a ramp without a crossing has none."""
    counts = [result["counts"] for result in found]
    if None in counts:
        raise chip.ChipError(f"{what}: a ramp of the model gave no crossing")
    return counts


def estimated_gain(vvp, params_path, name, code, c_fd, gain=0):
    """Codes a volt at FD from two noiseless conversions' unquantized counts, to aim the sweeps."""
    # inside any full scale the trim range can give
    low, high = 0.05 / (1 << gain), 0.25 / (1 << gain)
    first, second = unquantized(conversions(vvp, params_path, name, code, [low, high], c_fd, gain), name)
    return (second - first) / (high - low)


def first_code(vvp, params_path, name, code, c_fd, gain=0):
    """The first transition that the FD window reaches: code 1, or above the code at zero swing when an
    offset puts that code above 0 (a chip whose reset sample is clipped, for instance)."""
    zero = chip.model_code(conversions(vvp, params_path, f"{name}_zero", code, [0.0], c_fd, gain)[0])
    if zero >= transfer.FIRST:
        print(f"* model: {name}: code {zero} at zero swing; the end-point line starts at T({zero + 1})", file=sys.stderr)
    return max(transfer.FIRST, zero + 1), max(0, zero)


def aim(vvp, params_path, name, code, c_fd, gain=0):
    """(codes a volt, first transition, code at zero swing): what the sweeps of one code and gain aim at."""
    slope = estimated_gain(vvp, params_path, f"{name}_aim", code, c_fd, gain)
    return (slope,) + first_code(vvp, params_path, name, code, c_fd, gain)


def end_levels(vvp, params_path, name, code, c_fd, aimed=None):
    """(T(first) and T(1023) from fine sweeps around each end, first)."""
    gain, first, zero = aimed or aim(vvp, params_path, name, code, c_fd)
    levels = {}
    for k in (first, transfer.LAST):
        centre = (k - zero) / gain
        swings = [centre - 3 * LSB + n * FINE for n in range(6 * 16 + 1)]
        found = conversions(vvp, params_path, f"{name}_end{k}", code, swings, c_fd)
        codes = [chip.model_code(result) for result in found]
        levels.update(transfer.transition_levels(swings, codes, first=k, last=k))
    return levels, first


def sweep_levels(vvp, params_path, name, code, c_fd, aimed, gain=0):
    """(Every transition level from a sweep of half an LSB of the gain over the window, the first one)."""
    slope, first, zero = aimed
    lsb, coarse = LSB / (1 << gain), COARSE / (1 << gain)
    top = (transfer.LAST + 3 - zero) / slope
    swings = [-2 * lsb + n * coarse for n in range(int((top + 2 * lsb) / coarse) + 1)]
    print(f"* model: sweep of {len(swings)} noiseless conversions at trim code {code}, x{1 << gain}", file=sys.stderr)
    found = conversions(vvp, params_path, name, code, swings, c_fd, gain)
    return transfer.transition_levels(swings, [chip.model_code(result) for result in found], first=first), first


def t13_term(vvp, params_path, code, params):
    """Full scale by the trim's segment (reset at VRD_T, steps DELTA1 and DELTA2) against the
    end-point full scale, at the test condition and the trim code, noiseless (%)."""
    jobs = [f"1 0 0 {code} {VRD_T:.6f} {VRD_T - delta:.6f} 0 1" for delta in (DELTA1, DELTA2)]
    found = chip.run_model(vvp, "model_t13_segment", params_path, jobs)
    first, second = unquantized(found, "the trim's segment")
    gain = (second - first) / ((DELTA2 - DELTA1) * params.scalars["k_rd"])
    segment_fs = transfer.CODES / gain
    ends, first = end_levels(vvp, params_path, "model_t13", code, params.scalars["c_fd_f"])
    endpoint_fs = transfer.full_scale(ends, first=first)
    return (segment_fs / endpoint_fs - 1) * 100, [chip.model_code(r) for r in found]



def compared(measured, found, label):
    """(|model - transistors| in LSB, None), or (None, why) when either conversion overflowed or the
    transistor run gave no count: a code of 1023 on both sides says nothing of their agreement."""
    if measured["ovf"] or measured["counts"] is None or found["ovf"]:
        return None, (f"the {label} agreement conversion overflowed or gave no count (transistors "
                      f"{measured['code']}, OVF {int(measured['ovf'])}; model {chip.model_code(found)}, "
                      f"OVF {int(found['ovf'])}): no {label} agreement figures")
    return transfer.agreement_lsb(chip.model_code(found), measured["code"]), None

def main():
    try:
        vvp = chip.build_model()
        test_params, test_path = characterise("test", True)
        if same_condition():
            print("* model: the corner is the test condition; its runs serve both", file=sys.stderr)
            corner_params, corner_path = test_params, test_path
        else:
            corner_params, corner_path = characterise("corner", False)

        # the model's trim at the test condition: the shipped procedure, as on the tester
        result = trim.trim(chip.ModelChip(vvp, test_path, pairs=PAIRS), VRD_T, pairs=PAIRS)
        for one in result.trials:
            print(f"* model trim: code {one.code} gain {one.gain:.1f}/V against {result.target_gain:.1f}/V, "
                  f"{'kept' if one.kept else 'cleared'}", file=sys.stderr)
        code = result.code
        term, trim_codes = t13_term(vvp, test_path, code, test_params)

        # the figures at the corner
        c_fd = corner_params.scalars["c_fd_f"]
        aimed = aim(vvp, corner_path, "model_fs", code, c_fd)
        levels, first = sweep_levels(vvp, corner_path, "model_sweep", code, c_fd, aimed)
        ends, _ = end_levels(vvp, corner_path, "model_fs", code, c_fd, aimed)
        fs = transfer.full_scale(ends, first=first)
        worst, worst_code = transfer.inl(levels, first=first)
        untrimmed = transfer.full_scale(*end_levels(vvp, corner_path, "model_fs16", UNTRIMMED, c_fd))

        # the same at x8 with the x1 trim code, from one sweep
        aimed = aim(vvp, corner_path, "model_hg", code, c_fd, GAIN_X8)
        levels_hg, first_hg = sweep_levels(vvp, corner_path, "model_hg_sweep", code, c_fd, aimed, GAIN_X8)
        fs_hg = transfer.full_scale(levels_hg, first=first_hg)
        worst_hg, worst_code_hg = transfer.inl(levels_hg, first=first_hg)

        # agreement: two transistor conversions in one run at the model's trim code, the 100 mV step at
        # x1 and an eighth of its charge at x8, each FD step as measured given to the noisy model
        plan = [(0, chip.Q_100MV), (GAIN_X8, chip.Q_100MV / 8)]
        measured = chip.conversions("model_agree_conversion", code, plan)
        jobs = [f"0 0 {gain} {code} {VRD_NOMINAL} {VRD_NOMINAL} {one['dfd'] * c_fd * 1e15:.9g} 1"
                for (gain, _), one in zip(plan, measured)]
        found = chip.run_model(vvp, "model_agree", corner_path, jobs, noise=True, seed=11)
        (code_t, code_t_hg), (dfd, dfd_hg) = ([one[key] for one in measured] for key in ("code", "dfd"))
        code_m, code_m_hg = (chip.model_code(one) for one in found)
        # An overflowed conversion gives 1023 whatever its step, so it leaves nothing to compare: its
        # figures are left out and the row fails for want of them (at x1 as at x8).
        agree, void = compared(measured[0], found[0], "x1")
        agree_hg, hg_void = compared(measured[1], found[1], "x8")
        for reason in (void, hg_void):
            if reason:
                print(f"model bench: error: {reason}", file=sys.stderr)
    except (chip.ChipError, transfer.TransferError, trim.TrimError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1

    for name, curve_levels, curve_first in (("model_transfer.csv", levels, first),
                                            ("model_transfer_x8.csv", levels_hg, first_hg)):
        rows = ["code,fd_mv,inl_pct"] + [f"{k},{level * 1e3:.5f},{value:.5f}"
                                         for k, level, value in transfer.inl_curve(curve_levels, first=curve_first)]
        (pathlib.Path(chip.env("SIGNOFF_DIR")) / name).write_text("\n".join(rows) + "\n")
    print(f"* model: trim code {code}; INL worst at code {worst_code}; T13: trim conversions {trim_codes[0]} and "
          f"{trim_codes[1]}; agreement: model {code_m}, transistors {code_t} for an FD step of {dfd * 1e3:.3f} mV",
          file=sys.stderr)
    print(f"* model: x8 INL worst at code {worst_code_hg}; x8 agreement: model {code_m_hg}, transistors {code_t_hg} "
          f"for an FD step of {dfd_hg * 1e3:.3f} mV", file=sys.stderr)
    print(f"model_trim_code = {code}")
    print(f"fs_mv = {fs * 1e3:.5g}")
    print(f"fs_untrimmed_err_pct = {transfer.fs_error_pct(untrimmed):.4g}")
    print(f"fs_untrimmed_mv = {untrimmed * 1e3:.5g}")
    print(f"inl_pct = {abs(worst):.4g}")
    if not void:
        print(f"agree_lsb = {agree:.4g}")
        print(f"agree_model_code = {code_m}")
        print(f"agree_transistor_code = {code_t}")
    print(f"t13_term_pct = {term:.4g}")
    print(f"c_fd_ff = {c_fd * 1e15:.4g}")
    print(f"read_noise_model_mv = {corner_params.scalars['read_noise_v'] * 1e3:.4g}")
    print(f"hg_inl_pct = {abs(worst_hg):.4g}")
    if not hg_void:
        print(f"hg_agree_lsb = {agree_hg:.4g}")
        print(f"hg_agree_model_code = {code_m_hg}")
        print(f"hg_agree_transistor_code = {code_t_hg}")
    print(f"hg_fs_mv = {fs_hg * 1e3:.5g}")
    print(f"hg_read_noise_model_mv = {corner_params.amp_noise[GAIN_X8] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
