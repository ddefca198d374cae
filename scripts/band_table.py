#!/usr/bin/env python3
# Band code table from the LO filter sweep

import argparse
import csv
import os
import re
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from filigree import tuning  # noqa: E402

CONFIG = ROOT / "signoff" / "downconverter.toml"
LIMITS = ROOT / "signoff" / "downconverter.limits.toml"
TOP = ROOT / "cells" / "downconverter.spice"
CELLS = ("lo_ppf", "lo_bias", "mixer")
TABLE_CSV = ROOT / "cells" / "band_table.csv"
TABLE_SPICE = ROOT / "benches" / "band_table.spice"
CODE_GROUPS = 2
SEED = 1


def progress(message):
    print(f"band_table: {message}", flush=True)


# Kit header at the typical corner

def kit_folder(pdk_root):
    if not pdk_root:
        raise tuning.TuningError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise tuning.TuningError(f"no SG13G2 ngspice models under {folder}")
    return folder


def typical_corner(limits_path):
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise tuning.TuningError(f"cannot read {limits_path}: {error}") from None
    corners = [corner for corner in limits.get("corner", []) if corner.get("name") == "typical"]
    if len(corners) != 1:
        raise tuning.TuningError(f"{limits_path}: found {len(corners)} typical corners, expected one")
    corner = corners[0]
    if any(key not in corner for key in ("process", "vdd", "temp")):
        raise tuning.TuningError(f"{limits_path}: the typical corner lacks process, vdd or temp")
    return corner


def spice_options(config_path):
    try:
        config = tomllib.loads(Path(config_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise tuning.TuningError(f"cannot read {config_path}: {error}") from None
    return config.get("spice", {}).get("options", "")


def typical_sheet_ohm(corner_lib):
    """rsh_rppd of the kit's res_typ section."""
    try:
        text = Path(corner_lib).read_text()
    except OSError as error:
        raise tuning.TuningError(f"cannot read {corner_lib}: {error}") from None
    section = re.search(r"^\.lib\s+res_typ\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not section:
        raise tuning.TuningError(f"{corner_lib}: no res_typ section")
    values = re.findall(r"^\s*\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)\s*$", section.group(1), re.M | re.I)
    if len(values) != 1:
        raise tuning.TuningError(f"{corner_lib}: found {len(values)} rsh_rppd values in res_typ, expected one")
    return float(values[0])


def kit_header(models, corner, options):
    process = corner["process"]
    lines = [f"* {corner['name']}, from the kit's corner libraries",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".option seed={SEED} {options}".rstrip(),
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}", ""]
    return "\n".join(lines)


def spiceinit(folder):
    osdi = sorted((folder / "osdi").glob("*.osdi"))
    if not any(path.name == "psp103.osdi" for path in osdi) or not any(path.name == "r3_cmc.osdi" for path in osdi):
        raise tuning.TuningError(f"{folder / 'osdi'} lacks psp103.osdi or r3_cmc.osdi")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi), ""])


def netlist(cells):
    parts = []
    for cell in cells:
        path = ROOT / "cells" / f"{cell}.spice"
        try:
            parts.append(path.read_text())
        except OSError as error:
            raise tuning.TuningError(f"cannot read {path}: {error}") from None
    return "\n".join(parts)


# Sweep

def sweep_decks(front_end, includes, vdd, sheet_ohm):
    """One deck for each RC point and group of codes, with the sweeps that it runs."""
    lo_hz = [setting.flo_mhz * 1e6 for setting in tuning.settings()]
    circuit = front_end.lines("lo")
    nets = front_end.nets("lo")
    decks = {}
    size = len(tuning.CODES) // CODE_GROUPS
    for scale in tuning.RC_SCALES:
        for group in range(CODE_GROUPS):
            codes = tuning.CODES[group * size:(group + 1) * size]
            name = f"lo_rc{round(scale * 100):03d}_{group}"
            sweeps = [sweep for code in codes for sweep in tuning.sweeps_for(name, code, lo_hz)]
            text = tuning.deck(f"LO filter code sweep, RC x {scale:.2f}, codes {codes[0]} to {codes[-1]}",
                               includes, circuit, sweeps, nets, vdd, sheet_ohm=scale * sheet_ohm)
            decks[name] = (scale, sweeps, text)
    return decks


