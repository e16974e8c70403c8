#!/usr/bin/env python3
"""Start-up statistics of the keyram array: fraction of ones, FHD, flips, coverage, flagged share."""

import argparse
import sys

ROWS = 16
COLUMNS = 16
CELLS = ROWS * COLUMNS


class BitsError(ValueError):
    pass


def parse_bits(text, name="bits"):
    """Read 16 lines of 16 characters 0 or 1, row 0 first; blank lines and # comments are skipped."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if len(line) != COLUMNS or set(line) - {"0", "1"}:
            raise BitsError(f"{name}:{number}: expected {COLUMNS} characters of 0 and 1, got {line!r}")
        rows.append([int(bit) for bit in line])
    if len(rows) != ROWS:
        raise BitsError(f"{name}: expected {ROWS} rows, got {len(rows)}")
    return [bit for row in rows for bit in row]


def read_bits(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BitsError(f"{path}: {error.strerror}") from None
    return parse_bits(text, path)


def format_bits(bits):
    check_length(bits)
    return "".join("".join(str(bit) for bit in bits[r * COLUMNS:(r + 1) * COLUMNS]) + "\n" for r in range(ROWS))


def bits_from_volts(volts, supply):
    """Cell node voltages to bits, 1 above half the supply."""
    check_length(volts)
    if supply <= 0:
        raise BitsError(f"supply must be positive, got {supply}")
    return [1 if value > supply / 2 else 0 for value in volts]


def check_length(bits):
    if len(bits) != CELLS:
        raise BitsError(f"expected {CELLS} cells, got {len(bits)}")


def fraction_ones_pct(bits):
    check_length(bits)
    return 100.0 * sum(bits) / CELLS


def differing(a, b):
    check_length(a)
    check_length(b)
    return {i for i in range(CELLS) if a[i] != b[i]}


def fhd_pct(a, b):
    return 100.0 * len(differing(a, b)) / CELLS


def agreement_pct(a, b):
    return 100.0 - fhd_pct(a, b)


def worst_fhd(enrollment, corners):
    """Largest FHD against enrollment over named corners; returns (name, pct)."""
    if not corners:
        raise BitsError("no corner to compare with enrollment")
    figures = {name: fhd_pct(enrollment, bits) for name, bits in corners.items()}
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def flipped_cells(enrollment, corners):
    """Cells whose value at any corner differs from enrollment."""
    cells = set()
    for bits in corners:
        cells |= differing(enrollment, bits)
    return cells


def flagged_cells(normal, skewed):
    """Cells whose value in either skewed power-up differs from the normal one."""
    if not skewed:
        raise BitsError("no skewed power-up")
    cells = set()
    for bits in skewed:
        cells |= differing(normal, bits)
    return cells


def coverage_pct(flipped, flagged):
    """Share of flipped cells that are flagged; 100 when nothing flips."""
    if not flipped:
        return 100.0
    return 100.0 * len(flipped & flagged) / len(flipped)


def flagged_pct(flagged):
    return 100.0 * len(flagged) / CELLS


def masked_fhd(enrollment, corners, flagged):
    """Largest FHD against enrollment over named corners, taken over the unflagged cells only;
    returns (name, pct). With every cell flagged nothing is left to flip, and pct is 0.
    """
    if not corners:
        raise BitsError("no corner to compare with enrollment")
    if any(not isinstance(cell, int) or not 0 <= cell < CELLS for cell in flagged):
        raise BitsError(f"flagged cells must be indices 0 to {CELLS - 1}")
    kept = CELLS - len(set(flagged))
    figures = {}
    for name, bits in corners.items():
        flips = differing(enrollment, bits) - set(flagged)
        figures[name] = 100.0 * len(flips) / kept if kept else 0.0
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    ones = commands.add_parser("ones", help="fraction of ones of one bits file")
    ones.add_argument("bits")
    fhd = commands.add_parser("fhd", help="FHD between two bits files")
    fhd.add_argument("first")
    fhd.add_argument("second")
    margining = commands.add_parser("margining", help="flips, coverage and flagged share")
    margining.add_argument("--enrollment", required=True)
    margining.add_argument("--corner", action="append", required=True)
    margining.add_argument("--skewed", action="append", required=True)
    args = parser.parse_args()

    try:
        if args.command == "ones":
            print(f"ones_pct = {fraction_ones_pct(read_bits(args.bits)):.4g}")
        elif args.command == "fhd":
            print(f"fhd_pct = {fhd_pct(read_bits(args.first), read_bits(args.second)):.4g}")
        else:
            enrollment = read_bits(args.enrollment)
            corners = {path: read_bits(path) for path in args.corner}
            name, worst = worst_fhd(enrollment, corners)
            flipped = flipped_cells(enrollment, corners.values())
            flagged = flagged_cells(enrollment, [read_bits(path) for path in args.skewed])
            print(f"fhd_pct = {worst:.4g}")
            print(f"flips = {len(flipped)}")
            print(f"coverage_pct = {coverage_pct(flipped, flagged):.4g}")
            print(f"flagged_pct = {flagged_pct(flagged):.4g}")
            print(f"masked_fhd_pct = {masked_fhd(enrollment, corners, flagged)[1]:.4g}")
    except BitsError as error:
        sys.exit(f"startup_stats: {error}")


if __name__ == "__main__":
    main()
