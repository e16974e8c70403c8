#!/usr/bin/env python3
"""One bit cell of the array set to given device values, for start-up cases that must not depend
on a mismatch draw.

A case file names the process corner, the cell's row and column, and for each of its six devices
the width and length with their mismatch, the threshold shift (delvto) and the mobility factor
(factuo), the four values that the kit draws for a device:

    process tt
    row 3
    column 11
    # role        w          l          delvto    factuo
    pulldown_q    141.60n    131.86n    -17.48m   0.98669
    ...

The six roles are pulldown_q, pulldown_qb, access_q, access_qb, pullup_q and pullup_qb, each named
by the node that the device drives. The devices of that cell in keyram_array are found by their
terminals (Q and QB nets xcR_C_q and xcR_C_qb) and become instances of keyram_case_nmos or
keyram_case_pmos. Those two subcircuits are typed out from the kit's mismatch library at run
time: the kit's sg13_lv_nmos and sg13_lv_pmos with each Gaussian draw replaced by a parameter, so
that the model card still sees the drawn size, as in the kit. Nothing of the kit is stored here.
"""

import os
import re

import startup_stats as stats

ROLES = ("pulldown_q", "pulldown_qb", "access_q", "access_qb", "pullup_q", "pullup_qb")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# what each role's values may be: w and l in m, delvto in V, factuo
RANGES = {"w": (50e-9, 20e-6), "l": (50e-9, 20e-6), "delvto": (-0.3, 0.3), "factuo": (0.5, 1.5)}
KIT_LIBRARY = ("ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mod_mismatch.lib")
# the kit's draws, each replaced by the case parameter
DRAWS = {
    "w": r"agauss\(w,[^']*\)",
    "l": r"agauss\(l,[^']*\)",
    "delvto": r"agauss\(0,[^']*delvto_mm[^']*\)",
    "factuo": r"agauss\(1,[^']*factuo_mm[^']*\)",
}


class CaseError(ValueError):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip(), flags=re.IGNORECASE)
    if not match:
        raise CaseError(f"{where}: {text!r} is not a number with an optional f, p, n, u or m")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def parse_case(text, name="case"):
    """The case as {'process', 'row', 'column', 'devices': {role: {w, l, delvto, factuo}}}."""
    case = {"devices": {}}
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{name}, line {number_}"
        fields = line.split()
        key = fields[0]
        if key in ("process", "row", "column"):
            if len(fields) != 2:
                raise CaseError(f"{where}: expected '{key} VALUE'")
            if key in case:
                raise CaseError(f"{where}: {key} given twice")
            if key == "process":
                if fields[1] not in PROCESSES:
                    raise CaseError(f"{where}: process {fields[1]!r} is not one of {', '.join(PROCESSES)}")
                case[key] = fields[1]
            else:
                size = stats.ROWS if key == "row" else stats.COLUMNS
                if not fields[1].isdigit() or not 0 <= int(fields[1]) < size:
                    raise CaseError(f"{where}: {key} {fields[1]!r} is not 0 to {size - 1}")
                case[key] = int(fields[1])
        elif key in ROLES:
            if len(fields) != 5:
                raise CaseError(f"{where}: expected '{key} W L DELVTO FACTUO'")
            if key in case["devices"]:
                raise CaseError(f"{where}: {key} given twice")
            values = {}
            for parameter, field in zip(("w", "l", "delvto", "factuo"), fields[1:]):
                value = number(field, where)
                low, high = RANGES[parameter]
                if not low <= value <= high:
                    raise CaseError(f"{where}: {parameter} {field} is outside {low:g} to {high:g}")
                values[parameter] = value
            case["devices"][key] = values
        else:
            raise CaseError(f"{where}: unknown key {key!r}")
    missing = [key for key in ("process", "row", "column") if key not in case]
    missing += [role for role in ROLES if role not in case["devices"]]
    if missing:
        raise CaseError(f"{name}: missing {', '.join(missing)}")
    return case


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise CaseError(f"{path}: {error.strerror}") from None


