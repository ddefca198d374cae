# Band switch stress bench

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "downconverter.spice"
BAND_PINS = ROOT / "benches" / "band_pins.spice"
TOP_CELL = "downconverter"
FILTERS = ("rf_ppf", "lo_ppf")
BITS = 5
STOP_S = 0.5e-6
WINDOW_S = 0.1e-6
STEPS_PER_PERIOD = 42
TIMEOUT_S = 1800
RECORD = "bank_stress.dat"
DRIFTS = {"bank_vgc_max_v": ("bank_vgc_drift_mv", 1e3), "bank_junction_min_v": ("bank_junction_drift_mv", 1e3),
          "bank_ron_max_ohm": ("bank_ron_drift_ohm", 1.0)}

SWITCH = re.compile(r"^(XMb([12])([a-d])(\d))\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", re.I)
UNIT = re.compile(r"^(XCb([12])([a-d])(\d))\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([\d.eE+-]+)u?\b", re.I)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Switch:
    cell: str
    name: str
    stage: int
    phase: str
    bit: int
    model: str
    largest: bool

    def vector(self, path, quantity):
        return f"@n.{path}.{self.name.lower()}.n{self.model.lower()}[{quantity}]"


def progress(message):
    print(f"bank_stress: {message}", file=sys.stderr)


# Netlist

def subcircuit(text, name):
    """The body of one .subckt, or None."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?$(.*?)^\.ends\b", text, re.I | re.M | re.S)
    return match.group(1) if match else None


def unit_area(params, line):
    sizes = {key.lower(): float(value) for key, value in SIZE.findall(params)}
    if "w" not in sizes or "l" not in sizes:
        raise BenchError(f"no w and l on {line.strip()!r}")
    return sizes["w"] * sizes["l"]


def bank_switches(netlist, filters=FILTERS):
    """The band switches of each filter, found by the names XMb<stage><phase><bit> and XCb<stage><phase><bit>.

    The largest unit of each stage and phase is its highest bit, and its capacitor must be the largest there.
    """
    found = []
    for cell in filters:
        body = subcircuit(netlist, cell)
        if body is None:
            raise BenchError(f"no subcircuit {cell} in the netlist")
        switches, units = {}, {}
        for line in body.splitlines():
            line = line.split(";")[0].strip()
            if match := SWITCH.match(line):
                switches[match.group(1)] = (int(match.group(2)), match.group(3).lower(), int(match.group(4)),
                                            match.group(5))
            elif match := UNIT.match(line):
                units[match.group(1)[3:].lower()] = unit_area(match.group(5), line)
        if not switches:
            raise BenchError(f"{cell} has no bank switches XMb<stage><phase><bit>")
        groups = {}
        for name, (stage, phase, bit, model) in switches.items():
            if bit >= BITS:
                raise BenchError(f"{cell}: {name} names bit {bit}, the band code has {BITS}")
            if name[3:].lower() not in units:
                raise BenchError(f"{cell}: {name} has no unit capacitor XCb{name[3:]}")
            groups.setdefault((stage, phase), []).append(bit)
        for (stage, phase), bits in groups.items():
            top = max(bits)
            areas = {bit: units[f"{stage}{phase}{bit}"] for bit in bits}
            if max(areas.values()) > areas[top]:
                raise BenchError(f"{cell}: in stage {stage} phase {phase} bit {top} is not the largest unit")
        for name, (stage, phase, bit, model) in sorted(switches.items()):
            found.append(Switch(cell, name, stage, phase, bit, model, bit == max(groups[(stage, phase)])))
    return found


def instance_paths(top, filters=FILTERS):
    """Hierarchical path of each filter in the bench, xdut.<instance>."""
    body = subcircuit(top, TOP_CELL)
    if body is None:
        raise BenchError(f"no subcircuit {TOP_CELL} in {TOP.name}")
    paths = {}
    for cell in filters:
        names = [line.split()[0] for line in body.splitlines()
                 if line.strip() and line.split()[0][:1].lower() == "x" and line.split()[-1].lower() == cell]
        if len(names) != 1:
            raise BenchError(f"{TOP_CELL} holds {len(names)} instances of {cell}, expected one")
        paths[cell] = f"xdut.{names[0].lower()}"
    return paths


# Deck

def source_amplitude(level_dbm):
    """Peak of each side's source for level_dbm into 100 ohm differential."""
    return math.sqrt(0.4 * 10 ** (level_dbm / 10)) / math.sqrt(2)


