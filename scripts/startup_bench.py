#!/usr/bin/env python3
"""Start-up benches of the keyram macro: uniqueness and reproducibility with margining."""

import argparse
import os
import re
import subprocess
import sys

import startup_stats as stats

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BODY = os.path.join(ROOT, "benches", "startup.cir")

# enrollment and the four supply and temperature corners
ENROLLMENT = (1.2, 27)
CORNERS = [(1.08, -40), (1.08, 125), (1.32, -40), (1.32, 125)]

# partner seed of the uniqueness bench, far from the seeds of the samples
PARTNER_SEED = 99991

# skewed power-up: wordlines released after MID (about 0.8 us at tt), then the divider
WL_ALL_RELEASE = 0.85e-6
MARGIN_RELEASE = 0.90e-6


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None


def header_at(header, vdd=None, temp=None, seed=None):
    """The sign-off header with its supply, temperature or seed replaced."""
    replacements = []
    if vdd is not None:
        replacements.append((r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}"))
    if temp is not None:
        replacements.append((r"^\.temp\s+\S+", f".temp {temp}"))
    if seed is not None:
        replacements.append((r"(^\.options?\s.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}"))
    for pattern, text in replacements:
        header, count = re.subn(pattern, text, header, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise BenchError(f"header: expected one line matching {pattern!r}, found {count}")
    return header


def subcircuit_span(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n", netlist,
                      flags=re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise BenchError(f"netlist: no subcircuit {name}")
    return match.start(), match.end()


def without_margin(body):
    """The start-up body with its margin instance removed; it is the last instance, so no cell's draw moves."""
    kept = []
    skipping = False
    removed = 0
    for line in body.split("\n"):
        if re.match(r"xmargin\b", line, flags=re.IGNORECASE):
            skipping = True
            removed += 1
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    if removed != 1:
        raise BenchError(f"start-up body: expected one margin instance, found {removed}")
    text = "\n".join(kept)
    # the open wordline tap gets a high-value leak, so the matrix stays regular
    text, count = re.subn(r"^\.control", "rwltap_open wltap 0 1e12\n\n.control", text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("start-up body: no .control section")
    return text


def zero_skew(netlist):
    """The bitline taps moved from BLTAP to VDDA: k = 1, while the divider still sets the wordline tap."""
    start, end = subcircuit_span(netlist, "keyram_margin")
    lines = netlist[start:end].split("\n")
    moved = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "BLTAP" in fields[1:4] \
                and any(field.startswith("sg13_lv_") for field in fields):
            lines[number] = " ".join(["VDDA" if field == "BLTAP" else field for field in fields])
            moved += 1
    if moved == 0:
        raise BenchError("netlist: keyram_margin has no tap device on BLTAP")
    return netlist[:start] + "\n".join(lines) + netlist[end:]


def parse_cells(log, name="ngspice"):
    """Cell values printed as 'cell ROW COLUMN BIT', exactly once each."""
    bits = {}
    for line in log.splitlines():
        if not line.startswith("cell "):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise BenchError(f"{name}: garbled line {line!r}")
        try:
            row, column = int(fields[1]), int(fields[2])
            value = float(fields[3])
        except ValueError:
            raise BenchError(f"{name}: garbled line {line!r}") from None
        if not (0 <= row < stats.ROWS and 0 <= column < stats.COLUMNS) or value not in (0.0, 1.0):
            raise BenchError(f"{name}: value out of range in {line!r}")
        if (row, column) in bits:
            raise BenchError(f"{name}: cell {row} {column} printed twice")
        bits[row, column] = int(value)
    if len(bits) != stats.CELLS:
        raise BenchError(f"{name}: {len(bits)} of {stats.CELLS} cells printed")
    return [bits[r, c] for r in range(stats.ROWS) for c in range(stats.COLUMNS)]


def failed(log):
    """An ngspice error or an aborted analysis in a log.

    Batch mode ends every control-only deck with a note that the netlist holds no analysis of its
    own; that line is not a failure.
    """
    for line in log.splitlines():
        if line.startswith("Error: incomplete or empty netlist"):
            continue
        if re.match(r"\s*error\b", line, flags=re.IGNORECASE) or "simulation(s) aborted" in line:
            return True
    return False


def spiceinit():
    """ngspice start-up lines: one thread, and the kit's compiled device models."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(models, model)
        if not os.path.isfile(path):
            raise BenchError(f"device model {path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def body(maximum_step="2n", bare=False):
    """The start-up body with its maximum time step replaced, and without the margin block if bare."""
    text = read(BODY)
    if bare:
        text = without_margin(text)
    text, count = re.subn(r"^tran 1n (\S+) 0 2n$", rf"tran 1n \g<1> 0 {maximum_step}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{BODY}: expected one line 'tran 1n STOP 0 2n'")
    return text


def power_up(folder, name, header, netlist, margin_en=0, margin_pol=0, maximum_step="2n", bare=False):
    """One power-up; returns the 256 start-up values and writes them to NAME.bits."""
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    wl_all = margin_en
    parameters = (f".param margin_en={margin_en} margin_pol={margin_pol} wl_all={wl_all}"
                  f" margin_off={MARGIN_RELEASE} wl_all_off={WL_ALL_RELEASE}\n")
    with open(os.path.join(path, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(path, "netlist.spice"), "w") as handle:
        handle.write(netlist)
    deck = f"keyram start-up {name}\n{header}\n{parameters}.include netlist.spice\n{body(maximum_step, bare)}"
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, capture_output=True, text=True)
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {path}/run.log")
    if failed(result.stdout + result.stderr):
        raise BenchError(f"{name}: ngspice reported an error, see {path}/run.log")
    bits = parse_cells(result.stdout, name)
    with open(os.path.join(path, f"{name}.bits"), "w") as handle:
        handle.write(stats.format_bits(bits))
    return bits


def uniqueness(folder, header, netlist, seed):
    if seed == PARTNER_SEED:
        raise BenchError(f"sample seed equals the partner seed {PARTNER_SEED}")
    own = power_up(folder, "own", header, netlist)
    partner = power_up(folder, "partner", header_at(header, seed=PARTNER_SEED), netlist)
    print(f"fhd_pct = {stats.fhd_pct(own, partner):.4g}")
    print(f"ones_pct = {stats.fraction_ones_pct(own):.4g}")
    print(f"partner_ones_pct = {stats.fraction_ones_pct(partner):.4g}")


def step_check(folder, header, netlist):
    """Halving the maximum time step must change no start-up bit."""
    normal = power_up(folder, "step_2n", header, netlist)
    halved = power_up(folder, "step_1n", header, netlist, maximum_step="1n")
    print(f"step_diff_bits = {len(stats.differing(normal, halved))}")
    print(f"ones_pct = {stats.fraction_ones_pct(normal):.4g}")


def reproducibility(folder, header, netlist):
    vdd, temp = ENROLLMENT
    enrollment = power_up(folder, "enrollment", header_at(header, vdd, temp), netlist)
    corners = {}
    for vdd, temp in CORNERS:
        name = f"v{vdd}_t{temp}".replace("-", "m")
        corners[name] = power_up(folder, name, header_at(header, vdd, temp), netlist)

    vdd, temp = ENROLLMENT
    nominal = header_at(header, vdd, temp)
    skewed = [power_up(folder, f"skew_pol{polarity}", nominal, netlist, 1, polarity) for polarity in (0, 1)]
    balanced = power_up(folder, "zero_skew", nominal, zero_skew(netlist), 1, 0)
    bare = power_up(folder, "no_margin", nominal, netlist, bare=True)

    worst_name, worst = stats.worst_fhd(enrollment, corners)
    flipped = stats.flipped_cells(enrollment, corners.values())
    flagged = stats.flagged_cells(enrollment, skewed)
    print(f"fhd_pct = {worst:.4g}")
    print(f"worst_corner = {list(corners).index(worst_name)}")
    print(f"flips = {len(flipped)}")
    print(f"coverage_pct = {stats.coverage_pct(flipped, flagged):.4g}")
    print(f"flagged_pct = {stats.flagged_pct(flagged):.4g}")
    print(f"zero_skew_diff_pct = {stats.fhd_pct(enrollment, balanced):.4g}")
    print(f"mode_off_diff_bits = {len(stats.differing(enrollment, bare))}")
    print(f"ones_pct = {stats.fraction_ones_pct(enrollment):.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["uniqueness", "reproducibility"])
    args = parser.parse_args()
    try:
        folder = environment("SIGNOFF_DIR")
        header = read(environment("SIGNOFF_HEADER"))
        netlist = read(environment("SIGNOFF_NETLIST"))
        if args.bench == "uniqueness" and os.environ.get("KEYRAM_STEP_CHECK") == "1":
            step_check(folder, header, netlist)
        elif args.bench == "uniqueness":
            uniqueness(folder, header, netlist, int(environment("SIGNOFF_SEED")))
        else:
            reproducibility(folder, header, netlist)
    except (BenchError, stats.BitsError) as error:
        sys.exit(f"startup_bench: {error}")


if __name__ == "__main__":
    main()
