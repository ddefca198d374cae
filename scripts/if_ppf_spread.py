# Phase-to-phase capacitance spread of the extracted IF filter array

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "cells" / "if_ppf_values.json"
PHASES = ("i_p", "q_p", "i_n", "q_n")
FILTERS = ("a", "b")
BOUND = 0.003


class SpreadError(Exception):
    pass


def progress(message):
    print(f"if_ppf_spread: {message}", file=sys.stderr)


def stage_capacitors(path=VALUES):
    try:
        stages = json.loads(Path(path).read_text())["stages"]
        values = [float(stage["c_f"]) for stage in stages]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SpreadError(f"cannot read the stage capacitors from {path}: {error}") from None
    if len(values) < 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise SpreadError(f"{path}: stage capacitors {values} are not positive numbers")
    return values


def read_capacitors(path):
    """Capacitors of the if_ppf subcircuit: {(node, node): farads}, vss included as a node."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error}") from None
    match = re.search(r"^\.subckt if_ppf .*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SpreadError(f"{path}: no if_ppf subcircuit")
    pairs = {}
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise SpreadError(f"{path}: garbled capacitor {line.strip()!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise SpreadError(f"{path}: garbled capacitor {line.strip()!r}") from None
        if not (math.isfinite(value) and value >= 0):
            raise SpreadError(f"{path}: capacitor {line.strip()!r} is not a value >= 0")
        key = tuple(sorted(fields[1:3]))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise SpreadError(f"{path}: the if_ppf subcircuit holds no wiring capacitance, so it is not extracted")
    return pairs


def node_totals(pairs):
    """Each node's capacitance to vss and to every other node."""
    grounded = {}
    coupled = {}
    for (first, second), value in pairs.items():
        for node, other in ((first, second), (second, first)):
            if node == "vss":
                continue
            target = grounded if other == "vss" else coupled
            target[node] = target.get(node, 0.0) + value
    return grounded, coupled


def groups(stages):
    """Node groups of four phases with the stage capacitor that bounds them.

    A node between two stages is bounded by the smaller of the two stage capacitors.
    """
    rows = []
    for name in FILTERS:
        rows.append((f"{name} stage 1 inputs", [f"{name}_{p}" for p in PHASES], stages[0]))
        for stage in range(1, len(stages)):
            rows.append((f"{name} stage {stage} outputs", [f"{name}{stage}_{p}" for p in PHASES],
                         min(stages[stage - 1], stages[stage])))
    rows.append(("outputs", ["out_p", "out_n"], stages[-1]))
    return rows


def spread_table(pairs, stages):
    grounded, coupled = node_totals(pairs)
    table = []
    for label, nodes, capacitor in groups(stages):
        missing = [node for node in nodes if node not in grounded]
        if missing:
            raise SpreadError(f"no capacitance to vss on {', '.join(missing)}, the netlist is not the drawn array")
        to_vss = [grounded[node] for node in nodes]
        to_nodes = [coupled.get(node, 0.0) for node in nodes]
        limit = BOUND * capacitor
        spread_vss = max(to_vss) - min(to_vss)
        spread_nodes = max(to_nodes) - min(to_nodes)
        table.append({"nodes": label, "vss_f": sum(to_vss) / len(to_vss), "spread_vss_f": spread_vss,
                      "coupled_f": sum(to_nodes) / len(to_nodes), "spread_coupled_f": spread_nodes,
                      "limit_f": limit, "met": spread_vss <= limit and spread_nodes <= limit})
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="a netlist that holds the extracted if_ppf subcircuit")
    parser.add_argument("--values", default=str(VALUES))
    arguments = parser.parse_args()
    try:
        progress(f"reading {arguments.netlist}")
        table = spread_table(read_capacitors(arguments.netlist), stage_capacitors(arguments.values))
    except SpreadError as error:
        print(f"if_ppf_spread: {error}", file=sys.stderr)
        return 2
    print(f"{'nodes':22} {'to vss':>9} {'spread':>8} {'to nodes':>9} {'spread':>8} {'limit':>8}")
    for row in table:
        print(f"{row['nodes']:22} {row['vss_f'] * 1e15:7.2f}fF {row['spread_vss_f'] * 1e15:6.2f}fF "
              f"{row['coupled_f'] * 1e15:7.2f}fF {row['spread_coupled_f'] * 1e15:6.2f}fF "
              f"{row['limit_f'] * 1e15:6.2f}fF {'met' if row['met'] else 'MISSED'}")
    missed = [row["nodes"] for row in table if not row["met"]]
    if missed:
        print(f"if_ppf_spread: spread above 0.3 % of the stage capacitor at {', '.join(missed)}", file=sys.stderr)
        return 1
    progress("every spread is within 0.3 % of its stage capacitor")
    return 0


if __name__ == "__main__":
    sys.exit(main())
