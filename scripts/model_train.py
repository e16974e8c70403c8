#!/usr/bin/env python3
"""Fit the model's imbalance weights on transistor power-ups of seeds that CI does not score."""

import argparse
import concurrent.futures
import glob
import json
import os
import resource
import shlex
import subprocess
import sys
import time

import model_bench as model
import startup_stats as stats

ROOT = model.ROOT
CONFIG = os.path.join(ROOT, "signoff", "keyram.toml")
SENSITIVITY = os.path.join(ROOT, "doc", "runs", "sensitivity.txt")

# corners of the model row: process, supply, temperature
CORNERS = {"tt": ("tt", 1.2, 27), "ss": ("ss", 1.08, -40), "ff": ("ff", 1.32, 125),
           "sf": ("sf", 1.08, -40), "fs": ("fs", 1.32, 125)}

# --seed 9 draws the sign-off samples from 90001 on; the scored samples are 1 to 4
SEED = 9


class TrainError(RuntimeError):
    pass


def needed(corners):
    """Every condition the model bench uses: the corner, enrollment and 125 C, per process."""
    wanted = [(corner, *CORNERS[corner][1:]) for corner in corners]
    for corner in corners:
        vdd = CORNERS[corner][1]
        for vdd_at, temp_at in (model.ENROLLMENT, (vdd, model.HOT)):
            if (corner, vdd_at, temp_at) not in wanted:
                wanted.append((corner, vdd_at, temp_at))
    return wanted


def parse_sensitivity(text, name="sensitivity"):
    """Pull-up weight of the Q side device by (temp, vdd), from the recorded sensitivity run."""
    weights = {}
    header = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == ["temp_c", "vdd_v"]:
            header = fields
            continue
        if header and len(fields) == len(header):
            try:
                row = dict(zip(header, (float(field) for field in fields)))
            except ValueError:
                raise TrainError(f"{name}: garbled line {line!r}") from None
            weights[row["temp_c"], row["vdd_v"]] = row["pull_up_q"]
    if not weights:
        raise TrainError(f"{name}: no weight table")
    return weights


def sensitivity_pull_up(table, vdd, temp):
    """The pull-up weight in the bench's sign, interpolated in supply at the recorded temperature."""
    supplies = sorted(vdd_at for temp_at, vdd_at in table if temp_at == temp)
    if len(supplies) < 2 or not supplies[0] <= vdd <= supplies[-1]:
        raise TrainError(f"sensitivity: no weights around {vdd} V at {temp} C")
    low, high = supplies[0], supplies[-1]
    share = (vdd - low) / (high - low)
    weight = (1 - share) * table[temp, low] + share * table[temp, high]
    # the sensitivity run weighs a weakening offset, the pull-up term a stronger Q side pull-up
    return -weight


def load(folder):
    """Terms, ramp term and bits of every training sample under a signoff sim output folder."""
    samples = []
    for path in sorted(glob.glob(os.path.join(folder, "spec", "model", "*", "training.json"))):
        with open(path) as handle:
            record = json.load(handle)
        try:
            terms = {}
            for key, values in record["terms"].items():
                term, level = key.split()
                terms[term, float(level)] = [float(value) for value in values]
            bits = [int(bit) for bit in record["bits"]]
            ramp = [float(value) for value in record["ramp"]]
        except (KeyError, ValueError, AttributeError) as error:
            raise TrainError(f"{path}: garbled training record ({error})") from None
        stats.check_length(bits)
        if len(ramp) != len(bits):
            raise TrainError(f"{path}: ramp term of {len(ramp)} cells")
        samples.append((os.path.basename(os.path.dirname(path)), terms, bits, ramp))
    if not samples:
        raise TrainError(f"{folder}: no training record")
    return samples


def joined(samples):
    terms = {}
    bits = []
    ramp = []
    for _, sample_terms, sample_bits, sample_ramp in samples:
        for key, values in sample_terms.items():
            terms.setdefault(key, []).extend(values)
        bits += sample_bits
        ramp += sample_ramp
    return terms, bits, ramp


def agreement(weights, samples):
    return [model.agreement_pct(model.signs(weights.imbalance(terms, ramp)), bits)
            for _, terms, bits, ramp in samples]


def best_sensitivity_level(samples, pull_up):
    """The decision level at which the sensitivity weights agree best."""
    best = None
    for level in model.LEVELS:
        weights = model.Weights("", 0, 0, level, pull_up, 1.0, 0.0, 0.0)
        score = sum(agreement(weights, samples))
        if best is None or score > best[0]:
            best = (score, weights)
    return best[1]


def folder_of(base, process, vdd, temp):
    return os.path.join(base, f"{process}_{vdd:g}v_{temp:g}c".replace("-", "m"))