def deck(header, netlist, switches, paths, fch_mhz, plo_dbm):
    vectors = ["v(vdd)", *(f"v(band{bit})" for bit in range(BITS))]
    for switch in switches:
        path = paths[switch.cell]
        vectors += [switch.vector(path, quantity) for quantity in ("vgs", "vds", "vsb", "ijd", "ijs")]
        if switch.largest:
            vectors.append(switch.vector(path, "gds"))
    alo = source_amplitude(plo_dbm)
    # Take 42 steps a LO period, so that a sampled crest reads at most 0.3 % low.
    step_s = 1 / (STEPS_PER_PERIOD * (fch_mhz - 36.125) * 1e6)

    # Record the window and the one before it, whose difference shows that the bias has settled.
    record_from_s = STOP_S - 2 * WINDOW_S
    saves = "\n".join(f".save {vector}" for vector in vectors)
    return f"""bank_stress: band switches of the tuned filters with the LO alone
.include {header}
.include {netlist}
.include {TOP}
.options klu reltol=1e-3
.param fch_mhz = {fch_mhz}
.param flo = {{(fch_mhz - 36.125)*1e6}}
.include {BAND_PINS}
vdd vdd 0 {{vdd}}
vlo_p lo_src_p 0 sin(0 {alo} {{flo}})
vlo_n lo_src_n 0 sin(0 {-alo} {{flo}})
rlo_p lo_src_p lop 50
rlo_n lo_src_n lon 50
rrf_p rfp 0 50
rrf_n rfn 0 50
xdut vdd 0 rfp rfn lop lon outp outn band0 band1 band2 band3 band4 {TOP_CELL}
cload outp outn 2p
rload outp outn 10k
{saves}
.control
tran {step_s:.6e} {STOP_S} {record_from_s:.6g} {step_s:.6e}
set wr_singlescale
set wr_vecnames
wrdata {RECORD} {" ".join(vectors)}
.endc
.end
"""


# Record

