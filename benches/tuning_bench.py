# Tuning bench: LO and RF quadrature at every channel with the band code table

import csv
import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from filigree import tuning  # noqa: E402

TABLE_CSV = ROOT / "cells" / "band_table.csv"
TABLE_SPICE = ROOT / "benches" / "band_table.spice"
TOP = ROOT / "cells" / "downconverter.spice"
RECORD = "tuning.csv"
RECORD_COLUMNS = ("channel", "fch_mhz", "flo_mhz", "code", "lo_phase_error_deg", "lo_amplitude_imbalance_db",
                  "rf_quadrature_wanted_db", "rf_phase_error_wanted_deg", "image_mhz",
                  "rf_quadrature_image_db", "rf_phase_error_image_deg")


def progress(message):
    print(f"tuning_bench: {message}", file=sys.stderr, flush=True)


def lo_sweeps(rows):
    frequencies = defaultdict(list)
    for row in rows:
        frequencies[row.code].append(row.setting.flo_mhz * 1e6)
    return [sweep for code in sorted(frequencies) for sweep in tuning.sweeps_for("lo", code, frequencies[code])]


def rf_sweeps(rows):
    ordered = sorted(rows, key=lambda row: (row.code, row.setting.fch_mhz))
    # Image, LO and wanted are evenly spaced, so one sweep of three points takes them
    return [tuning.Sweep(f"rf_{row.setting.channel:02d}", row.code, row.setting.image_mhz * 1e6,
                         row.setting.fch_mhz * 1e6, 3) for row in ordered]


def lookup(phasors, code, frequency_mhz, where):
    key = (code, tuning.frequency_key(frequency_mhz * 1e6))
    if key not in phasors:
        raise tuning.TuningError(f"{where}: no phasors for code {code} at {frequency_mhz:.3f} MHz")
    return phasors[key]


def measure(rows, lo, rf):
    """One record of the LO and RF quadrature figures for each setting."""
    records = []
    for row in rows:
        setting = row.setting
        gates = lookup(lo, row.code, setting.flo_mhz, "LO filter")
        wanted = lookup(rf, row.code, setting.fch_mhz, "RF filter")
        image = lookup(rf, row.code, setting.image_mhz, "RF filter")
        records.append({
            "channel": setting.channel, "fch_mhz": setting.fch_mhz, "flo_mhz": setting.flo_mhz, "code": row.code,
            "lo_phase_error_deg": float(tuning.phase_error_deg(gates)),
            "lo_amplitude_imbalance_db": float(tuning.amplitude_imbalance_db(gates)),
            "rf_quadrature_wanted_db": float(tuning.sequence_ratio_db(wanted)),
            "rf_phase_error_wanted_deg": float(tuning.phase_error_deg(wanted)),
            "image_mhz": setting.image_mhz,
            "rf_quadrature_image_db": float(tuning.sequence_ratio_db(image)),
            "rf_phase_error_image_deg": float(tuning.phase_error_deg(image)),
        })
    return records


def figures(records):
    """Worst of each figure over every setting, with the centre where the LO error peaks."""
    if not records:
        raise tuning.TuningError("no settings were measured")
    for record in records:
        bad = [name for name, value in record.items() if not np.isfinite(value)]
        if bad:
            raise tuning.TuningError(f"{record['fch_mhz']:g} MHz: {', '.join(bad)} not finite")

    def worst(name, key=abs):
        return max(records, key=lambda record: key(record[name]))

    lo = worst("lo_phase_error_deg")
    wanted = worst("rf_quadrature_wanted_db", key=lambda value: value)
    image = worst("rf_quadrature_image_db", key=lambda value: value)
    return [
        ("lo_phase_error_max_deg", abs(lo["lo_phase_error_deg"])),
        ("lo_phase_error_worst_fch_mhz", lo["fch_mhz"]),
        ("lo_amplitude_imbalance_max_db", abs(worst("lo_amplitude_imbalance_db")["lo_amplitude_imbalance_db"])),
        ("rf_quadrature_wanted_max_db", wanted["rf_quadrature_wanted_db"]),
        ("rf_quadrature_wanted_worst_fch_mhz", wanted["fch_mhz"]),
        ("rf_quadrature_image_max_db", image["rf_quadrature_image_db"]),
        ("rf_quadrature_image_worst_fch_mhz", image["fch_mhz"]),
        ("rf_phase_error_wanted_max_deg", abs(worst("rf_phase_error_wanted_deg")["rf_phase_error_wanted_deg"])),
        ("rf_phase_error_image_max_deg", abs(worst("rf_phase_error_image_deg")["rf_phase_error_image_deg"])),
        ("settings_count", len(records)),
    ]


def write_record(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(RECORD_COLUMNS)
        for record in records:
            writer.writerow([record["channel"], f"{record['fch_mhz']:g}", f"{record['flo_mhz']:.3f}", record["code"],
                             *(f"{record[name]:.4f}" for name in RECORD_COLUMNS[4:8]),
                             f"{record['image_mhz']:.3f}",
                             *(f"{record[name]:.4f}" for name in RECORD_COLUMNS[9:])])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (folder and header and netlist and vdd):
        progress("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
        return 2
    try:
        for path in (header, netlist):
            if not Path(path).is_file():
                raise tuning.TuningError(f"no such file {path}")
        rows = tuning.read_tables(TABLE_CSV, TABLE_SPICE)
        progress(f"{len(rows)} settings from the band code table, corner {os.environ.get('SIGNOFF_CORNER', '?')}")

        # Build the LO and RF decks with the table's codes
        front_end = tuning.FrontEnd(TOP)
        includes = [header, netlist]
        lo_plan, rf_plan = lo_sweeps(rows), rf_sweeps(rows)
        decks = {
            "tuning_lo": tuning.deck("LO filter into its gates, band code table", includes, front_end.lines("lo"),
                                     lo_plan, front_end.nets("lo"), float(vdd)),
            "tuning_rf": tuning.deck("RF filter into the mixers, band code table", includes, front_end.lines("rf"),
                                     rf_plan, front_end.nets("rf"), float(vdd)),
        }

        # Run the decks one after the other, so that the bench takes one core like the others
        simulator = tuning.Simulator(folder, progress=progress)
        logs = simulator.run(decks)
        for name, log in logs.items():
            tuning.read_values(log, ["sweeps_done"], name)
        records = measure(rows, tuning.collect(folder, lo_plan), tuning.collect(folder, rf_plan))
        results = figures(records)
    except (tuning.TuningError, ValueError) as error:
        progress(str(error))
        return 1

    write_record(Path(folder) / RECORD, records)
    progress(f"wrote {RECORD} with {len(records)} settings")
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