def pick_codes(errors):
    rows = []
    for setting in tuning.settings():
        per_code = {code: [errors[(setting, code, scale)] for scale in tuning.RC_SCALES] for code in tuning.CODES}
        code, worst = tuning.pick_code(per_code)
        rows.append(tuning.TableRow(setting, code, tuple(per_code[code])))
    return rows


def write_sweep(path, errors):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        scales = [f"error_rc{round(scale * 100):03d}_deg" for scale in tuning.RC_SCALES]
        writer.writerow(["channel", "fch_mhz", "code", *scales])
        for setting in tuning.settings():
            for code in tuning.CODES:
                writer.writerow([setting.channel, f"{setting.fch_mhz:g}", code,
                                 *(f"{errors[(setting, code, s)]:.4f}" for s in tuning.RC_SCALES)])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "band_table"), help="run folder")
    args = parser.parse_args()
    started = time.monotonic()
    try:
        models = kit_folder(os.environ.get("PDK_ROOT"))
        corner = typical_corner(LIMITS)
        sheet_ohm = typical_sheet_ohm(models / "models" / "cornerRES.lib")
        folder = Path(args.out)
        (folder / "spice").mkdir(parents=True, exist_ok=True)

        # Remove the phasors of an earlier run, so that a sweep that did not run is seen
        for stale in folder.glob("*.dat"):
            stale.unlink()

        # Write the header, the cells and the ngspice start-up file
        (folder / "header.spice").write_text(kit_header(models / "models", corner, spice_options(CONFIG)))
        (folder / "cells.spice").write_text(netlist(CELLS))
        (folder / "spice" / ".spiceinit").write_text(spiceinit(models))
        environment = dict(os.environ, SPICE_USERINIT_DIR=str((folder / "spice").resolve()))
        progress(f"typical corner ({corner['process']}, {corner['vdd']} V, {corner['temp']} C), "
                 f"rsh_rppd {sheet_ohm:g} ohm times {', '.join(f'{s:.2f}' for s in tuning.RC_SCALES)}")

        # Run every code at every LO frequency and RC point
        front_end = tuning.FrontEnd(TOP)
        decks = sweep_decks(front_end, ["header.spice", "cells.spice"], float(corner["vdd"]), sheet_ohm)
        simulator = tuning.Simulator(folder, environment, progress, parallel=tuning.PARALLEL_RUNS)
        logs = simulator.run({name: text for name, (_, _, text) in decks.items()})

        # Read the gate phase error of every setting and code
        errors = {}
        for name, (scale, sweeps, _) in decks.items():
            tuning.read_values(logs[name], ["sweeps_done"], name)
            moved = tuning.check_probe(logs[name], scale, name)
            progress(f"{name}: rppd probe moved by x {moved:.4f}")
            phasors = tuning.collect(folder, sweeps)
            for setting in tuning.settings():
                for code in {sweep.code for sweep in sweeps}:
                    key = (code, tuning.frequency_key(setting.flo_mhz * 1e6))
                    if key not in phasors:
                        raise tuning.TuningError(f"{name}: no phasors for code {code} at {setting.name}")
                    errors[(setting, code, scale)] = float(tuning.phase_error_deg(phasors[key]))
        write_sweep(folder / "sweep.csv", errors)
        rows = pick_codes(errors)
    except tuning.TuningError as error:
        print(f"band_table: {error}", file=sys.stderr)
        return 1

    # Write the two tables and check that they read back alike
    tuning.write_table_csv(TABLE_CSV, rows)
    tuning.write_table_spice(TABLE_SPICE, rows)
    try:
        tuning.read_tables(TABLE_CSV, TABLE_SPICE)
    except tuning.TuningError as error:
        print(f"band_table: written tables do not read back: {error}", file=sys.stderr)
        return 1

    for row in rows:
        progress(f"{row.setting.name:>18}: code {row.code:2d}, worst {row.worst_deg:.3f} deg "
                 f"({', '.join(f'{value:+.3f}' for value in row.errors_deg)})")
    worst = max(rows, key=lambda row: row.worst_deg)
    progress(f"worst {worst.worst_deg:.3f} deg at {worst.setting.name}; "
             f"{sum(row.worst_deg > 0.6 for row in rows)} settings over 0.6 deg, "
             f"{sum(row.worst_deg > 1.0 for row in rows)} over 1 deg")
    progress(f"wrote {TABLE_CSV.relative_to(ROOT)} and {TABLE_SPICE.relative_to(ROOT)} "
             f"in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
