"""The transistor chip: conversions of the whole chain in ngspice."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from serlume.trim import ChipError  # noqa: E402

BENCHES = ROOT / "benches"
VVP = ROOT / "build" / "rtl" / "serlume_logic.vvp"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open|"
                   r"Too (few|many) parameters|no such vector|is not a valid", re.M)
T_CLK = 10e-9


def env(name):
    value = os.environ.get(name)
    if value is None:
        raise ChipError(f"${name} is not set: run this bench through signoff")
    return value


def corner_number(name):
    return float(env(f"SIGNOFF_{name.upper()}"))


def circuit_part(array=False):
    """chain.inc with its includes made absolute and the logic linked into the run folder. With array,
    the analog top's stand-in for the other columns gives way to the columns themselves (array_top())."""
    out = []
    for line in (BENCHES / "chain.inc").read_text().split("\n"):
        if re.match(r"(?i)^\.end\s*$", line):
            continue
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match:
            path = (BENCHES / match[1]).resolve()
            if not path.is_file():
                raise ChipError(f"chain.inc includes {match[1]}, which is missing")
            if path.name == "logic_cosim.inc":
                out.append(cosim_text(path))
                continue
            if array and path.name == "serlume_top.spice":
                path = array_top(path, env("SIGNOFF_NETLIST"), separate=array == "separate")
            line = f".include {path}"
        out.append(line)
    return "\n".join(out)


def cosim_text(path):
    """The d_cosim wrapper with its compiled logic linked into the run folder (ngspice lowers a path's case)."""
    if not VVP.is_file():
        raise ChipError(f"{VVP} is missing: run make first")
    folder = pathlib.Path(env("SIGNOFF_DIR"))
    link = folder / "logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    text = path.read_text()
    text, count = re.subn(r'sim_args\s*=\s*\[\s*"[^"]*"', 'sim_args=["./logic.vvp"', text)
    if count != 1:
        raise ChipError(f"{path.name} holds {count} d_cosim sim_args, not one")
    return text


