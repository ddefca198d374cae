#!/usr/bin/env python3
# Chain mismatch with one group of blocks at a time

import argparse
import math
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GROUPS = {
    "switches": ("mixer",),
    "rf_filter": ("rf_ppf",),
    "lo_filter": ("lo_ppf", "lo_bias"),
    "if_section": ("if_amp", "if_bias", "if_ppf"),
    "if_amp": ("if_amp", "if_bias"),
    "rf_lo": ("rf_ppf", "lo_ppf", "lo_bias"),
    "if_ppf": ("if_ppf",),
    "all": ("mixer", "if_amp", "if_bias", "rf_ppf", "lo_ppf", "lo_bias", "if_ppf"),
}
CELLS = GROUPS["all"]
KIT_DEVICE = re.compile(r"^(X\S+\s.*\b(sg13_lv_nmos|sg13_lv_pmos|rppd|rhigh|cap_cmim)\b[^;]*?)(\s*;.*)?$", re.I)
CHAIN_FCH_MHZ = 1220.0
CHAIN_PLO_DBM = 8.0
FIGURES = ("irr_32_db", "irr_36_db", "irr_40_db", "irr_min_db")
LATE = ("irr_min_late_db", "irr_late_change_db")


class SplitError(Exception):
    pass


def progress(message):
    print(f"mismatch_split: {message}", flush=True)


def quiet_cell(path):
    """Turn the kit's mismatch off on every device of one cell."""
    lines = []
    count = 0
    for line in path.read_text().splitlines():
        match = KIT_DEVICE.match(line)
        if match:
            line = f"{match.group(1)} mm_ok=0{match.group(3) or ''}"
            count += 1
        lines.append(line)
    if count == 0:
        raise SplitError(f"no kit device found in {path}")
    path.write_text("\n".join(lines) + "\n")
    return count


def read_values(out):
    """Figures of every run, by run folder, from the post scripts' logs."""
    runs = {}
    for log in sorted((out / "spec" / "chain").rglob("post.log")):
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if not match or match.group(1) not in FIGURES + LATE:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise SplitError(f"{log}: garbled line {line.strip()!r}") from None
            if not math.isfinite(value) or match.group(1) in figures:
                raise SplitError(f"{log}: line {line.strip()!r} is not finite or repeats a figure")
            figures[match.group(1)] = value
        if set(figures) != set(FIGURES + LATE):
            raise SplitError(f"{log} lacks {sorted(set(FIGURES + LATE) - set(figures))}")
        runs[str(log.parent.relative_to(out / "spec" / "chain"))] = figures
    if not runs:
        raise SplitError(f"no post.log under {out}, the run did not finish")
    return runs


def summarise(samples):
    """Worst and median of each figure over the samples."""
    if not samples:
        raise SplitError("no samples to summarise")
    worst = {figure: min(values[figure] for values in samples.values()) for figure in FIGURES}
    median = {figure: statistics.median(values[figure] for values in samples.values()) for figure in FIGURES}
    return worst, median


def worst_sample(samples):
    """Name of the sample with the lowest band-minimum rejection."""
    if not samples:
        raise SplitError("no samples to rank")
    return min(samples, key=lambda name: samples[name]["irr_min_db"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("group", choices=sorted(GROUPS))
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--samples", type=int, default=16)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--fch-mhz", type=float, default=CHAIN_FCH_MHZ, help="channel centre")
    parser.add_argument("--plo-dbm", type=float, default=CHAIN_PLO_DBM, help="LO level")
    arguments = parser.parse_args()

    # copy the project and quiet the other groups
    channel = "" if arguments.fch_mhz == CHAIN_FCH_MHZ else f"_{arguments.fch_mhz:g}mhz"
    level = "" if arguments.plo_dbm == CHAIN_PLO_DBM else f"_{arguments.plo_dbm:g}dbm"
    copy = ROOT / "build" / "mismatch_split" / f"{arguments.group}_{arguments.corner}{channel}{level}"
    progress(f"mismatch in {', '.join(GROUPS[arguments.group])} only, copy in {copy.relative_to(ROOT)}")
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    for folder in ("cells", "benches", "filigree", "signoff", "build/gds"):
        if not (ROOT / folder).is_dir():
            sys.exit(f"mismatch_split: no {folder}; run make layout first")
        shutil.copytree(ROOT / folder, copy / folder)
    for cell in CELLS:
        if cell not in GROUPS[arguments.group]:
            count = quiet_cell(copy / "cells" / f"{cell}.spice")
            progress(f"{cell}: mismatch off on {count} devices")

    # run the chain
    out = copy / "out"
    command = ["signoff", "sim", "signoff/downconverter.toml", "chain", "--corner", arguments.corner,
               "--samples", str(arguments.samples), "--seed", str(arguments.seed),
               "-j", str(arguments.cores), "--out", str(out)]
    # Name both values, because without them signoff also runs every row's own channel and
    # LO level once without mismatch.
    command += ["--at", f"fch_mhz={arguments.fch_mhz:g}", "--at", f"plo_dbm={arguments.plo_dbm:g}"]

    # Simulate the schematic IF filter where its mismatch must be off, because the
    # extracted netlist brings its own kit devices, which mm_ok in the schematic does not reach.
    if "if_ppf" not in GROUPS[arguments.group]:
        command.append("--schematic")
        progress("IF filter from its schematic")
    progress(" ".join(command))
    with (copy / "sim.log").open("w") as log:
        result = subprocess.run(command, cwd=copy, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"mismatch_split: signoff sim exited {result.returncode}, see {copy / 'sim.log'}")

    # summarise the samples
    runs = read_values(out)
    for name, figures in runs.items():
        print(f"{arguments.group} {name}: " + ", ".join(f"{key} {value:.2f}" for key, value in figures.items()))
    samples = {name: figures for name, figures in runs.items() if "sample" in name}
    if len(samples) != arguments.samples:
        raise SplitError(f"{len(samples)} samples read, {arguments.samples} were run")
    worst, median = summarise(samples)
    for figure in FIGURES:
        print(f"{arguments.group} {arguments.corner} {figure}: worst {worst[figure]:.2f} dB, "
              f"median {median[figure]:.2f} dB")
    name = worst_sample(samples)
    print(f"{arguments.group} {arguments.corner} worst sample {name}: {samples[name]['irr_min_db']:.2f} dB over "
          f"the window, {samples[name]['irr_min_late_db']:.2f} dB over its second half "
          f"(change {samples[name]['irr_late_change_db']:+.2f} dB)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SplitError as error:
        sys.exit(f"mismatch_split: {error}")
