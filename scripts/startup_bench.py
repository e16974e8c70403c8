#!/usr/bin/env python3
"""Start-up benches of the keyram macro: uniqueness, reproducibility with margining, and the step check."""

import argparse
import concurrent.futures
import os
import re
import resource
import subprocess
import sys

import startup_stats as stats

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STIMULUS = os.path.join(ROOT, "benches", "startup.inc")
CONTROLS = os.path.join(ROOT, "benches", "powerup_controls.inc")
RUN = os.path.join(ROOT, "benches", "powerup_run.inc")
CORE = os.path.join(ROOT, "cells", "keyram_core.spice")
MACRO = os.path.join(ROOT, "cells", "keyram.spice")

# enrollment and the four supply and temperature corners
ENROLLMENT = (1.2, 27)
CORNERS = {"lc": (1.08, -40), "lh": (1.08, 125), "hc": (1.32, -40), "hh": (1.32, 125)}

# partner seed of the uniqueness bench, far from the seeds of the samples
PARTNER_SEED = 99991

# RDY_RAW comes near 3.3 us at ss, and the function bench reads after it. The start-up benches
# need only settled cells: at 1.08 V and -40 C, their slowest condition, every cell splits by
# more than half the supply from 1.56 us and VDDA passes 99% at 2.0 us (tt, sample 1), so their
# power-ups stop at 2.2 us, before RDY_RAW rises at tt; every cell is checked to be settled there.
STOP = "3600n"
STARTUP_STOP = "2200n"
MAXIMUM_STEP = "5n"

WORKERS = int(os.environ.get("KEYRAM_WORKERS", "3"))

# The divider's enable stack and limit bypass, about 0.78 kohm on, as a length of its 2 um rppd segments.
STACK_LENGTH = 5.9

CONTROL = """
.control
save v(vdd) v({supply}) v(pwr_en) v(wl_all){taps}
let r = 0
while r lt 16
  let c = 0
  while c lt 16
    save v({array}.xc{{$&r}}_{{$&c}}_q) v({array}.xc{{$&r}}_{{$&c}}_qb)
    let c = c + 1
  end
  let r = r + 1
end
.include powerup_run.inc
linearize
let step = time[1] - time[0]
let last = length(time) - 1
let supply = v(vdd)[last]
let level50 = 0.5 * supply
meas tran t_enable when v(pwr_en)=$&level50 rise=1
let at_enable = floor(t_enable / step)
let residue = 0
let split = 0
let unsettled = 0
let r = 0
while r lt 16
  let c = 0
  while c lt 16
    let q = v({array}.xc{{$&r}}_{{$&c}}_q)
    let qb = v({array}.xc{{$&r}}_{{$&c}}_qb)
    let residue = max(residue, max(abs(q[at_enable]), abs(qb[at_enable])))
    let split = max(split, abs(q[at_enable] - qb[at_enable]))
    let unsettled = unsettled + (abs(q[last] - qb[last]) lt level50)
    let bit = q[last] gt qb[last]
    echo "cell $&r $&c $&bit"
    let c = c + 1
  end
  let r = r + 1
end
let residue_mv = 1000 * residue
let split_mv = 1000 * split
echo "residue_mv = $&residue_mv"
echo "split_mv = $&split_mv"
echo "unsettled = $&unsettled"
{release}.endc
.end
"""

# both taps against VDDA while the cells decide and where WL_ALL falls through half the supply,
# in a skewed power-up; VDDA's crossings are taken from PWR_EN on, past its coupling as VDD comes up
RELEASE = """meas tran t_release when v(wl_all)=$&level50 fall=1
meas tran t_350 when v({supply})=0.35 rise=1 td=$&t_enable
meas tran t_450 when v({supply})=0.45 rise=1 td=$&t_enable
let at_release = floor(t_release / step)
let vdda_release_mv = 1000 * v({supply})[at_release]
echo "vdda_release_mv = $&vdda_release_mv"
foreach moment 350 450 release
  let at = floor(t_$moment / step)
  let tap_m = v({core}.wltap)[at] / v({supply})[at]
  let tap_k = v({core}.xmargin.bltap)[at] / v({supply})[at]
  echo "tap_m_$moment = $&tap_m"
  echo "tap_k_$moment = $&tap_k"
end
"""

