#!/usr/bin/env python3
"""Start-up benches of the keyram macro: uniqueness, reproducibility with margining and remanence,
margining alone at a process corner, margining of one cell set to given device values, and the
step check."""

import argparse
import concurrent.futures
import os
import re
import resource
import subprocess
import sys
import tempfile

import cell_case
import startup_stats as stats

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STIMULUS = os.path.join(ROOT, "benches", "startup.inc")
CONTROLS = os.path.join(ROOT, "benches", "powerup_controls.inc")
RUN = os.path.join(ROOT, "benches", "powerup_run.inc")
REMANENCE = os.path.join(ROOT, "benches", "remanence.inc")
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
# At ss and sf VDDA comes up later: at ss, 1.08 V and -40 C (sample 2) a near-tie cell decided at
# 2.2 us with VDDA at 0.8 V and split by the full supply from 2.4 us, so the margining bench's
# power-ups at those corners stop at 3.0 us.
SLOW_STOP = "3000n"
SLOW_PROCESSES = ("ss", "sf")
MAXIMUM_STEP = "5n"

WORKERS = int(os.environ.get("KEYRAM_WORKERS", "3"))

# The divider's enable stack and limit bypass, about 0.78 kohm on, as a length of its 2 um rppd segments.
STACK_LENGTH = 5.9

CONTROL = """
.control
{keep}save v(vdd) v({supply}) v(pwr_en) v(wl_all){taps}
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
{state}linearize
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
* the tracking device's gate and the bias string's current from VDD, at the end
meas tran gate_at_end find v(xmargin.div_track_gate) at=2150n
meas tran vdd_current_at_end find i(vsupply) at=2150n
let bias_ua = -1e6 * vdd_current_at_end
echo "track_gate_v = $&gate_at_end"
echo "divider_vdd_ua = $&bias_ua"
.endc
.end
"""

UNLOADED_LEVELS = {"350": "350", "450": "450", "release": "550"}

# The last nanosecond of every vector, written before any vector of the analysis below joins them.
# The lin- vectors must go again, or the linearize that follows would take their window too.
STATE = """let lin-tstart = {start}n
let lin-tstop = {stop}n
let lin-tstep = 1n
set run_plot = $curplot
linearize
set filetype=ascii
write state.raw
setplot $run_plot
unlet lin-tstart lin-tstop lin-tstep
"""

# every cell against its imprint where PWR_EN falls through half the supply, and the smallest split there
IMPRINT = """meas tran t_disable when v(pwr_en)=$&level50 fall=1
let at_disable = floor(t_disable / step)
let imprint_split = supply
let r = 0
while r lt 16
  let c = 0
  while c lt 16
    let q = v({array}.xc{{$&r}}_{{$&c}}_q)
    let qb = v({array}.xc{{$&r}}_{{$&c}}_qb)
    let imprint_split = min(imprint_split, abs(q[at_disable] - qb[at_disable]))
    let bit = q[at_disable] gt qb[at_disable]
    echo "imprint $&r $&c $&bit"
    let c = c + 1
  end
  let r = r + 1
end
let imprint_split_mv = 1000 * imprint_split
echo "imprint_split_mv = $&imprint_split_mv"
"""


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
    """The bitline taps moved from BLTAP to VDDA: k = 1, while the divider still sets the wordline
    tap. The divider's own devices (xdiv_...) stay where they are."""
    start, end = subcircuit_span(netlist, "keyram_margin")
    lines = netlist[start:end].split("\n")
    moved = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and not fields[0].lower().startswith("xdiv_") \
                and "BLTAP" in fields[1:4] and any(field.startswith("sg13_lv_") for field in fields):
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


