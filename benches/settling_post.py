# Gate bias settling after the LO starts

import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("gate_i", "gate_q", "vblo", "vcm", "overdrive_i", "overdrive_q")
VOLT_TOLERANCE = 1e-3
CONDUCTION_TOLERANCE_PCT = 0.2
FINAL_SPAN_S = 100e-9
CONDUCTION_BLOCK_PERIODS = 8
UNSETTLED_SPAN_S = 200e-9


class SettlingError(Exception):
    pass


def progress(message):
    print(f"settling_post: {message}", file=sys.stderr)


def read_lo_hz(log_path):
    try:
        lines = Path(log_path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise SettlingError(f"cannot read {log_path}: {error}") from None
    found = [line.split() for line in lines if line.startswith("settling_lo_hz")]
    if len(found) != 1 or len(found[0]) != 2:
        raise SettlingError(f"{log_path}: expected one line 'settling_lo_hz HZ'")
    try:
        lo_hz = float(found[0][1])
    except ValueError:
        raise SettlingError(f"{log_path}: garbled LO frequency {found[0][1]!r}") from None
    if not (math.isfinite(lo_hz) and lo_hz > 0):
        raise SettlingError(f"{log_path}: LO frequency {lo_hz}")
    return lo_hz


def read_record(path):
    """Columns of a wrdata record written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise SettlingError(f"cannot read {path}: {error}") from None
    if header[:1] != ["time"] or any(name not in header for name in COLUMNS):
        raise SettlingError(f"{path}: header {header} lacks time or one of {COLUMNS}")
    if data.shape[1] != len(header) or len(data) < 3:
        raise SettlingError(f"{path}: {data.shape[1]} columns against {len(header)} names, {len(data)} rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SettlingError(f"{path}: values not finite or time not rising")
    return {name: data[:, index] for index, name in enumerate(header)}


def period_edges(time, lo_hz):
    periods = int((time[-1] - time[0]) * lo_hz)
    return time[0] + np.arange(periods + 1) / lo_hz


def period_means(time, values, edges):
    """Mean of a signal over each whole LO period, from its trapezoidal integral."""
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    return np.diff(np.interp(edges, time, integral)) * (edges[1] - edges[0]) ** -1


def period_conduction(time, overdrive, edges):
    """Share of each LO period above threshold, in %, taking each step's share from the line
    between its end points."""
    early, late = overdrive[:-1], overdrive[1:]
    share = (np.maximum(early, 0) + np.maximum(late, 0)) / (np.abs(early) + np.abs(late) + 1e-30)
    integral = np.concatenate([[0.0], np.cumsum(share * np.diff(time))])
    return 100 * np.diff(np.interp(edges, time, integral)) * (edges[1] - edges[0]) ** -1


def settle_time(ends, series, tolerance, name, unit):
    """End of the last period whose value lies farther than tolerance from the final value, the
    mean over the last 100 ns. A series still moving 200 ns before the end fails."""
    final_span = ends > ends[-1] - FINAL_SPAN_S
    final = series[final_span].mean()
    off = np.abs(series - final) > tolerance
    if not off.any():
        return 0.0, final
    last = ends[off][-1]
    if last > ends[-1] - UNSETTLED_SPAN_S:
        raise SettlingError(f"{name} is still {abs(series[off][-1] - final) / unit:.3g} of {tolerance / unit:g} "
                            f"off at {1e9 * last:.0f} ns, too near the end of the run")
    return last, final


def settling_figures(run_dir):
    run_dir = Path(run_dir)
    lo_hz = read_lo_hz(run_dir / "run.log")
    progress(f"reading settling.dat, LO {lo_hz / 1e6:.3f} MHz")
    record = read_record(run_dir / "settling.dat")
    time = record["time"]
    edges = period_edges(time, lo_hz)
    ends = edges[1:]
    figures = {}
    for name in ("gate_i", "gate_q", "vblo", "vcm"):
        figures[f"{name}_settle_ns"], figures[f"{name}_final_v"] = (settle_time(ends, period_means(time, record[name], edges), VOLT_TOLERANCE, name, 1e-3))
    # Read conduction over blocks of 8 periods, because a time step that is no whole fraction of
    # the period moves each period's reading by up to 0.19 % even when the gates are settled.
    blocks = (len(ends) // CONDUCTION_BLOCK_PERIODS) * CONDUCTION_BLOCK_PERIODS
    block_ends = ends[len(ends) - blocks:][CONDUCTION_BLOCK_PERIODS - 1::CONDUCTION_BLOCK_PERIODS]
    for phase in ("i", "q"):
        conduction = period_conduction(time, record[f"overdrive_{phase}"], edges)[len(ends) - blocks:]
        conduction = conduction.reshape(-1, CONDUCTION_BLOCK_PERIODS).mean(axis=1)
        figures[f"conduction_{phase}_settle_ns"], figures[f"conduction_{phase}_final_pct"] = settle_time(
            block_ends, conduction, CONDUCTION_TOLERANCE_PCT, f"conduction_{phase}", 1.0)
    for name in list(figures):
        if name.endswith("_settle_ns"):
            figures[name] *= 1e9
    figures["gate_settle_ns"] = max(figures["gate_i_settle_ns"], figures["gate_q_settle_ns"])
    figures["conduction_settle_ns"] = max(figures["conduction_i_settle_ns"], figures["conduction_q_settle_ns"])
    return figures


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("settling_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = settling_figures(run_dir)
    except SettlingError as error:
        print(f"settling_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