def read_case(path):
    return parse_case(read_text(path), path)


def kit_subcircuits(library, models_folder):
    """keyram_case_nmos and keyram_case_pmos from the text of the kit's mismatch library."""
    out = []
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.subckt\s+sg13_lv_{kind}\s.*?^\.ends\b[^\n]*", library,
                          flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise CaseError(f"kit library: no subcircuit sg13_lv_{kind}")
        text = match.group(0)
        for parameter, pattern in DRAWS.items():
            text, count = re.subn(pattern, f"case_{parameter}", text)
            if count == 0:
                raise CaseError(f"kit library: sg13_lv_{kind} has no draw of {parameter}")
        if "agauss" in text:
            raise CaseError(f"kit library: sg13_lv_{kind} keeps a draw that the case does not set")
        text = re.sub(rf"^\.subckt\s+sg13_lv_{kind}\s+d g s b",
                      f".subckt keyram_case_{kind} d g s b\n+ case_w=1u case_l=1u case_delvto=0 case_factuo=1",
                      text, count=1, flags=re.IGNORECASE)
        text = re.sub(r"^(\s*\.include\s+)(\S+)",
                      lambda found: found.group(1) + os.path.join(models_folder, found.group(2)),
                      text, flags=re.MULTILINE | re.IGNORECASE)
        out.append(f"* typed out by scripts/cell_case.py from the kit's sg13_lv_{kind}, draws replaced by parameters\n{text}")
    return "\n".join(out) + "\n"


def role_of(fields, row, column):
    """The role of an extracted device of cell (ROW, COLUMN), or None."""
    name, d, g, s, b, model = fields[:6]
    q, qb = f"xc{row}_{column}_q", f"xc{row}_{column}_qb"
    ends = {d, s}
    if model == "sg13_lv_nmos":
        if g == qb and ends == {q, "VSS"}:
            return "pulldown_q"
        if g == q and ends == {qb, "VSS"}:
            return "pulldown_qb"
        if g == f"WL{row}" and ends == {q, f"BL{column}"}:
            return "access_q"
        if g == f"WL{row}" and ends == {qb, f"BLB{column}"}:
            return "access_qb"
    if model == "sg13_lv_pmos":
        if g == qb and ends == {q, "VDDA"}:
            return "pullup_q"
        if g == q and ends == {qb, "VDDA"}:
            return "pullup_qb"
    return None


def apply_case(netlist, case, library, models_folder):
    """NETLIST with the case cell's six devices in keyram_array set to the case's values."""
    match = re.search(r"^\.subckt\s+keyram_array\b.*?^\.ends\b", netlist, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CaseError("netlist: no subcircuit keyram_array")
    block = match.group(0)
    found = {}
    lines = block.split("\n")
    for number_, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        role = role_of(fields, case["row"], case["column"])
        if role is None:
            continue
        if role in found:
            raise CaseError(f"netlist: cell ({case['row']}, {case['column']}) has two {role} devices")
        values = case["devices"][role]
        kind = fields[5].split("_")[-1]
        lines[number_] = (" ".join(fields[:5] + [f"keyram_case_{kind}"] + fields[6:])
                          + f" case_w={values['w']:.6g} case_l={values['l']:.6g}"
                          + f" case_delvto={values['delvto']:.6g} case_factuo={values['factuo']:.6g}")
        found[role] = fields[0]
    missing = [role for role in ROLES if role not in found]
    if missing:
        raise CaseError(f"netlist: cell ({case['row']}, {case['column']}) has no {', '.join(missing)} device")
    block = "\n".join(lines)
    return (netlist[:match.start()] + block + netlist[match.end():] + "\n"
            + kit_subcircuits(library, models_folder))


def kit_library():
    """Text and folder of the kit's mismatch library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CaseError("PDK_ROOT is not set")
    path = os.path.join(root, *KIT_LIBRARY)
    return read_text(path), os.path.dirname(path)