def inline(text, path, source, content=None):
    """TEXT with its one '.include NAME' of the file at PATH replaced by that file, or by CONTENT,
    for decks that run from a folder of their own."""
    name = os.path.basename(path)
    text, count = re.subn(rf"^\.include\s+{re.escape(name)}\s*$",
                          lambda _: read(path) if content is None else content, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{source}: expected one '.include {name}'")
    return text


def stimulus(maximum_step=MAXIMUM_STEP, macro=False, stop=STOP):
    """The shared start-up stimulus with its step controls inlined; the macro variant runs the top cell."""
    text = inline(read(STIMULUS), CONTROLS, STIMULUS)
    text, count = re.subn(rf"^\.tran\s+1n\s+\{{stop\}}\s+0\s+{MAXIMUM_STEP}\s*$", f".tran 1n {stop} 0 {maximum_step}", text,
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


def nanoseconds(text, source):
    match = re.fullmatch(r"0|(\d+(?:\.\d+)?)n", text)
    if not match:
        raise BenchError(f"{source}: time {text!r} is not 0 or in ns")
    return float(match.group(1) or 0)


def enable_edge(text, source):
    """Start of the last rising edge of PWR_EN in a stimulus, in ns."""
    match = re.search(r"^vpwr pwr_en_in 0 pwl\(([^)]*)\)\s*$", text, flags=re.MULTILINE)
    if not match:
        raise BenchError(f"{source}: no line 'vpwr pwr_en_in 0 pwl(...)'")
    fields = match.group(1).split()
    if len(fields) % 2:
        raise BenchError(f"{source}: PWR_EN has a time without a level")
    points = list(zip(fields[::2], fields[1::2]))
    edge = None
    for (start, before), (_, after) in zip(points, points[1:]):
        if before == "0" and after == "{vdd}":
            edge = start
    if edge is None:
        raise BenchError(f"{source}: PWR_EN never rises from 0 to {{vdd}}")
    return nanoseconds(edge, source)


def remanence_stimulus(clear=True, maximum_step=MAXIMUM_STEP, stop=STOP):
    """The start-up stimulus with the supply, PWR_EN and CLEAR of remanence.inc. Without the clear
    only the CLEAR pulse is left out."""
    text = stimulus(maximum_step, stop=stop)
    sources = read(REMANENCE)
    for name in ("vsupply", "vpwr", "vclear"):
        lines = re.findall(rf"^{name}\s.*$", sources, flags=re.MULTILINE)
        if len(lines) != 1:
            raise BenchError(f"{REMANENCE}: expected one line '{name} ...', found {len(lines)}")
        line = lines[0]
        if name == "vclear" and not clear:
            line = " ".join(line.split()[:3] + ["0"])
        text, count = re.subn(rf"^{name}\s.*$", lambda _: line, text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{STIMULUS}: expected one line '{name} ...', found {count}")
    options = re.findall(r"^\.options\s.*$", sources, flags=re.MULTILINE)
    if not options:
        raise BenchError(f"{REMANENCE}: expected the operating point's .options line")
    return text + "\n".join(options) + "\n"


def state_snapshot(stop, source):
    """Control lines that write every saved node over the last nanosecond before STOP to state.raw."""
    end = nanoseconds(stop, source)
    return STATE.format(start=f"{end - 1:g}", stop=f"{end:g}")


def remanence_stop():
    """End of the remanence power-up, as long after its PWR_EN edge as the other power-ups end after theirs."""
    shared = enable_edge(read(STIMULUS), STIMULUS)
    edge = enable_edge(read(REMANENCE), REMANENCE)
    return f"{nanoseconds(STARTUP_STOP, 'start-up stop') - shared + edge:g}n"


def phases(run, source):
    """(option, stop in ns) of each phase of a phased run; the last phase runs to the end."""
    segments = re.split(r"^(?:run|resume)\s*$", run, flags=re.MULTILINE)
    found = []
    for number, segment in enumerate(segments[:-1]):
        options = re.findall(r"^option\s+(.+?)\s*$", segment, flags=re.MULTILINE)
        stops = re.findall(r"^stop when time > (\S+)\s*$", segment, flags=re.MULTILINE)
        last = number == len(segments) - 2
        if len(options) != 1 or len(stops) != (0 if last else 1):
            raise BenchError(f"{source}: phase {number + 1} needs one option line and "
                             f"{'no stop' if last else 'one stop'}")
        found.append((options[0], None if last else nanoseconds(stops[0], source)))
    if len(found) < 2 or re.search(r"^(?:option|stop)\b", segments[-1], flags=re.MULTILINE):
        raise BenchError(f"{source}: expected phases ending in 'run' or 'resume'")
    return found


def shifted_run(run, shared_edge, edge, source):
    """The phased run for a power-up whose PWR_EN rises at EDGE ns in place of SHARED_EDGE. The
    phases after the one around the edge move with the edge. Until then the tolerance in force just
    before the edge holds, from the start: the earlier phases bring up VDD, and the relaxed one
    around the edge stopped the remanence power-up (doc/failures.rst)."""
    found = phases(run, source)
    stops = [stop for _, stop in found[:-1]]
    around = next((number for number, stop in enumerate(stops) if stop > shared_edge), None)
    if not around or stops[around - 1] >= shared_edge:
        raise BenchError(f"{source}: no phase brackets the PWR_EN edge at {shared_edge:g} ns")
    shift = edge - shared_edge
    kept = [(found[around - 1][0], stops[around] + shift)]
    kept += [(option, None if stop is None else stop + shift) for option, stop in found[around + 1:]]
    lines = []
    for number, (option, stop) in enumerate(kept):
        lines.append(f"option {option}")
        if number:
            lines.append("delete all")
        if stop is not None:
            lines.append(f"stop when time > {stop:g}n")
        lines.append("resume" if number else "run")
    return "\n".join(lines) + "\n"


def imprint_lines(bits, state, array):
    """.ic lines that hold every cell at BITS, 1 for Q high, and .nodeset lines that start every
    other node of STATE, a node's name and voltage, from its value there."""
    stats.check_length(bits)
    if set(bits) - {0, 1}:
        raise BenchError("imprint: cell values must be 0 or 1")
    cells = {}
    for r in range(stats.ROWS):
        for c in range(stats.COLUMNS):
            high, low = ("q", "qb") if bits[r * stats.COLUMNS + c] else ("qb", "q")
            cells[f"{array}.xc{r}_{c}_{high}"] = "{vdd}"
            cells[f"{array}.xc{r}_{c}_{low}"] = "0"
    missing = sorted(set(cells) - set(state))
    if missing:
        raise BenchError(f"start state: no value of {missing[0]} and {len(missing) - 1} more cell nodes")
    guesses = {node: f"{value:.6g}" for node, value in sorted(state.items()) if node not in cells}
    lines = []
    for card, values in ((".ic", cells), (".nodeset", guesses)):
        nodes = list(values)
        for first in range(0, len(nodes), 8):
            lines.append(card + " " + " ".join(f"v({node})={values[node]}" for node in nodes[first:first + 8]))
    return "\n".join(lines) + "\n"


def read_raw(text, name="raw file"):
    """Vectors of an ascii ngspice raw file, as a dict of lists."""
    lines = text.splitlines()
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{name}: not an ascii raw file") from None
    if count < 1 or points < 1:
        raise BenchError(f"{name}: no data")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise BenchError(f"{name}: garbled variable line {line!r}")
        variable = fields[1]
        if variable.startswith("v(") and variable.endswith(")"):
            variable = variable[2:-1]
        names.append(variable.lower())
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(fields[-1])
    if len(numbers) != count * points:
        raise BenchError(f"{name}: {len(numbers)} values for {count} variables at {points} points")
    try:
        values = [float(number) for number in numbers]
    except ValueError:
        raise BenchError(f"{name}: garbled value") from None
    vectors = {variable: values[index::count] for index, variable in enumerate(names)}
    times = vectors.get("time")
    if times is None or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{name}: no rising time vector")
    return vectors


def end_state(text, name="state.raw"):
    """Node voltages at the last point of an ascii raw file; device-internal nodes and branch
    currents are left out."""
    state = {node: values[-1] for node, values in read_raw(text, name).items()
             if node != "time" and "#" not in node and "(" not in node}
    if not state:
        raise BenchError(f"{name}: no node voltages")
    return state


def parse_cells(log, name="ngspice", prefix="cell"):
    """Cell values printed as 'PREFIX ROW COLUMN BIT', exactly once each."""
    bits = {}
    for line in log.splitlines():
        if not line.startswith(prefix + " "):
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
    """One power-up deck: conditions, mode and netlist edits.

    KEEP_STATE writes every node at the end to state.raw. With IMPRINT, the cells start at those
    values and every other node from STATE, as an operating point on a settled array supply, and
    the power-down, clear and power-up of remanence.inc follow; CLEAR false leaves the clear pulse out.
    """

    def __init__(self, name, header, margin_en=0, margin_pol=0, bare=False, macro=False,
                 maximum_step=MAXIMUM_STEP, edit=None, stop=STARTUP_STOP, extra="", keep_state=False,
                 imprint=None, state=None, clear=True):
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
        self.keep_state = keep_state
        self.imprint = imprint
        self.state = state
        self.clear = clear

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
        extra = self.extra
        if self.imprint is None:
            text = stimulus(self.maximum_step, self.macro, stop=self.stop)
            run = None
        else:
            if self.macro or self.state is None:
                raise BenchError(f"{self.name}: an imprinted power-up runs on the core, from a start state")
            text = (remanence_stimulus(self.clear, self.maximum_step, stop=self.stop)
                    + imprint_lines(self.imprint, self.state, array))
            run = shifted_run(read(RUN), enable_edge(read(STIMULUS), STIMULUS),
                              enable_edge(read(REMANENCE), REMANENCE), RUN)
            extra = IMPRINT.format(array=array) + extra
        keep = snapshot = ""
        if self.keep_state:
            keep = "save all\n"
            snapshot = state_snapshot(self.stop, self.name)
        control = inline(CONTROL.format(array=array, supply=supply, release=release + extra, taps=taps,
                                        keep=keep, state=snapshot), RUN, "power-up control", run)
        return (f"keyram start-up {self.name}\n{self.header}\n{cells}\n"
                f".param margin_en={self.margin_en} margin_pol={self.margin_pol}\n"
                f"{text}\n{control}")


def prepare(folder, name, deck):
    """A run's own folder with its .spiceinit and deck run.sp."""
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(deck)
    return path


# CPU seconds of each simulation by name, from its own process
CPU_SECONDS = {}


def simulate(path, name):
    """ngspice on the folder's run.sp, its log kept as run.log; returns the output, and a non-zero
    exit or a failure in the log ends the bench."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=path, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout = out.read()
        log = stdout + err.read()
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(log)
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {process.returncode}, see {path}/run.log")
    problem = failed(log)
    if problem:
        raise BenchError(f"{name}: {problem!r}, see {path}/run.log")
    return stdout


def write_deck(folder, power_up, netlist):
    """The power-up's own folder with its deck."""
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
    if power_up.imprint is not None:
        figures.update(held_imprint(output, power_up.imprint, power_up.name))
    return bits, figures


def held_imprint(output, imprint, name):
    """Cells that still hold their imprint where PWR_EN falls, and the smallest split there; a cell
    that has lost it ends the bench, since the power-up would then show nothing."""
    lost = len(stats.differing(parse_cells(output, name, "imprint"), imprint))
    if lost:
        raise BenchError(f"{name}: {lost} cells lost their imprint before the power-down")
    return {"imprint_bits": stats.CELLS - lost, "imprint_split_mv": parse_figure(output, "imprint_split_mv", name)}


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
    taps["track_gate_v"] = parse_figure(log, "track_gate_v", name)
    taps["divider_vdd_ua"] = parse_figure(log, "divider_vdd_ua", name)
    if not all(0 < taps[f"tap_k_{moment}"] < taps[f"tap_m_{moment}"] < 1 for moment in MOMENTS):
        raise BenchError(f"{name}: unloaded taps out of order or range: {taps}")
    return taps


def sag(measured, unloaded, moment):
    """Fall of the bitline tap below its unloaded level, as a share of the skew between the bitlines."""
    return 100.0 * (unloaded[f"tap_k_{moment}"] - measured[f"tap_k_{moment}"]) / (1 - unloaded[f"tap_k_{moment}"])


# power-ups simulated by this process, for the CPU time per power-up
SIMULATED = []


def run_all(folder, power_ups, netlist, followers=()):
    """Every power-up as its own process, one thread each; results by name.

    A follower makes its power-up from the enrollment's start-up values and end state, so its deck
    is written and run once the enrollment has run. The enrollment goes first and the followers
    queue behind the first round of power-ups, so that they start about when it ends.
    """
    if followers:
        enrollment = next((power_up for power_up in power_ups if power_up.name == "enrollment"), None)
        if enrollment is None or not enrollment.keep_state:
            raise BenchError("a power-up made from the enrollment needs the enrollment's end state")
    paths = {power_up.name: write_deck(folder, power_up, netlist) for power_up in power_ups}
    SIMULATED.extend(paths)

    def follow(make, enrollment):
        bits = enrollment.result()[0]
        power_up = make(bits, end_state(read(os.path.join(paths["enrollment"], "state.raw"))))
        path = write_deck(folder, power_up, netlist)
        SIMULATED.append(power_up.name)
        return power_up.name, run(path, power_up)

    ordered = sorted(power_ups, key=lambda power_up: power_up.name != "enrollment")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {power_up.name: pool.submit(run, paths[power_up.name], power_up) for power_up in ordered[:WORKERS]}
        later = [pool.submit(follow, make, futures["enrollment"]) for make in followers]
        futures.update((power_up.name, pool.submit(run, paths[power_up.name], power_up)) for power_up in ordered[WORKERS:])
        results = {name: future.result() for name, future in futures.items()}
        results.update(future.result() for future in later)
        return results


def remanence_power_up(header, enrollment, state, clear=True):
    """The power-up from the complement of ENROLLMENT, imprinted on a settled array supply, through
    the power-down and, unless CLEAR is false, the clear."""
    return PowerUp("remanence" if clear else "remanence_no_clear", header, stop=remanence_stop(),
                   imprint=[1 - bit for bit in enrollment], state=state, clear=clear)


def print_remanence(name, enrollment, result):
    """Cells unlike the enrollment, the imprint held before the power-down, the residue, and the
    power-up's own CPU time."""
    bits, figures = result
    print(f"{name}_bits = {len(stats.differing(enrollment, bits))}")
    if name in CPU_SECONDS:
        print(f"{name}_core_minutes = {CPU_SECONDS[name] / 60:.3g}")
    print(f"{name}_imprint_bits = {figures['imprint_bits']:g}")
    print(f"{name}_imprint_split_mv = {figures['imprint_split_mv']:.4g}")
    print(f"residue_{name}_mv = {figures['residue_mv']:.4g}")
    print(f"split_{name}_mv = {figures['split_mv']:.4g}")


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
    power_ups = margining_power_ups(header)
    power_ups[0].keep_state = True
    power_ups.append(PowerUp("no_margin", nominal, bare=True))
    power_ups.append(PowerUp("macro", nominal, macro=True))
    unloaded = unloaded_divider(folder, "divider", nominal, netlist)
    results = run_all(folder, power_ups, netlist, [lambda bits, state: remanence_power_up(nominal, bits, state)])

    enrollment = results["enrollment"][0]
    corners = {name: results[name][0] for name in CORNERS}
    worst_name, worst = stats.worst_fhd(enrollment, corners)
    print(f"fhd_pct = {worst:.4g}")
    print_margining(results)
    print(f"mode_off_diff_bits = {len(stats.differing(enrollment, results['no_margin'][0]))}")
    print(f"macro_diff_bits = {len(stats.differing(enrollment, results['macro'][0]))}")
    print(f"ones_pct = {stats.fraction_ones_pct(enrollment):.4g}")
    for name in ["enrollment", *CORNERS]:
        print(f"residue_{name}_mv = {results[name][1]['residue_mv']:.4g}")
        print(f"split_{name}_mv = {results[name][1]['split_mv']:.4g}")
    print_skews(results, unloaded)
    print(f"divider_on_ua = {unloaded['divider_on_ua']:.4g}")
    print(f"divider_vdd_ua = {unloaded['divider_vdd_ua']:.4g}")
    print(f"track_gate_v = {unloaded['track_gate_v']:.4g}")
    print(f"worst_corner = {list(CORNERS).index(worst_name)}")
    print_remanence("remanence", enrollment, results["remanence"])
    print(f"enrollment_core_minutes = {CPU_SECONDS['enrollment'] / 60:.3g}")


def margining_power_ups(header, stop=STARTUP_STOP):
    """Enrollment, the four supply and temperature corners, and one skewed power-up per polarity."""
    nominal = header_at(header, *ENROLLMENT)
    power_ups = [PowerUp("enrollment", nominal, stop=stop)]
    power_ups += [PowerUp(name, header_at(header, vdd, temp), stop=stop) for name, (vdd, temp) in CORNERS.items()]
    power_ups += [PowerUp(f"skew_pol{polarity}", nominal, 1, polarity, stop=stop) for polarity in (0, 1)]
    return power_ups


def print_margining(results):
    """Flips at each corner against the enrollment, the cells each skewed power-up moves, the
    flagged share, and the flipped cells that margining flags."""
    enrollment = results["enrollment"][0]
    corners = {name: results[name][0] for name in CORNERS}
    skewed = [results[f"skew_pol{polarity}"][0] for polarity in (0, 1)]
    flipped = stats.flipped_cells(enrollment, corners.values())
    flagged = stats.flagged_cells(enrollment, skewed)
    for name, bits in corners.items():
        print(f"fhd_{name}_pct = {stats.fhd_pct(enrollment, bits):.4g}")
        print(f"flips_{name} = {len(stats.differing(enrollment, bits))}")
    for polarity, bits in enumerate(skewed):
        print(f"moved_pol{polarity} = {len(stats.differing(enrollment, bits))}")
    print(f"flips = {len(flipped)}")
    print(f"coverage_pct = {stats.coverage_pct(flipped, flagged):.4g}")
    print(f"flagged_pct = {stats.flagged_pct(flagged):.4g}")
    print(f"flagged_flips = {len(flipped & flagged)}")
    for cell in sorted(flipped - flagged):
        print(f"unflagged_flip_row{cell // stats.COLUMNS}_col{cell % stats.COLUMNS} = 1")
    print(f"masked_fhd_pct = {stats.masked_fhd(enrollment, corners, flagged)[1]:.4g}")


def margining_stop(process):
    """End of the margining bench's power-ups at a process corner."""
    if not process:
        raise BenchError("SIGNOFF_PROCESS is not set; run this bench through signoff")
    return SLOW_STOP if process in SLOW_PROCESSES else STARTUP_STOP


def margining(folder, header, netlist, process):
    """The margining figures alone, for the process corners: no remanence, mode-off or macro power-up."""
    results = run_all(folder, margining_power_ups(header, margining_stop(process)), netlist)
    print_margining(results)
    print_skews(results)


def margining_case(folder, header, netlist, process, path):
    """Margining of the one cell of the case file at PATH, its six devices set to the case's values
    and the rest of the array as the header has it."""
    case = cell_case.read_case(path)
    if case["process"] != process:
        raise BenchError(f"{path}: the case is for process {case['process']}, the run is at {process}")
    library, models = cell_case.kit_library()
    netlist = cell_case.apply_case(netlist, case, library, models)
    results = run_all(folder, margining_power_ups(header, margining_stop(process)), netlist)
    print_case(results, case["row"], case["column"])
    print_skews(results)


def print_case(results, row, column):
    """The cell's value at each power-up, the supply and temperature corners at which it differs
    from its enrollment, and whether either skewed power-up moves it (flagged)."""
    cell = row * stats.COLUMNS + column
    enrollment = results["enrollment"][0][cell]
    print(f"case_enrollment = {enrollment}")
    for name in CORNERS:
        print(f"case_{name} = {results[name][0][cell]}")
    for polarity in (0, 1):
        print(f"case_skew_pol{polarity} = {results[f'skew_pol{polarity}'][0][cell]}")
    flipped = sum(results[name][0][cell] != enrollment for name in CORNERS)
    flagged = stats.flagged_cells(results["enrollment"][0], [results[f"skew_pol{polarity}"][0] for polarity in (0, 1)])
    print(f"case_flipped_corners = {flipped}")
    print(f"case_flagged = {int(cell in flagged)}")


def remanence_check(folder, header, netlist):
    """The remanence power-up with the clear and with its pulse left out, each against the enrollment."""
    nominal = header_at(header, *ENROLLMENT)
    followers = [lambda bits, state, clear=clear: remanence_power_up(nominal, bits, state, clear) for clear in (True, False)]
    results = run_all(folder, [PowerUp("enrollment", nominal, keep_state=True)], netlist, followers)
    enrollment = results["enrollment"][0]
    print_remanence("remanence", enrollment, results["remanence"])
    print_remanence("remanence_no_clear", enrollment, results["remanence_no_clear"])
    print(f"residue_enrollment_mv = {results['enrollment'][1]['residue_mv']:.4g}")
    print(f"split_enrollment_mv = {results['enrollment'][1]['split_mv']:.4g}")
    print(f"enrollment_core_minutes = {CPU_SECONDS['enrollment'] / 60:.3g}")


def print_taps(prefix, measured, unloaded=None):
    """Both taps against VDDA at each moment, and with the UNLOADED divider's taps the bitline
    tap's sag in % of the skew."""
    for moment in MOMENTS:
        print(f"tap_m_{moment}_{prefix} = {measured[f'tap_m_{moment}']:.4g}")
        print(f"tap_k_{moment}_{prefix} = {measured[f'tap_k_{moment}']:.4g}")
        if unloaded is not None:
            print(f"tap_sag_{moment}_{prefix}_pct = {sag(measured, unloaded, moment):.3g}")


def print_skews(results, unloaded=None):
    """VDDA at the WL_ALL release and the taps of each skewed power-up."""
    for polarity in (0, 1):
        measured = results[f"skew_pol{polarity}"][1]
        print(f"vdda_release_pol{polarity}_mv = {measured['vdda_release_mv']:.4g}")
        print_taps(f"pol{polarity}", measured, unloaded)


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
    parser.add_argument("bench", choices=["uniqueness", "reproducibility", "margining", "margining_case"])
    parser.add_argument("case", nargs="?", help="margining_case: the case file (tests/cases/margining_cell_*.txt)")
    args = parser.parse_args()
    if (args.bench == "margining_case") != (args.case is not None):
        parser.error("a case file goes with margining_case, and only with it")
    try:
        folder = environment("SIGNOFF_DIR")
        header = read(environment("SIGNOFF_HEADER"))
        netlist = read(environment("SIGNOFF_NETLIST"))
        if args.bench == "uniqueness" and os.environ.get("KEYRAM_STEP_CHECK") == "1":
            step_check(folder, header, netlist)
        elif args.bench == "reproducibility" and os.environ.get("KEYRAM_REMANENCE_CHECK") == "1":
            remanence_check(folder, header, netlist)
        elif args.bench == "reproducibility" and os.environ.get("KEYRAM_MARGIN_GRID"):
            margin_search(folder, header, netlist, parse_grid(os.environ["KEYRAM_MARGIN_GRID"]))
        elif args.bench == "margining_case":
            margining_case(folder, header, netlist, os.environ.get("SIGNOFF_PROCESS"), args.case)
        elif args.bench == "margining":
            margining(folder, header, netlist, os.environ.get("SIGNOFF_PROCESS"))
        elif args.bench == "uniqueness":
            uniqueness(folder, header, netlist, int(environment("SIGNOFF_SEED")))
        else:
            reproducibility(folder, header, netlist)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"power_ups = {len(SIMULATED)}")
        print(f"core_minutes = {(used.ru_utime + used.ru_stime) / 60:.3g}")
    except (BenchError, stats.BitsError, cell_case.CaseError) as error:
        sys.exit(f"startup_bench: {error}")


if __name__ == "__main__":
    main()