def simulate(corner, vdd, temp, folder, samples, jobs):
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", str(samples), "--seed", str(SEED),
               "-j", str(jobs), "--out", folder]
    process, corner_vdd, corner_temp = CORNERS[corner]
    if (vdd, temp) != (corner_vdd, corner_temp):
        command += ["--at", f"vdd={vdd}", "--at", f"temp={temp}"]
    # signoff sim exits non-zero here whatever happens, since training prints none of the rows'
    # figures; every sample must leave its record
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, "KEYRAM_MODEL_TRAIN": "1"},
                            capture_output=True, text=True)
    records = glob.glob(os.path.join(folder, "spec", "model", "*", "training.json"))
    if len(records) != samples:
        raise TrainError(f"{' '.join(command)} left {len(records)} of {samples} training records:\n"
                         f"{(result.stdout + result.stderr)[-2000:]}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff,sf,fs")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "signoff", "model_train"))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2, 3), help="samples simulated at once")
    parser.add_argument("--samples", type=int, default=2, choices=range(2, 9), help="training samples a condition")
    parser.add_argument("--reuse", action="store_true", help="keep the records already in FOLDER and simulate only what is missing")
    parser.add_argument("--weights", default=model.WEIGHTS)
    parser.add_argument("--output")
    parser.add_argument("--note", action="append", default=[], help="a line for the record")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        sensitivity = parse_sensitivity(model.startup_bench.read(SENSITIVITY), SENSITIVITY)
        wanted = needed(args.corners.split(","))

        # simulations
        missing = [(corner, vdd, temp) for corner, vdd, temp in wanted
                   if not (args.reuse and glob.glob(os.path.join(folder_of(args.folder, CORNERS[corner][0], vdd, temp),
                                                                 "spec", "model", "*", "training.json")))]
        # conditions at once, and the cores left over go to each condition's samples
        conditions = max(1, min(args.jobs, len(missing)))
        with concurrent.futures.ThreadPoolExecutor(max_workers=conditions) as pool:
            runs = [pool.submit(simulate, corner, vdd, temp, folder_of(args.folder, CORNERS[corner][0], vdd, temp),
                                args.samples, max(1, args.jobs // conditions))
                    for corner, vdd, temp in missing]
            for run in runs:
                run.result()

        # fits
        rows, lines = [], []
        for corner, vdd, temp in wanted:
            process = CORNERS[corner][0]
            samples = load(folder_of(args.folder, process, vdd, temp))
            level, pull_up, pull_down, ramp, offset_mv = model.fit(*joined(samples))
            fitted = model.Weights(process, vdd, temp, level, pull_up, pull_down, ramp, offset_mv)
            temp_key = min((-40, 27, 125), key=lambda recorded: abs(recorded - temp))
            recorded = best_sensitivity_level(samples, sensitivity_pull_up(sensitivity, vdd, temp_key))
            fitted_pct, recorded_pct = agreement(fitted, samples), agreement(recorded, samples)
            chosen = fitted if sum(fitted_pct) >= sum(recorded_pct) else recorded
            rows.append(model.Weights(process, vdd, temp, chosen.level, chosen.pull_up, chosen.pull_down,
                                      chosen.ramp, chosen.offset_mv))
            ones = [stats.fraction_ones_pct(bits) for _, _, bits, _ in samples]
            lines.append(f"| {process} | {vdd:g} | {temp:g} | {', '.join(name.split('_')[-1] for name, *_ in samples)}"
                         f" | {', '.join(f'{value:.1f}' for value in ones)}"
                         f" | {fitted.level:g} V, {fitted.pull_up:g}, {fitted.ramp:g} mV/fF, {fitted.offset_mv:g} mV"
                         f" | {', '.join(f'{value:.2f}' for value in fitted_pct)}"
                         f" | {recorded.level:g} V, {recorded.pull_up:.3g}"
                         f" | {', '.join(f'{value:.2f}' for value in recorded_pct)}"
                         f" | {'fitted' if chosen is fitted else 'sensitivity'} |")
    except (TrainError, model.ModelError, model.startup_bench.BenchError, stats.BitsError, OSError) as error:
        sys.exit(f"model_train: {error}")

    with open(args.weights, "w") as handle:
        handle.write(model.format_weights(rows))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    command = " ".join(["python3", "scripts/model_train.py", *map(shlex.quote, argv)])
    text = "\n".join([
        f"command: {command}",
        f"samples: from {SEED}0001 on (--seed {SEED}), which CI does not score, as listed; extracted array, every"
        " other block a schematic",
        "terms: each cell's bitline current ratio at the level, referred to volts by the reference device's"
        " logarithmic slope; the ramp term is the wire capacitance from Q to nets held at ground during the"
        " ramp, less that from QB, in fF, from the extracted array",
        "fitted: pull-down weight 1, pull-up weight, ramp weight and offset searched on a grid, decision level"
        f" searched over {', '.join(f'{level:g}' for level in model.LEVELS)} V, all samples together",
        "sensitivity: pull-down weight 1 and the pull-up weight of doc/runs/sensitivity.txt at the nearest"
        " recorded temperature, no ramp term, no offset, decision level searched",
        "agreement: per sample, model with noise off against the transistor power-up of the same sample",
        "",
        "| Process | VDD | Temp | Samples | Ones % | Fitted | Agreement % | Sensitivity | Agreement % | Chosen |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *lines,
        "",
        f"{len(lines)} conditions, {len(missing)} simulated, in {time.monotonic() - started:.0f} s;"
        f" CPU time of the simulations {usage.ru_utime:.0f} s user, {usage.ru_stime:.0f} s system",
        *args.note,
        ""])
    print(text)
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