MOMENTS = ("350", "450", "release")

# The margin block alone with the bitlines open: its taps unloaded at the VDDA of each moment (the
# release near 0.55 V), and the divider current at the top of the supply range. VDDA ramps slowly
# from ground after VDD, so every step starts from a settled one.
DIVIDER = """keyram divider taps unloaded
{header}
{netlist}
vsupply vdd 0 pwl(0 0 10n {{vdd}})
vdda_source vdda 0 pwl(0 0 100n 0 2100n 1.32 2200n 1.32)
vmargin_en margin_en_in 0 pwl(0 0 10n {{vdd}})
rmargin_en margin_en_in margin_en 500
rmargin_pol margin_pol 0 500
xmargin vdd vdda 0 margin_en margin_pol wltap
+ {bitlines} keyram_margin
.options method=gear
.tran 1n 2200n 0 5n
.control
run
foreach level 350 450 550 1320
  let level_v = $level / 1000
  meas tran wltap_v find v(wltap) when v(vdda)=$&level_v rise=1
  meas tran bltap_v find v(xmargin.bltap) when v(vdda)=$&level_v rise=1
  meas tran supply_a find i(vdda_source) when v(vdda)=$&level_v rise=1
  let tap_m = wltap_v / level_v
  let tap_k = bltap_v / level_v
  let current_ua = -1e6 * supply_a
  echo "unloaded_m_$level = $&tap_m"
  echo "unloaded_k_$level = $&tap_k"
  echo "divider_ua_$level = $&current_ua"
end
.endc
.end
"""

UNLOADED_LEVELS = {"350": "350", "450": "450", "release": "550"}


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
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", netlist,
                      flags=re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise BenchError(f"netlist: no subcircuit {name}")
    return match.start(), match.end()


def instance_span(text, name):
    """Start and end of one instance with its continuation lines."""
    match = re.search(rf"^{name}\s.*\n(?:\+.*\n)*", text, flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"no instance {name}")
    return match.start(), match.end()


def without_margin(core):
    """The core with its margin instance removed; it is the last instance, so no cell's draw moves.

    The open wordline tap gets a high-value leak, so the matrix stays regular.
    """
    start, end = instance_span(core, "xmargin")
    core = core[:start] + "rwltap_open WLTAP VSS 1e12\n" + core[end:]
    if re.search(r"^xmargin\s", core, flags=re.MULTILINE | re.IGNORECASE):
        raise BenchError("core: more than one margin instance")
    return core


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


def set_divider(netlist, m, k):
    """The divider's segments relengthened for a wordline tap at m VDDA and a bitline tap at k VDDA.

    The segments run VDDA, WLTAP, BLTAP, foot. The total length stays, so the divider current does
    too; the enable stack counts as STACK_LENGTH of resistor in series with the bottom segment.
    """
    if not 0 < k < m < 1:
        raise BenchError(f"divider: need 0 < k < m < 1, got m={m} k={k}")
    start, end = subcircuit_span(netlist, "keyram_margin")
    block = netlist[start:end]
    lengths = {}
    for segment, nodes in (("top", "VDDA WLTAP"), ("mid", "WLTAP BLTAP"), ("bottom", "BLTAP DIV_FOOT")):
        match = re.search(rf"^xdiv_{segment} {nodes} .*\bl=([0-9.]+)u", block, flags=re.MULTILINE)
        if not match:
            raise BenchError(f"netlist: keyram_margin has no divider segment 'xdiv_{segment} {nodes} ... l=...u'")
        lengths[segment] = float(match.group(1))
    total = sum(lengths.values()) + STACK_LENGTH
    wanted = {"top": (1 - m) * total, "bottom": k * total - STACK_LENGTH}
    wanted["mid"] = total - STACK_LENGTH - wanted["top"] - wanted["bottom"]
    if min(wanted.values()) < 1:
        raise BenchError(f"divider: m={m} k={k} leaves a segment under 1 um")
    for segment, length in wanted.items():
        block = re.sub(rf"^(xdiv_{segment}\s.*\bl=)[0-9.]+u", rf"\g<1>{length:.2f}u", block, flags=re.MULTILINE)
    return netlist[:start] + block + netlist[end:]


