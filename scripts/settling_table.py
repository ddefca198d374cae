#!/usr/bin/env python3
# Gate bias settling table for the datasheet

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
FIGURES = ("gate_settle_ns", "vblo_settle_ns", "vcm_settle_ns", "conduction_settle_ns", "conduction_i_final_pct")
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)(?:_fch_mhz_(?P<fch>[\d.]+))?_plo_dbm_(?P<plo>-?[\d.]+)$")


class TableError(Exception):
    pass


def progress(message):
    print(f"settling_table: {message}", file=sys.stderr)


def read_runs(spec_dir):
    """Figures of every gate_settling run, keyed by (corner, channel MHz, LO dBm)."""
    runs = {}
    logs = sorted(Path(spec_dir).glob("gate_settling/*/post.log"))
    if not logs:
        raise TableError(f"no gate_settling runs under {spec_dir}")
    for log in logs:
        match = FOLDER.match(log.parent.name)
        if not match or match.group("corner") not in CORNERS:
            raise TableError(f"{log.parent.name}: not a corner and LO level")
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if found and found.group(1) in FIGURES:
                try:
                    figures[found.group(1)] = float(found.group(2))
                except ValueError:
                    raise TableError(f"{log}: garbled {line.strip()!r}") from None
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise TableError(f"{log}: no {', '.join(missing)}")
        key = (match.group("corner"), float(match.group("fch") or 1220), float(match.group("plo")))
        runs[key] = figures
        progress(f"read {log.parent.name}")
    return runs


def table(runs):
    order = sorted(runs, key=lambda key: (CORNERS.index(key[0]), key[1], key[2]))
    lines = [".. list-table:: Settling after the LO starts, LO alone",
             "   :header-rows: 1", "",
             "   * - Corner", "     - Channel", "     - LO", "     - Gates within 1 mV",
             "     - vblo within 1 mV", "     - vcm within 1 mV", "     - Conduction within 0.2 %",
             "     - Conduction of an i switch, settled"]
    for corner, fch, plo in order:
        figures = runs[(corner, fch, plo)]
        lines += [f"   * - {corner}", f"     - {fch:g} MHz", f"     - {plo:+g} dBm"]
        lines += [f"     - {figures[name]:.0f} ns" for name in FIGURES[:4]]
        lines.append(f"     - {figures['conduction_i_final_pct']:.2f} %")
    worst = max(runs, key=lambda key: runs[key]["gate_settle_ns"])
    return "\n".join(lines) + "\n", worst


def main():
    parser = argparse.ArgumentParser(description="Print the datasheet table of gate bias settling.")
    parser.add_argument("spec_dir", help="the spec folder of a gate_settling run, such as build/settling/spec")
    args = parser.parse_args()
    try:
        text, worst = table(read_runs(args.spec_dir))
    except TableError as error:
        print(f"settling_table: {error}", file=sys.stderr)
        return 1
    print(text)
    corner, fch, plo = worst
    progress(f"slowest gates at {corner}, {fch:g} MHz, {plo:+g} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
