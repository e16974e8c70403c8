#!/usr/bin/env python3
"""Self-checking Icarus bench of the margining sequencer around the macro's real-number model."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/keyram_seq.sv", "rtl/keyram_model.sv", "benches/keyram_seq_tb.sv"]
FIGURES = ("unknown_outputs", "failures")

# margining skew of the model, in volts
SKEW = 0.005


class BenchError(RuntimeError):
    pass


def imbalance(row, column):
    """Cell imbalance in volts: -19.5 to +20.5 mV in 1 mV steps, never zero and never at the skew."""
    return ((37 * row + 11 * column + 5) % 41 - 20 + 0.5) * 1e-3


def imbalance_text():
    lines = ["# row column imbalance_volts, written by scripts/sequencer_bench.py"]
    for row in range(16):
        for column in range(16):
            lines.append(f"{row} {column} {imbalance(row, column):.6f}")
    return "\n".join(lines) + "\n"


def expected_words(values, skew):
    """Reference and flag words from {(row, column): volts}: bit c of word r is column c of row r.

    A cell starts at 1 for a positive imbalance, and a skew of either sign flips it only where
    the imbalance is smaller than the skew.
    """
    reference, flags = [0] * 16, [0] * 16
    for (row, column), volts in values.items():
        if volts == 0 or abs(volts) == skew:
            raise BenchError(f"row {row} column {column}: imbalance {volts} V ties with the skew or zero")
        if volts > 0:
            reference[row] |= 1 << column
        if abs(volts) < skew:
            flags[row] |= 1 << column
    return reference, flags


def parse_log(text):
    """The two figures of a bench log. A fatal, a missing, repeated or garbled figure line fails."""
    if re.search(r"^(FATAL|ERROR)\b", text, flags=re.MULTILINE):
        raise BenchError("simulation stopped: " + next(
            line for line in text.splitlines() if re.match(r"(FATAL|ERROR)\b", line)))
    figures = {}
    for name in FIGURES:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise BenchError(f"log: no line '{name} = N'")
        if len(lines) > 1:
            raise BenchError(f"log: {len(lines)} lines '{name} = N'")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise BenchError(f"log: garbled line '{lines[0].strip()}'")
        figures[name] = int(match.group(1))
    return figures


def run(folder):
    values = {(row, column): imbalance(row, column) for row in range(16) for column in range(16)}
    reference, flags = expected_words(values, SKEW)

    imbalance_path = os.path.join(folder, "imbalance.txt")
    expected_path = os.path.join(folder, "expected.hex")
    with open(imbalance_path, "w") as handle:
        handle.write(imbalance_text())
    with open(expected_path, "w") as handle:
        handle.write("".join(f"{word:04x}\n" for word in reference + flags))

    program = os.path.join(folder, "keyram_seq_tb.vvp")
    compile_log = os.path.join(folder, "compile.log")
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    with open(compile_log, "w") as log:
        status = subprocess.run(["iverilog", "-g2012", "-o", program, *sources],
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        with open(compile_log) as log:
            sys.stderr.write(log.read())
        raise BenchError(f"iverilog failed with status {status}")

    # Noise stays off, so the expected words follow from the imbalances alone.
    command = ["vvp", "-n", program, f"+imbalance={imbalance_path}", f"+skew={SKEW}",
               f"+expected={expected_path}"]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "sequencer.log"), "w") as log:
        log.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:])
        raise BenchError(f"vvp failed with status {result.returncode}")
    return parse_log(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    os.makedirs(args.dir, exist_ok=True)
    try:
        figures = run(os.path.abspath(args.dir))
    except (BenchError, OSError) as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