# Probe look-up
# The extraction flattens the column, so a node's schematic path xpix.fd becomes the net xpix_fd,
# and signoff renames probes only in decks, for an instance at the deck's top. Every probe below
# the column is therefore looked up in the netlist that the run is given.
def spice_lines(path, seen=None):
    """The element and control lines of a SPICE file with its .include files in place, comments
    dropped, continuation lines joined and lower case, as ngspice reads them."""
    path = pathlib.Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise ChipError(f"probe look-up: {path} is missing")
    lines = []
    for raw in path.read_text().split("\n"):
        line = re.split(r"\s\$\s|;", raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        match = re.match(r"\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            lines += spice_lines(path.parent / match[1], seen)
            continue
        lines.append(line)
    return lines


def subcircuits(lines):
    """{name: (ports, element lines)} of every .subckt, and the top level's element lines under ''."""
    found, name = {"": ([], [])}, ""
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = ""
        elif not words[0].startswith("."):
            found[name][1].append(words)
    return found


def has_node(cell, node):
    ports, elements = cell
    return node in ports or any(node in (word for word in words[1:] if "=" not in word) for words in elements)


def resolve(cells, name, parts):
    cell = cells[name]
    if len(parts) == 1 and has_node(cell, parts[0]):
        return parts[0]
    instance = next((words for words in cell[1] if words[0] == parts[0]), None)
    if instance is not None and len(parts) > 1:
        inner = [word for word in instance[1:] if "=" not in word][-1]
        if inner in cells:
            below = resolve(cells, inner, parts[1:])
            return None if below is None else f"{parts[0]}.{below}"
    # Extracted and flattened: the hierarchy below this cell is joined by '_'
    flat = "_".join(parts)
    return flat if has_node(cell, flat) else None


def probe_name(path, netlist, circuit=None):
    """ngspice's name for the node at schematic path `path` (as 'xa.xcol.xpix.fd', from the deck's
    top in benches/chain.inc) in the chain with the cells of `netlist`: 'xa.xcol.xpix.fd' on the
    schematic, 'xa.xcol.xpix_fd' on the extraction. A node that neither has is a ChipError."""
    circuit = BENCHES / "chain.inc" if circuit is None else circuit
    cells = subcircuits(spice_lines(netlist) + spice_lines(circuit))
    parts = path.lower().split(".")
    name = resolve(cells, "", parts)
    if name is None:
        raise ChipError(f"probe v({path}): no such node in the chain with the cells of {netlist} "
                        f"(looked for the schematic path and for its extracted name, the path below "
                        f"the drawn cell joined by '_')")
    return name


def probe(path):
    """probe_name() in the netlist of this run ($SIGNOFF_NETLIST)."""
    return probe_name(path, env("SIGNOFF_NETLIST"))


def probe_name_in(path, circuit):
    """probe_name() for a deck of the given circuit text in the netlist of this run."""
    file = pathlib.Path(env("SIGNOFF_DIR")) / "probe_circuit.sp"
    file.write_text(circuit + "\n")
    return probe_name(path, env("SIGNOFF_NETLIST"), file)


# The array
# The analog top stands for the 39 other columns that share the ramp and the bias lines with a lumped
# copy of their comparators and sinks (cells/other_columns.spice). The trim bench puts the columns
# themselves in its place: the column of the run's netlist as 39 identical copies in parallel, each kit
# device with m=39 and each MIM repeated 39 times, with 39 column lines, CMP wires and photodiodes. On
# the shared lines this is the same circuit as 39 separate copies while their devices and charges are
# alike (no mismatch), at a tenth of the CPU time (make array-separate runs the separate copies).
OTHER_COLUMNS = 39
# With the other columns in place, dynamic gmin stepping at the configuration's factor of 3 found no
# operating point at ss_cold, and ngspice's transient fallback left the trim DAC's reference unsettled,
# so that the ramp stalled. No one factor served every corner (10 failed at ss_hot, 2 at both), so an
# array deck whose operating point falls back to the transient runs again at the next factor, a count
# of three in all.
ARRAY_GMIN_FACTORS = (10, 5, 20)
OP_FALLBACK = "source stepping failed"
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number with its scale suffix ('2p', '3.5e-17', '1meg'); anything else is a ChipError."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise ChipError(f"{text!r} is not a number")
    return float(match[1]) * SI.get(match[2], 1.0)


def parallel_copies(lines, name, n):
    """Subcircuit `name` of `lines` (as spice_lines() gives them) and the subcircuits below it as n
    identical copies in parallel, named NAME_xN: each kit MOSFET's m times n, each MIM repeated n
    times, each plain capacitor times n. Any other element is a ChipError, as is a missing subcircuit."""
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = [words]
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            cells[current].append(words)
    if name not in cells:
        raise ChipError(f"parallel copies: no subcircuit {name}")
    out, todo, done = [], [name], set()
    while todo:
        cell = todo.pop()
        if cell in done:
            continue
        done.add(cell)
        header, *body = cells[cell]
        out.append(" ".join([".subckt", f"{cell}_x{n}"] + header[2:]))
        for words in body:
            kind = words[0][0]
            model = [word for word in words[1:] if "=" not in word][-1]
            if kind == "x" and model in KIT_DEVICES:
                m = next((spice_number(word[2:]) for word in words if word.startswith("m=")), 1.0)
                out.append(" ".join([word for word in words if not word.startswith("m=")] + [f"m={m * n:g}"]))
            elif kind == "x" and model == "cap_cmim":
                out += [" ".join([f"{words[0]}_{k}"] + words[1:]) for k in range(n)]
            elif kind == "x" and model in cells:
                todo.append(model)
                at = len(words) - 1 - words[::-1].index(model)
                out.append(" ".join(words[:at] + [f"{model}_x{n}"] + words[at + 1:]))
            elif kind == "c" and len(words) >= 4:
                out.append(" ".join(words[:3] + [f"{spice_number(words[3]) * n:g}"] + words[4:]))
            else:
                raise ChipError(f"parallel copies of {name}: {' '.join(words)[:60]} is not a kit MOSFET, a MIM, a "
                                f"capacitor or a subcircuit of the netlist")
        out.append(f".ends {cell}_x{n}")
    return "\n".join(out)


def array_top(path, netlist, n=OTHER_COLUMNS, separate=False):
    """The analog top at `path` with its stand-in for the other columns (instance xoth) replaced by n copies
    of its own column (instance xcol, the netlist's cell) in parallel, each copy with the top's loads on
    COL and CMP and a dark photodiode; written into $SIGNOFF_DIR, whose path it returns. With separate,
    n separate instances of the column, each with its own loads and photodiode (ten times the CPU time)."""
    text = path.read_text()
    text = re.sub(r"(?im)^\.include\s+(\S+)", lambda m: f".include {(path.parent / m[1]).resolve()}", text)
    joined = re.sub(r"\n\+", " ", text)
    column = re.findall(r"(?im)^xcol\s.*$", joined)
    stand_in = re.findall(r"(?im)^xoth\s.*$", text)
    if len(column) != 1 or len(stand_in) != 1:
        raise ChipError(f"{path.name} holds {len(column)} column instances xcol and {len(stand_in)} stand-ins "
                        f"xoth, not one each")
    words = column[0].split()
    own = {"PD": "pd_other", "COL": "col_other", "CMP": "cmp_other"}
    if any(net not in words for net in own) or words[-1] != "column":
        raise ChipError(f"{path.name}: xcol is not the column with its own PD, COL and CMP")
    loads = [line.split() for line in joined.split("\n") if re.match(r"(?i)^c\w*\s+(COL|CMP)\s+VSS\s", line)]
    if len(loads) != 2:
        raise ChipError(f"{path.name} holds {len(loads)} loads on COL and CMP, not 2")
    if separate:
        array = []
        for k in range(n):
            nets = {net: f"{name}{k}" for net, name in own.items()}
            array += [" ".join([f"xother{k}"] + [nets.get(word, word) for word in words[1:]])]
            array += [f"{load[0]}_other{k} {nets[load[1]]} VSS {load[3]}" for load in loads]
            array += [f"xpd_other{k} {nets['PD']} TX VSS pd_model iph={{qoth/1u}} texp=1u tstart=600n"]
    else:
        array = [" ".join(["xother"] + [own.get(word, word) for word in words[1:-1]] + [f"column_x{n}"])]
        array += [f"{load[0]}_other {own[load[1]]} VSS {spice_number(load[3]) * n:g}" for load in loads]
        array += [f"xpd_other{k} pd_other TX VSS pd_model iph={{qoth/1u}} texp=1u tstart=600n" for k in range(n)]
        text += "\n" + parallel_copies(spice_lines(netlist), "column", n) + "\n"
    text = text.replace(stand_in[0], "* the other columns themselves (benches/chip.py, array_top)\n" + "\n".join(array))
    out = pathlib.Path(env("SIGNOFF_DIR")) / "array_top.spice"
    out.write_text(f"* {path.name} with the other columns in place of their stand-in (benches/chip.py)\n" + text)
    return out


def bits(code):
    return " ".join(f"t{bit}={(code >> bit) & 1}" for bit in range(5))


def run_text(name, text):
    """Run one deck's text as NAME.sp in $SIGNOFF_DIR, its log in NAME.log; returns ngspice's output.
    Any ngspice error or a non-zero exit is a ChipError."""
    folder = pathlib.Path(env("SIGNOFF_DIR"))
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = folder / f"{name}.log"
    output = done.stdout + done.stderr
    log.write_text(output)
    found = ERROR.search(output)
    if done.returncode != 0 or found:
        # name the whole line of the first error, not the word that matched
        what = output[found.start():].strip().split("\n")[0] if found else f"exit {done.returncode}"
        raise ChipError(f"ngspice failed in {name} ({what}); see {log}")
    return done.stdout


def condition_lines(at_trim_condition):
    """The production test condition on the corner's own process (trim_vdd, trim_vddd, trim_temp),
    or nothing: the header holds the corner's own."""
    if not at_trim_condition:
        return []
    return [f".temp {corner_number('trim_temp')}",
            f".param vdd={corner_number('trim_vdd')} vddd={corner_number('trim_vddd')}"]


def run_circuit(name, title, circuit, control, at_trim_condition=False):
    """Write and run one deck of the given circuit text under the header and the netlist; returns
    the lines that the control section printed with 'chip:'."""
    lines = [f"* {name}: {title} at {env('SIGNOFF_CORNER')}", f".include {env('SIGNOFF_HEADER')}",
             f".include {env('SIGNOFF_NETLIST')}", circuit] + condition_lines(at_trim_condition)
    lines += [".control", control, ".endc", ".end"]
    stdout = run_text(name, "\n".join(lines) + "\n")
    return [line[5:].strip() for line in stdout.split("\n") if line.startswith("chip:")]


def run_deck(name, params, control, at_trim_condition=False, extra_circuit="", array=False):
    """Write and run one conversion deck; returns the lines that the control section printed with 'chip:'.
    With array, the deck runs at the gmin stepping factors of ARRAY_GMIN_FACTORS in turn until its
    operating point is found by stepping, not by the transient fallback; none found is a ChipError."""
    circuit = circuit_part(array) + "\n" + ".param " + " ".join(f"{key}={value}" for key, value in params.items())
    circuit += "\n" + extra_circuit
    if not array:
        return run_circuit(name, "Serlume conversion bench (benches/chip.py)", circuit, control, at_trim_condition)
    folder = pathlib.Path(env("SIGNOFF_DIR"))
    for attempt, factor in enumerate(ARRAY_GMIN_FACTORS):
        tag = name if attempt == 0 else f"{name}_gmin{factor}"
        try:
            lines = run_circuit(tag, "Serlume conversion bench (benches/chip.py)", circuit,
                                f"option gminfactor={factor}\n{control}", at_trim_condition)
        except ChipError:
            if OP_FALLBACK not in (folder / f"{tag}.log").read_text():
                raise
            continue
        if OP_FALLBACK not in (folder / f"{tag}.log").read_text():
            return lines
    raise ChipError(f"{name}: no operating point by gmin stepping at factors {ARRAY_GMIN_FACTORS}; see {folder / tag}.log")


def measure_conversion(index, vddd, rise=1):
    """Control lines that read the conversion ending at DONE's rise number `rise` of the current tran into a
    'chip:' line numbered index. Each conversion has measures of its own names: a failed measure keeps an
    old value, so none is reused. No vector takes a node's name: v(code1) would read a vector code1."""
    half = vddd / 2
    rows = [f"meas tran t_done{index} when v(done)={half} rise={rise}",
            f"let t_read{index} = t_done{index} + 20n",
            f"let t_stop{index} = t_done{index} + 120n"]
    # each output's mean over 100 ns after DONE (the result register holds): a window, since a
    # 'find ... at=' on one instant failed on a stable line in one run
    window = f"from=$&t_read{index} to=$&t_stop{index}"
    for bit in range(10):
        rows.append(f"meas tran b{bit}_{index} avg v(code{bit}) {window}")
    rows += [f"meas tran neg{index} avg v(neg) {window}", f"meas tran ovf{index} avg v(ovf) {window}"]
    code = " + ".join(f"{1 << bit}*(b{bit}_{index} gt {half})" for bit in range(10))
    rows += [f"let result{index} = {code}", f"let neg_{index} = neg{index} gt {half}", f"let ovf_{index} = ovf{index} gt {half}",
             f'echo "chip: conversion {index} code $&result{index} neg $&neg_{index} ovf $&ovf_{index} done $&t_done{index}"']
    return rows


def parse(lines, what):
    found = {}
    for line in lines:
        words = line.split()
        if words[:1] == ["conversion"]:
            found[int(words[1])] = {key: float(value) for key, value in zip(words[2::2], words[3::2])}
    if not found:
        raise ChipError(f"{what}: ngspice printed no conversion result")
    return found


def code_of(result):
    """code = N_signal - N_reset as the counter gives it, with its clamps as signs."""
    if result["neg"] > 0.5 and result["code"] == 0:
        return -1  # below zero: the clamp hides how far
    return int(round(result["code"]))


# Conversions in sequence
SYNC_SAMPLE = 8      # counts from a ramp's release to the synchroniser's last sample in its blanking
PERIOD = 7.0e-6      # START to START: the 660 counts of a short conversion at x8 and the idle between
T_START = 100e-9     # the first START (benches/chain.inc)
Q_100MV = 0.65e-15   # photo charge of about 100 mV on the drawn FD


def sequence_control(conversions, vdd, vddd, fd, power=False, last_counts_only=False):
    """Control lines that run the conversions [(gain code, photo charge in C), ...] in one transient
    and print one 'chip: conversion K ...' line each: the code at DONE, the real-valued count
    N_signal - N_reset from the two ramps' releases and CMP trips (none where CMP never rises), and
    the FD step over the TX pulse. With power, each conversion's mean VDDA and VDDD power from its
    START to its DONE. With last_counts_only, the run ends 4.7 us into the last conversion, past
    a dark signal ramp's trip, and that conversion gives no code."""
    count = len(conversions)
    half = vddd / 2
    stop = T_START + (count - 1) * PERIOD + (4.7e-6 if last_counts_only else 7.0e-6)
    # gain pins: each conversion's code set in the idle time 100 ns before its START
    levels = {0: [], 1: []}
    for k, (gain, _) in enumerate(conversions):
        t = max(0.0, T_START + k * PERIOD - 100e-9)
        for bit in (0, 1):
            level = ((gain >> bit) & 1) * vddd
            levels[bit] += [f"{t:.6g}", f"{level:.6g}", f"{t + 0.2e-9:.6g}", f"{level:.6g}"] if k else ["0", f"{level:.6g}"]
    lines = [f"alter VG{bit} pwl = [ {' '.join(levels[bit])} ]" for bit in (0, 1)]
    lines += [f"save v(done) v(neg) v(ovf) v(tx) v(cmp) v(ramp_rst) v(start) i(va) i(vd) i(v.xa.voth) v({fd}) "
              + " ".join(f"v(code{bit})" for bit in range(10)),
              f"tran 2n {stop:.6g}"]
    for k in range(1, count + 1):
        lines += [f"* conversion {k}",
                  # its TX pulse is TX's (k + 1)-th: the first is the shutter, during the first reset
                  f"meas tran t_tx_on{k} when v(tx)={vdd / 2} rise={k + 1}",
                  f"meas tran t_tx_off{k} when v(tx)={vdd / 2} fall={k + 1}",
                  f"let t_fd_reset{k} = t_tx_on{k} - 100n",
                  f"let t_fd_signal{k} = t_tx_off{k} + 500n",
                  f"meas tran fd_reset{k} find v({fd}) at=$&t_fd_reset{k}",
                  f"meas tran fd_signal{k} find v({fd}) at=$&t_fd_signal{k}",
                  f"let dfd{k} = fd_reset{k} - fd_signal{k}",
                  f"meas tran t_rel_a{k} when v(ramp_rst)={half} fall={2 * k - 1}",
                  f"meas tran t_rel_b{k} when v(ramp_rst)={half} fall={2 * k}",
                  # CMP where the synchroniser takes its last sample inside each ramp's blanking
                  f"let t_sync_a{k} = t_rel_a{k} + {SYNC_SAMPLE * T_CLK:.6g}",
                  f"let t_sync_b{k} = t_rel_b{k} + {SYNC_SAMPLE * T_CLK:.6g}",
                  f"meas tran cmp_sync_a{k} find v(cmp) at=$&t_sync_a{k}",
                  f"meas tran cmp_sync_b{k} find v(cmp) at=$&t_sync_b{k}",
                  f"let clear{k} = (cmp_sync_a{k} lt {half}) * (cmp_sync_b{k} lt {half})",
                  # a signal ramp that never crosses leaves no count (its CMP stays low to the ramp's end);
                  # a last conversion cut short (last_counts_only) ends with the run
                  (f"let t_end{k} = {stop:.6g}" if last_counts_only and k == count
                   else f"meas tran t_end{k} when v(ramp_rst)={half} rise={2 * k}"),
                  f"meas tran cmp_top{k} max v(cmp) from=$&t_rel_b{k} to=$&t_end{k}",
                  # a reset ramp whose CMP is still high at that sample has lost its reset crossing
                  f"let landing{k} = -1e9",
                  f"let counts{k} = -1e9",
                  f"let cleared{k} = -1e9",
                  f"if cmp_sync_a{k} < {half}",
                  f"  meas tran t_trip_a{k} when v(cmp)={half} rise=1 from=$&t_sync_a{k} to=$&t_rel_b{k}",
                  f"  let landing{k} = (t_trip_a{k} - t_rel_a{k}) / 10n",
                  # CMP's last fall before that sample, from the release, where CMP was high in AZ's
                  # last counts
                  f"  let t_az_a{k} = t_rel_a{k} - 100n",
                  f"  meas tran cmp_az_a{k} find v(cmp) at=$&t_az_a{k}",
                  f"  if cmp_az_a{k} > {half}",
                  f"    meas tran t_clear_a{k} when v(cmp)={half} fall=LAST from=$&t_az_a{k} to=$&t_sync_a{k}",
                  f"    let cleared{k} = (t_clear_a{k} - t_rel_a{k}) / 10n",
                  "  end",
                  f"  if cmp_top{k} > {half}",
                  f"    meas tran t_trip_b{k} when v(cmp)={half} rise=1 from=$&t_rel_b{k} to=$&t_end{k}",
                  f"    let counts{k} = ((t_trip_b{k} - t_rel_b{k}) - (t_trip_a{k} - t_rel_a{k})) / 10n",
                  "  end",
                  "end",
                  f'echo "chip: step {k} dfd $&dfd{k} counts $&counts{k} landing $&landing{k} clear $&clear{k} '
                  f'cleared $&cleared{k}"']
        if power:
            # the stand-in for the other columns draws from VDDA through its own branch, left out
            lines += [f"meas tran t_begin{k} when v(start)={half} rise={k}",
                      f"meas tran t_end_p{k} when v(done)={half} rise={k}",
                      f"meas tran i_a{k} avg i(va) from=$&t_begin{k} to=$&t_end_p{k}",
                      f"meas tran i_o{k} avg i(v.xa.voth) from=$&t_begin{k} to=$&t_end_p{k}",
                      f"meas tran i_d{k} avg i(vd) from=$&t_begin{k} to=$&t_end_p{k}",
                      f"let p_w{k} = -({vdd})*(i_a{k} + i_o{k}) - ({vddd})*i_d{k}",
                      f'echo "chip: power {k} $&p_w{k}"']
        if not (last_counts_only and k == count):
            lines += measure_conversion(k, vddd, rise=k)
    return lines, stop


def conversions(name, code, plan, power=False, last_counts_only=False, array=False, others=None):
    """Conversions at the corner's own supplies and temperature, trim code `code`, one after another
    in one transient: plan = [(gain code, photo charge in C), ...]. Each conversion's photo charge is
    collected in the microsecond before the START that precedes its TX. Returns one dict each: code
    (the counter's, with its clamps as signs), ovf, dfd (V), counts (None where CMP never rose in
    the signal ramp, or was still high at the synchroniser's last sample of the reset ramp's
    blanking), landing (counts from the reset ramp's release to its CMP rise, None in the latter
    case), clear (CMP low at that sample in both ramps), cleared (counts from the reset ramp's
    release to CMP's last fall before that sample, None where CMP did not fall) and, with power,
    power_w. With array, the other columns are the run's column itself (array_top()), and others gives
    the photo charge of each of them for each conversion of the plan (dark where it is None)."""
    others = [0.0] * len(plan) if others is None else list(others)
    if len(others) != len(plan) or (any(others) and not array):
        raise ChipError(f"the conversions {name}: the other columns' charges {others} do not match the plan, or "
                        f"there are no other columns (array)")
    vdd, vddd = corner_number("vdd"), corner_number("vddd")
    fd = probe("xa.xcol.xpix.fd")
    control, _ = sequence_control(plan, vdd, vddd, fd, power, last_counts_only)
    params = {"trim_mode": 0, "long": 0, "qph": plan[0][1], "tstart2": T_START + PERIOD}
    params |= dict(word.split("=") for word in bits(code).split())
    if array:
        params["qoth"] = others[0]
    extra = [f"IPH{k} xpd.w 0 PULSE(0 {charge / 1e-6:.6g} {T_START + k * PERIOD - 1.2e-6:.6g} 1n 1n 1u 1)"
             for k, (_, charge) in enumerate(plan) if k and charge]
    extra += [f"IPHO{k}_{j} xa.xpd_other{j}.w 0 PULSE(0 {charge / 1e-6:.6g} {T_START + k * PERIOD - 1.2e-6:.6g} 1n 1n 1u 1)"
              for k, charge in enumerate(others) if k and charge for j in range(OTHER_COLUMNS)]
    extra = "\n".join(extra)
    lines = run_deck(name, params, "\n".join(control), extra_circuit=extra, array=array)
    found = parse(lines, f"the conversions {name}") if len(plan) > 1 or not last_counts_only else {}
    steps = {int(words[1]): words for words in (line.split() for line in lines) if words[0] == "step"}
    powers = {int(words[1]): float(words[2]) for words in (line.split() for line in lines) if words[0] == "power"}
    results = []
    for k in range(1, len(plan) + 1):
        coded = not (last_counts_only and k == len(plan))
        if (coded and k not in found) or k not in steps or (power and k not in powers):
            raise ChipError(f"the conversions {name}: conversion {k} printed no result")
        counts, landing = float(steps[k][5]), float(steps[k][7])
        result = {"code": code_of(found[k]) if coded else None, "ovf": coded and found[k]["ovf"] > 0.5,
                  "dfd": float(steps[k][3]), "counts": None if counts < -1e8 else counts,
                  "landing": None if landing < -1e8 else landing, "clear": float(steps[k][9]) > 0.5,
                  "cleared": None if float(steps[k][11]) < -1e8 else float(steps[k][11])}
        if power:
            result["power_w"] = powers[k]
        results.append(result)
    return results


def scene_figures(alone, flat, dark):
    """Figures of this column's x1 conversions in three scenes (conversions() results): alone, about 100 mV
    here with the other columns dark; flat, the same charge in every column; dark, every column dark.
    Codes for 100 mV are code x 0.100 V / the FD step over TX. The flat field's change from the lone
    conversion is taken from the crossings' counts (N_signal - N_reset before the counter's rounding),
    each for 100 mV, so that a code's rounding does not enter it. The dark frame's result from the
    crossings is set against the pixel's own dark FD step at this column's FD-to-count gain (alone's
    crossings' count over its FD step). A conversion without a crossing count, or a lit FD step outside
    100 +- 10 mV, is a ChipError."""
    for name, one in (("100 mV", alone), ("flat field", flat), ("dark frame", dark)):
        if one.get("counts") is None or one.get("code") is None:
            raise ChipError(f"the {name} conversion gave no code or no crossing count (a reset sample lost to "
                            f"the blanking, or no crossing in the signal ramp)")
    for name, one in (("100 mV", alone), ("flat field", flat)):
        if not 0.090 <= one["dfd"] <= 0.110:
            raise ChipError(f"the FD step of the {name} conversion is {one['dfd'] * 1e3:.2f} mV, outside 100 +- 10 mV")
    shift = (flat["counts"] / flat["dfd"] - alone["counts"] / alone["dfd"]) * 0.100
    own = dark["dfd"] * alone["counts"] / alone["dfd"]
    return {"code_100mv": alone["code"] * 0.100 / alone["dfd"], "flat_code_100mv": flat["code"] * 0.100 / flat["dfd"],
            "flat_less_alone_counts": shift,
            "dark_own_step_lsb": own, "dark_less_own_lsb": dark["counts"] - own, "dark_neg": int(dark["code"] < 0)}


def step_conversion(name, code):
    """One conversion of the photo charge at x1, trim code `code`: its code and FD step (V)."""
    result = conversions(name, code, [(0, Q_100MV)])[0]
    return result["code"], result["dfd"]


class SpiceChip:
    """The trim procedure's chip: a transistor bench at the production test condition."""

    def __init__(self, tstop=6.3e-6, array=False):
        self.tstop, self.trials, self.array = tstop, 0, array

    def trial(self, code, vrd_t, delta1, delta2):
        """Two trim conversions in one transient (d_cosim's logic runs once a deck): the second reset
        lower by delta1, then by delta2; the tester moves VRD_T between the conversions."""
        self.trials += 1
        vddd = corner_number("trim_vddd")
        second = self.tstop  # the second START, after the first conversion's DONE
        control = ["save v(done) v(neg) v(ovf) " + " ".join(f"v(code{bit})" for bit in range(10)), f"tran 2n {2 * self.tstop}"]
        control += measure_conversion(1, vddd, rise=1) + measure_conversion(2, vddd, rise=2)
        params = {"trim_mode": 1, "long": 0, "vrd_hi": vrd_t, "vrd_lo": vrd_t - delta1, "vrd_lo2": vrd_t - delta2,
                  "qph": 0, "tstart2": second, "tstop": 2 * self.tstop}
        params |= dict(word.split("=") for word in bits(code).split())
        if self.array:
            params["qoth"] = 0  # every column converts the trim's two reset levels on VRD_PIX, dark
        found = parse(run_deck(f"trim_trial{self.trials}_code{code}", params, "\n".join(control), at_trim_condition=True,
                               array=self.array),
                      f"trim trial at code {code}")
        if set(found) != {1, 2}:
            raise ChipError(f"trim trial at code {code}: {len(found)} of 2 conversions gave a code")
        first, second = (code_of(found[k]) for k in (1, 2))
        print(f"* trim trial code {code}: delta {delta1 * 1e3:.1f} mV -> {first}, {delta2 * 1e3:.1f} mV -> {second}", file=sys.stderr)
        return first, second


# The column's noise deck
GAIN_LINE = re.compile(r"(?m)^\.param gain=0 amp_rst=1$")


def noise_run(name, gain, trim_condition=False, extra_circuit="", extra_control=""):
    """benches/noise.sp's circuit at a column gain (0..3 for x1..x8) with extra_circuit added, and its
    control section with extra_control run after it; the nodes below the column (xcol....) looked up
    in this run's netlist. Returns the lines printed as 'name = number' by the deck and by
    serlume.cdsnoise, which integrates the spectra into the CDS-weighted read noise at FD."""
    text = (BENCHES / "noise.sp").read_text()
    text, count = GAIN_LINE.subn(f".param gain={gain} amp_rst=1", text)
    if count != 1:
        raise ChipError(f"noise.sp holds {count} lines '.param gain=0 amp_rst=1', not one")
    body = []
    for line in text.split("\n")[1:]:
        if re.match(r"(?i)^\.end\s*$", line):
            continue
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match:
            path = (BENCHES / match[1]).resolve()
            if path.name == "bias.spice":
                continue  # the netlist holds the bias cell
            line = f".include {path}"
        body.append(line)
    body = "\n".join(body).replace("noise_out.txt", f"noise_out_{name}.txt").replace("gain.txt", f"gain_{name}.txt")
    circuit, control = re.split(r"(?im)^\.control\s*$", body, maxsplit=1)
    control = re.split(r"(?im)^\.endc\s*$", control, maxsplit=1)[0] + "\n" + extra_control
    for path in sorted(set(re.findall(r"\b(xcol\.[\w.]+)", control + extra_circuit))):
        name_here = probe_name_in(path, circuit)
        control = re.sub(rf"\b{re.escape(path)}\b", name_here, control)
        extra_circuit = re.sub(rf"\b{re.escape(path)}\b", name_here, extra_circuit)
    circuit += "\n" + extra_circuit
    folder = pathlib.Path(env("SIGNOFF_DIR"))
    lines = [f"* {name}: the column's noise deck (benches/noise.sp) at gain code {gain}, {env('SIGNOFF_CORNER')}",
             f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}", circuit]
    lines += condition_lines(trim_condition) + [".control", control, ".endc", ".end"]
    stdout = run_text(name, "\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, "-m", "serlume.cdsnoise", "--psd", str(folder / f"noise_out_{name}.txt"),
                           "--gain", str(folder / f"gain_{name}.txt"), "--timing", str(ROOT / "rtl" / "sequencer.sv"),
                           "--flo", "1", "--fhi", "1e9", "--fhi", "1e10"] + (["--amplified"] if gain else []),
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not re.search(r"^read_noise_mv = \S+$", done.stdout, re.M):
        raise ChipError(f"serlume.cdsnoise failed on {name}: {done.stderr.strip()[:200]}")
    return [line for line in (stdout + done.stdout).split("\n") if re.match(r"^\w+ = \S+$", line)]


def figure(lines, key, what):
    """The number printed as 'key = number' in lines; a missing or garbled one is a ChipError."""
    found = [line.split(" = ", 1)[1] for line in lines if line.split(" = ", 1)[0] == key]
    if len(found) != 1:
        raise ChipError(f"{what} printed {key} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise ChipError(f"{what} printed {key} = {found[0]!r}, not a number") from None


# The chain model in Icarus
MODEL_SOURCES = ["model/serlume_chain.sv", "model/serlume_model_tb.sv", "rtl/counter.sv", "rtl/sequencer.sv",
                 "rtl/serlume_logic_core.sv"]
MODEL_LINE = re.compile(r"^conversion (\d+) code (\d+) neg (\d) ovf (\d) counts (\S+)$")


def build_model():
    """The chain model and its testbench, compiled into $SIGNOFF_DIR; returns the compiled file."""
    out = pathlib.Path(env("SIGNOFF_DIR")) / "serlume_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out)] + [str(ROOT / name) for name in MODEL_SOURCES],
                          capture_output=True, text=True)
    problems = [line for line in (done.stdout + done.stderr).split("\n") if line.strip() and "timescale" not in line]
    if done.returncode != 0 or problems:
        raise ChipError(f"the chain model does not compile: {' '.join(problems)[:300]}")
    return out


def run_model(vvp, name, params, jobs, noise=False, seed=1):
    """Run the chain model on job lines (mode long gain trim_code vrd vrd_t q_fC repeats) in $SIGNOFF_DIR.
    Returns one dict a conversion: code, neg, ovf and counts (N_signal - N_reset before quantization)."""
    folder = pathlib.Path(env("SIGNOFF_DIR"))
    (folder / f"{name}.jobs").write_text("\n".join(jobs) + "\n")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+jobs={name}.jobs", f"+noise={int(noise)}",
                           f"+seed={seed}"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    fatal = [line for line in (done.stdout + done.stderr).split("\n") if "FATAL" in line or "rror" in line]
    if done.returncode != 0 or fatal:
        raise ChipError(f"the chain model failed in {name}: {(fatal or ['exit %d' % done.returncode])[0].strip()}")
    found = []
    for line in done.stdout.split("\n"):
        match = MODEL_LINE.match(line.strip())
        if match:
            counts = float(match[5])
            found.append({"code": int(match[2]), "neg": int(match[3]), "ovf": int(match[4]),
                          "counts": counts if counts > -1e8 else None})
    expected = sum(int(job.split()[7]) for job in jobs if job.strip() and not job.startswith("#"))
    if len(found) != expected:
        raise ChipError(f"the chain model gave {len(found)} of {expected} conversions in {name}")
    return found


def model_code(result):
    """code = N_signal - N_reset with the counter's clamps as signs, as code_of() for the transistors."""
    return -1 if result["neg"] and result["code"] == 0 else result["code"]


class ModelChip:
    """The trim procedure's chip on the chain model at the production test condition: the noisy
    model (read noise, and the kTC of each of a trim conversion's two resets). A trial's pairs run
    in one model run, from a seed of their own."""

    def __init__(self, vvp, params, pairs=1024, seed=1):
        self.vvp, self.params, self.pairs, self.seed = vvp, params, pairs, seed
        self.queue, self.queued_code, self.trials = [], None, 0

    def trial(self, code, vrd_t, delta1, delta2):
        if not self.queue or self.queued_code != (code, vrd_t, delta1, delta2):
            self.trials += 1
            jobs = []
            for _ in range(self.pairs):
                jobs += [f"1 0 0 {code} {vrd_t:.6f} {vrd_t - delta1:.6f} 0 1",
                         f"1 0 0 {code} {vrd_t:.6f} {vrd_t - delta2:.6f} 0 1"]
            found = run_model(self.vvp, f"model_trim{self.trials}_code{code}", self.params, jobs, noise=True,
                              seed=self.seed + 7919 * self.trials)
            codes = [model_code(result) for result in found]
            self.queue = list(zip(codes[0::2], codes[1::2]))
            self.queued_code = (code, vrd_t, delta1, delta2)
            mean = sum(b - a for a, b in self.queue) / len(self.queue)
            print(f"* model trim trial code {code}: {self.pairs} pairs, mean difference {mean:.2f} codes", file=sys.stderr)
        return self.queue.pop(0)