def inline(text, path, source):
    """TEXT with its one '.include NAME' of the file at PATH replaced by that file, for decks that
    run from a folder of their own."""
    name = os.path.basename(path)
    text, count = re.subn(rf"^\.include\s+{re.escape(name)}\s*$", lambda _: read(path), text,
                          flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{source}: expected one '.include {name}'")
    return text


def stimulus(maximum_step=MAXIMUM_STEP, macro=False, start="0", stop=STOP):
    """The shared start-up stimulus with its step controls inlined; the macro variant runs the top cell.

    Output starts at START, which changes nothing in the simulation itself.
    """
    text = inline(read(STIMULUS), CONTROLS, STIMULUS)
    text, count = re.subn(rf"^\.tran\s+1n\s+\{{stop\}}\s+0\s+{MAXIMUM_STEP}\s*$", f".tran 1n {stop} {start} {maximum_step}", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{STIMULUS}: expected one line '.tran 1n {{stop}} 0 {MAXIMUM_STEP}'")
    if macro:
        start, end = instance_span(text, "xcore")
        text = text[:start] + text[end:]
        text, count = re.subn(r"^rpull_blb?\d+\s.*\n", "", text, flags=re.MULTILINE)
        if count == 0:
            raise BenchError(f"{STIMULUS}: no write driver outputs (rpull_bl...) to remove")
        start, end = instance_span(text, "xcontrol")
        outputs = " ".join(f"q{bit}" for bit in range(16))
        data = " ".join(f"d{bit}" for bit in range(16))
        top = (f"xdut vdd 0 pwr_en ready mid clk cs we a0 a1 a2 a3\n+ {data}\n+ {outputs}\n"
               f"+ clear margin_en margin_pol wl_all keyram\n")
        loads = "".join(f"cq{bit} q{bit} 0 10f\n" for bit in range(16))
        text = text[:start] + top + loads + text[end:]
    else:
        text, count = re.subn(r"^rd\d+\s.*\n", "", text, flags=re.MULTILINE)
        if count == 0:
            raise BenchError(f"{STIMULUS}: no data inputs (rd...) to remove")
    return text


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


def parse_figure(log, figure, name="ngspice"):
    """The one value printed as 'FIGURE = NUMBER'."""
    values = re.findall(rf"^{figure}\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: expected one value of {figure}, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{name}: garbled value of {figure}: {values[0]!r}") from None


def failed(log):
    """The first line of a log that shows an ngspice error, an aborted analysis, a singular matrix,
    gmin or source stepping, or a time step too small; None if there is none.

    Batch mode ends every deck whose analysis sits in .control with a note that the netlist holds
    none of its own; that line is not a failure.
    """
    for line in log.splitlines():
        if line.startswith("Error: incomplete or empty netlist"):
            continue
        lowered = line.lower()
        if re.match(r"\s*error\b", lowered) or "simulation(s) aborted" in lowered \
                or "singular matrix" in lowered or "gmin stepping" in lowered \
                or "timestep too small" in lowered or "source stepping" in lowered:
            return line.strip()
    return None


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


class PowerUp:
    """One power-up deck: conditions, mode and netlist edits."""

    def __init__(self, name, header, margin_en=0, margin_pol=0, bare=False, macro=False,
                 maximum_step=MAXIMUM_STEP, edit=None, stop=STARTUP_STOP, extra=""):
        self.name = name
        self.header = header
        self.margin_en = margin_en
        self.margin_pol = margin_pol
        self.bare = bare
        self.macro = macro
        self.maximum_step = maximum_step
        self.edit = edit
        self.stop = stop
        self.extra = extra

    def deck(self, netlist):
        if self.edit:
            netlist = self.edit(netlist)
        core = read(CORE)
        if self.bare:
            core = without_margin(core)
        cells = netlist + "\n" + core + "\n" + (read(MACRO) + "\n" if self.macro else "")
        array = "xdut.xcore.xarray" if self.macro else "xcore.xarray"
        core = "xdut.xcore" if self.macro else "xcore"
        supply = f"{core}.vdda"
        release = RELEASE.format(supply=supply, core=core) if self.margin_en else ""
        taps = f" v({core}.wltap) v({core}.xmargin.bltap)" if self.margin_en else ""
        control = inline(CONTROL.format(array=array, supply=supply, release=release + self.extra, taps=taps),
                         RUN, "power-up control")
        return (f"keyram start-up {self.name}\n{self.header}\n{cells}\n"
                f".param margin_en={self.margin_en} margin_pol={self.margin_pol}\n"
                f"{stimulus(self.maximum_step, self.macro, stop=self.stop)}\n{control}")


def prepare(folder, name, deck):
    """A run's own folder with its .spiceinit and deck run.sp."""
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(deck)
    return path


def simulate(path, name):
    """ngspice on the folder's run.sp, its log kept as run.log; returns the output, and a non-zero
    exit or a failure in the log ends the bench."""
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {path}/run.log")
    problem = failed(log)
    if problem:
        raise BenchError(f"{name}: {problem!r}, see {path}/run.log")
    return result.stdout


def write_deck(folder, power_up, netlist):
    """The power-up's own folder with its deck; every deck is written before any run starts."""
    return prepare(folder, power_up.name, power_up.deck(netlist))


def run(path, power_up):
    """Simulate one power-up deck; returns its start-up values and printed figures."""
    output = simulate(path, power_up.name)
    bits = parse_cells(output, power_up.name)
    with open(os.path.join(path, f"{power_up.name}.bits"), "w") as handle:
        handle.write(stats.format_bits(bits))
    figures = {figure: parse_figure(output, figure, power_up.name) for figure in ("residue_mv", "split_mv")}
    unsettled = parse_figure(output, "unsettled", power_up.name)
    if unsettled:
        raise BenchError(f"{power_up.name}: {unsettled:g} cells split by less than half the supply at the end, see {path}/run.log")
    if power_up.margin_en:
        names = ["vdda_release_mv"] + [f"tap_{tap}_{moment}" for moment in MOMENTS for tap in "mk"]
        for figure in names:
            figures[figure] = parse_figure(output, figure, power_up.name)
    return bits, figures


def unloaded_divider(folder, name, header, netlist):
    """Taps of the divider with no cell load, by moment, and its current on at 1.32 V."""
    bitlines = " ".join([f"bl{c}" for c in range(stats.COLUMNS)] + [f"blb{c}" for c in range(stats.COLUMNS)])
    path = prepare(folder, name, DIVIDER.format(header=header, netlist=netlist, bitlines=bitlines))
    return parse_divider(simulate(path, name), name)


def parse_divider(log, name="divider"):
    taps = {}
    for moment, level in UNLOADED_LEVELS.items():
        for tap in "mk":
            taps[f"tap_{tap}_{moment}"] = parse_figure(log, f"unloaded_{tap}_{level}", name)
    taps["divider_on_ua"] = parse_figure(log, "divider_ua_1320", name)
    if not all(0 < taps[f"tap_k_{moment}"] < taps[f"tap_m_{moment}"] < 1 for moment in MOMENTS):
        raise BenchError(f"{name}: unloaded taps out of order or range: {taps}")
    return taps


def sag(measured, unloaded, moment):
    """Fall of the bitline tap below its unloaded level, as a share of the skew between the bitlines."""
    return 100.0 * (unloaded[f"tap_k_{moment}"] - measured[f"tap_k_{moment}"]) / (1 - unloaded[f"tap_k_{moment}"])


# power-ups simulated by this process, for the CPU time per power-up
SIMULATED = []


def run_all(folder, power_ups, netlist):
    """Every power-up as its own process, one thread each; results by name."""
    paths = {power_up.name: write_deck(folder, power_up, netlist) for power_up in power_ups}
    SIMULATED.extend(paths)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {power_up.name: pool.submit(run, paths[power_up.name], power_up) for power_up in power_ups}
        return {name: future.result() for name, future in futures.items()}


def uniqueness(folder, header, netlist, seed):
    if seed == PARTNER_SEED:
        raise BenchError(f"sample seed equals the partner seed {PARTNER_SEED}")
    results = run_all(folder, [PowerUp("own", header), PowerUp("partner", header_at(header, seed=PARTNER_SEED))],
                      netlist)
    own, partner = results["own"][0], results["partner"][0]
    print(f"fhd_pct = {stats.fhd_pct(own, partner):.4g}")
    print(f"ones_pct = {stats.fraction_ones_pct(own):.4g}")
    print(f"partner_ones_pct = {stats.fraction_ones_pct(partner):.4g}")


def step_check(folder, header, netlist):
    """Halving the maximum time step must change no start-up bit, at enrollment and at each corner."""
    conditions = {"enrollment": ENROLLMENT, **CORNERS}
    power_ups = []
    for name, (vdd, temp) in conditions.items():
        at = header_at(header, vdd, temp)
        power_ups.append(PowerUp(f"{name}_step", at))
        power_ups.append(PowerUp(f"{name}_half_step", at, maximum_step=halved(MAXIMUM_STEP)))
    results = run_all(folder, power_ups, netlist)
    total = 0
    for name in conditions:
        differ = len(stats.differing(results[f"{name}_step"][0], results[f"{name}_half_step"][0]))
        total += differ
        print(f"step_diff_{name}_bits = {differ}")
    print(f"step_diff_bits = {total}")


def halved(step):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)n", step)
    if not match:
        raise BenchError(f"maximum step {step!r} is not in ns")
    return f"{float(match.group(1)) / 2:g}n"


def reproducibility(folder, header, netlist):
    """Enrollment, the four corners, both skewed power-ups, the macro without its margin block, the top cell."""
    nominal = header_at(header, *ENROLLMENT)
    power_ups = [PowerUp("enrollment", nominal)]
    power_ups += [PowerUp(name, header_at(header, vdd, temp)) for name, (vdd, temp) in CORNERS.items()]
    power_ups += [PowerUp(f"skew_pol{polarity}", nominal, 1, polarity) for polarity in (0, 1)]
    power_ups.append(PowerUp("no_margin", nominal, bare=True))
    power_ups.append(PowerUp("macro", nominal, macro=True))
    unloaded = unloaded_divider(folder, "divider", nominal, netlist)
    results = run_all(folder, power_ups, netlist)

    enrollment = results["enrollment"][0]
    corners = {name: results[name][0] for name in CORNERS}
    skewed = [results[f"skew_pol{polarity}"][0] for polarity in (0, 1)]
    worst_name, worst = stats.worst_fhd(enrollment, corners)
    flipped = stats.flipped_cells(enrollment, corners.values())
    flagged = stats.flagged_cells(enrollment, skewed)

    print(f"fhd_pct = {worst:.4g}")
    for name, bits in corners.items():
        print(f"fhd_{name}_pct = {stats.fhd_pct(enrollment, bits):.4g}")
        print(f"flips_{name} = {len(stats.differing(enrollment, bits))}")
    print(f"flips = {len(flipped)}")
    print(f"coverage_pct = {stats.coverage_pct(flipped, flagged):.4g}")
    print(f"flagged_pct = {stats.flagged_pct(flagged):.4g}")
    print(f"flagged_flips = {len(flipped & flagged)}")
    print(f"masked_fhd_pct = {stats.masked_fhd(enrollment, corners, flagged)[1]:.4g}")
    print(f"mode_off_diff_bits = {len(stats.differing(enrollment, results['no_margin'][0]))}")
    print(f"macro_diff_bits = {len(stats.differing(enrollment, results['macro'][0]))}")
    print(f"ones_pct = {stats.fraction_ones_pct(enrollment):.4g}")
    for name in ["enrollment", *CORNERS]:
        print(f"residue_{name}_mv = {results[name][1]['residue_mv']:.4g}")
        print(f"split_{name}_mv = {results[name][1]['split_mv']:.4g}")
    for polarity in (0, 1):
        measured = results[f"skew_pol{polarity}"][1]
        print(f"vdda_release_pol{polarity}_mv = {measured['vdda_release_mv']:.4g}")
        print_taps(f"pol{polarity}", measured, unloaded)
    print(f"divider_on_ua = {unloaded['divider_on_ua']:.4g}")
    print(f"worst_corner = {list(CORNERS).index(worst_name)}")


def print_taps(prefix, measured, unloaded):
    """Both taps against VDDA at each moment, and the bitline tap's sag in % of the skew."""
    for moment in MOMENTS:
        print(f"tap_m_{moment}_{prefix} = {measured[f'tap_m_{moment}']:.4g}")
        print(f"tap_k_{moment}_{prefix} = {measured[f'tap_k_{moment}']:.4g}")
        print(f"tap_sag_{moment}_{prefix}_pct = {sag(measured, unloaded, moment):.3g}")


def margin_search(folder, header, netlist, grid):
    """Flagged share, coverage and taps for each (m, k) of the grid, and the zero-skew share for each m."""
    nominal = header_at(header, *ENROLLMENT)
    power_ups = [PowerUp("enrollment", nominal)]
    power_ups += [PowerUp(name, header_at(header, vdd, temp)) for name, (vdd, temp) in CORNERS.items()]
    unloaded = {}
    for number, (m, k) in enumerate(grid):
        edited = set_divider(netlist, m, k)
        unloaded[number] = unloaded_divider(folder, f"point{number}_divider", nominal, edited)
        for polarity in (0, 1):
            power_ups.append(PowerUp(f"point{number}_pol{polarity}", nominal, 1, polarity,
                                     edit=lambda text, m=m, k=k: set_divider(text, m, k)))
    taps = sorted({m for m, _ in grid})
    for number, m in enumerate(taps):
        power_ups.append(PowerUp(f"zero{number}", nominal, 1, 0,
                                 edit=lambda text, m=m: zero_skew(set_divider(text, m, m / 2))))
    results = run_all(folder, power_ups, netlist)

    enrollment = results["enrollment"][0]
    corners = {name: results[name][0] for name in CORNERS}
    flipped = stats.flipped_cells(enrollment, corners.values())
    print(f"flips = {len(flipped)}")
    for number, m in enumerate(taps):
        print(f"zero{number}_m = {m:.4g}")
        print(f"zero{number}_diff_pct = {stats.fhd_pct(enrollment, results[f'zero{number}'][0]):.4g}")
    for number, (m, k) in enumerate(grid):
        flagged = stats.flagged_cells(enrollment, [results[f"point{number}_pol{polarity}"][0] for polarity in (0, 1)])
        print(f"point{number}_m = {m:.4g}")
        print(f"point{number}_k = {k:.4g}")
        print(f"point{number}_flagged_pct = {stats.flagged_pct(flagged):.4g}")
        print(f"point{number}_coverage_pct = {stats.coverage_pct(flipped, flagged):.4g}")
        print(f"point{number}_flagged_flips = {len(flipped & flagged)}")
        print(f"point{number}_masked_fhd_pct = {stats.masked_fhd(enrollment, corners, flagged)[1]:.4g}")
        print(f"point{number}_divider_on_ua = {unloaded[number]['divider_on_ua']:.4g}")
        for moment in MOMENTS:
            print(f"point{number}_unloaded_k_{moment} = {unloaded[number][f'tap_k_{moment}']:.4g}")
        for polarity in (0, 1):
            print_taps(f"point{number}_pol{polarity}", results[f"point{number}_pol{polarity}"][1], unloaded[number])


def parse_grid(text):
    """'M:K M:K ...' as a list of (m, k)."""
    grid = []
    for item in text.split():
        try:
            m, k = (float(value) for value in item.split(":"))
        except ValueError:
            raise BenchError(f"margin grid: expected M:K, got {item!r}") from None
        grid.append((m, k))
    if not grid:
        raise BenchError("margin grid is empty")
    return grid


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
        elif args.bench == "reproducibility" and os.environ.get("KEYRAM_MARGIN_GRID"):
            margin_search(folder, header, netlist, parse_grid(os.environ["KEYRAM_MARGIN_GRID"]))
        elif args.bench == "uniqueness":
            uniqueness(folder, header, netlist, int(environment("SIGNOFF_SEED")))
        else:
            reproducibility(folder, header, netlist)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"power_ups = {len(SIMULATED)}")
        print(f"core_minutes = {(used.ru_utime + used.ru_stime) / 60:.3g}")
    except (BenchError, stats.BitsError) as error:
        sys.exit(f"startup_bench: {error}")


if __name__ == "__main__":
    main()
