"""dark_settle bench: the dark code against the settle after TX."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LOGIC = {"settle60": ROOT / "build/rtl/serlume_logic.vvp",
         "settle120": ROOT / "build/rtl/serlume_logic_settle.vvp"}


def fail(message):
    print(f"dark_settle: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set (run through signoff)")
    return value


def inline(path, vvp_link):
    """A bench file's text with its includes made whole, the d_cosim file pointing at vvp_link."""
    out = []
    for line in path.read_text().splitlines():
        found = re.match(r"\.include\s+(\S+)", line, re.I)
        if found:
            target = (path.parent / found.group(1)).resolve()
            if target.parent == BENCHES:
                out.append(inline(target, vvp_link))
            else:
                out.append(f".include {target}")
            continue
        if "sim_args" in line:
            line, count = re.subn(r'sim_args\s*=\s*\[\s*"[^"]*"', f'sim_args=["./{vvp_link}"', line)
            if count != 1:
                fail(f"{path.name}: no d_cosim sim_args to point at the logic")
        if re.match(r"\.end\s*$", line, re.I):
            continue
        out.append(line)
    return "\n".join(out)


def run(name, folder, deck):
    vvp = LOGIC[name]
    if not vvp.is_file():
        fail(f"{vvp} missing: run rtl/build.sh")
    link = folder / f"{name}.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    body = inline(BENCHES / deck, f"{name}.vvp")
    if name == "settle120":
        # the signal ramp starts 60 counts later; the run ends 70 counts later
        found = re.findall(r"^tran 2n ([\d.]+)u$", body, flags=re.M)
        if len(found) != 1:
            fail(f"{deck}: {len(found)} transient lines 'tran 2n ...u', not one")
        body = re.sub(r"^tran 2n [\d.]+u$", f"tran 2n {float(found[0]) + 0.7:g}u", body, flags=re.M)
    deck = [f"* dark_settle: dark conversion, {name}, at {env('SIGNOFF_CORNER')}",
            f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}",
            body, ".end", ""]
    (folder / f"{name}.sp").write_text("\n".join(deck))
    print(f"dark_settle: running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=3600)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    errors = [l for l in (done.stdout + done.stderr).splitlines() if re.search(r"\berror\b", l, re.I)]
    if done.returncode != 0 or errors:
        fail(f"ngspice failed in {name} ({errors[0] if errors else f'exit {done.returncode}'}); see {log}")
    found = re.findall(r"^offset_lsb = (\S+)$", done.stdout, re.M)
    if len(found) != 1:
        fail(f"{name}: no dark offset printed; see {log}")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default="dark.sp", help="the dark deck in benches/ (dark_hg.sp: gain x8)")
    args = parser.parse_args()
    folder = pathlib.Path(env("SIGNOFF_DIR"))
    short = run("settle60", folder, args.deck)
    long = run("settle120", folder, args.deck)
    print(f"dark_offset_settle60_lsb = {short:.4f}")
    print(f"dark_offset_settle120_lsb = {long:.4f}")
    print(f"dark_settle_shift_lsb = {abs(long - short):.4f}")


if __name__ == "__main__":
    main()
