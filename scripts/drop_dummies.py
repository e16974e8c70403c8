#!/usr/bin/env python3
"""Copy an extracted netlist without its shorted dummy transistors (drain, gate and source on one net)."""

import argparse
import sys


class NetlistError(ValueError):
    pass


def is_shorted_dummy(fields):
    """A transistor line 'Xn D G S B model ...' whose drain, gate and source share one net."""
    if len(fields) < 6 or not fields[0].upper().startswith("X") or "=" in "".join(fields[1:6]):
        return False
    if not fields[5].startswith(("sg13_lv_nmos", "sg13_lv_pmos")):
        return False
    return fields[1] == fields[2] == fields[3]


def drop_dummies(text):
    """The netlist text without shorted dummies, and how many were dropped."""
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        raise NetlistError("no subcircuit in the netlist")
    kept = []
    dropped = 0
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if number + 1 < len(lines) and lines[number + 1].startswith("+"):
            raise NetlistError(f"line {number + 2}: continuation lines are not handled")
        if is_shorted_dummy(line.split()):
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            text, dropped = drop_dummies(handle.read())
    except (OSError, NetlistError) as error:
        sys.exit(f"drop_dummies: {args.source}: {error}")
    if dropped == 0:
        sys.exit(f"drop_dummies: {args.source}: no shorted dummy found")
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"dropped {dropped} shorted dummies")


if __name__ == "__main__":
    main()