def read_record(path):
    """Columns of a wrdata record with one time column, by vector name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise BenchError(f"{path}: no samples")
    names = lines[0].split()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: garbled sample") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BenchError(f"{path}: {len(names)} names but rows of another length")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: a sample is not finite")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def column(record, name):
    if name.lower() not in record:
        raise BenchError(f"the record has no vector {name}")
    return record[name.lower()]


def bits_on(record):
    vdd = float(np.mean(column(record, "v(vdd)")))
    return {bit for bit in range(BITS) if np.mean(column(record, f"v(band{bit})")) > vdd / 2}


def stress(record, switches, paths, window_s=WINDOW_S, before_s=0.0):
    """Worst on-resistance, junction and gate-to-channel voltage over the window_s that ends before_s ahead of
    the record's end, with the device of each.

    The model reports vgs, vds and vsb from its lower-potential terminal, so vsb is the lower junction
    and vgs, vgs - vds are the gate against both ends of the channel. It reports the junction
    currents ijd and ijs positive in forward bias and negative for the reverse leakage, so the forward
    figure is the larger of the two and reads negative while every junction stays reverse-biased.
    """
    time = column(record, "time")
    stop = time[-1] - before_s
    tolerance = window_s * 1e-6
    keep = (time >= stop - window_s - tolerance) & (time <= stop + tolerance)
    if np.count_nonzero(keep) < 10 or stop - time[keep][0] < 0.9 * window_s:
        raise BenchError(f"the record covers {1e9 * (time[-1] - time[0]):.1f} ns, not the {1e9 * window_s:.0f} ns window "
                         f"ending {1e9 * before_s:.0f} ns before its end")
    on = bits_on(record)
    worst = {}

    def take(figure, value, switch, larger):
        if figure not in worst or (value > worst[figure][0] if larger else value < worst[figure][0]):
            worst[figure] = (value, switch)

    for switch in switches:
        path = paths[switch.cell]
        vgs, vds, vsb = (column(record, switch.vector(path, quantity))[keep] for quantity in ("vgs", "vds", "vsb"))
        gate = max(np.max(np.abs(vgs)), np.max(np.abs(vgs - vds)))
        drain, source = (column(record, switch.vector(path, quantity))[keep] for quantity in ("ijd", "ijs"))
        forward = max(np.max(drain), np.max(source))
        for prefix in ("bank", switch.cell):
            take(f"{prefix}_vgc_max_v", float(gate), switch, True)
            take(f"{prefix}_junction_min_v", float(np.min(vsb)), switch, False)
            take(f"{prefix}_junction_forward_max_a", float(forward), switch, True)
        if switch.largest and switch.bit in on:
            gds = column(record, switch.vector(path, "gds"))[keep]
            if np.min(gds) <= 0:
                raise BenchError(f"{switch.cell} {switch.name} is on but does not conduct")
            for prefix in ("bank", switch.cell):
                take(f"{prefix}_ron_max_ohm", float(np.max(1 / gds)), switch, True)
    return worst, on


def drifts(record, switches, paths, window_s=WINDOW_S):
    """Change of each row's figure from the window_s before the last window to the last one."""
    late, _ = stress(record, switches, paths, window_s)
    early, _ = stress(record, switches, paths, window_s, before_s=window_s)
    return {name: scale * (late[figure][0] - early[figure][0])
            for figure, (name, scale) in DRIFTS.items() if figure in late and figure in early}


# Run

def simulate(folder, text):
    path = Path(folder) / "bank_stress.sp"
    path.write_text(text)
    progress(f"running {path.name}")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (Path(folder) / "bank_stress.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit status {result.returncode}")
    for line in log.splitlines():
        if re.search(r"\berror\b|Transient op|timestep too small", line, re.I):
            raise BenchError(f"ngspice: {line.strip()}")
    return Path(folder) / RECORD


def main(argv=None):
    parser = argparse.ArgumentParser(description="Band switch stress over the LO cycle")
    parser.add_argument("--filters", default=",".join(FILTERS),
                        help="filter cells whose banks are read, comma separated (default: both)")
    filters = tuple(parser.parse_args(argv).filters.split(","))
    folder, header, netlist = (os.environ.get(f"SIGNOFF_{key}") for key in ("DIR", "HEADER", "NETLIST"))
    if not (folder and header and netlist):
        progress("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        return 2
    try:
        fch_mhz = float(os.environ.get("SIGNOFF_FCH_MHZ", "1220"))
        plo_dbm = float(os.environ.get("SIGNOFF_PLO_DBM", "8"))
        switches = bank_switches(Path(netlist).read_text(), filters)
        paths = instance_paths(TOP.read_text(), filters)
        for cell in filters:
            count = sum(switch.cell == cell for switch in switches)
            progress(f"{cell}: {count} bank switches")
        record = read_record(simulate(folder, deck(header, netlist, switches, paths, fch_mhz, plo_dbm)))
        worst, on = stress(record, switches, paths)
        changes = drifts(record, switches, paths)
    except (BenchError, OSError, ValueError) as error:
        progress(str(error))
        return 1

    progress(f"band bits on: {sorted(on) if on else 'none'}")
    if "bank_ron_max_ohm" not in worst:
        progress("no largest unit is on at this code, so no on-resistance is printed")
    for figure, (value, switch) in worst.items():
        progress(f"{figure} from {switch.cell} {switch.name}")
    for figure, (value, _) in worst.items():
        print(f"{figure} = {value:.6g}")
    for name, value in changes.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
