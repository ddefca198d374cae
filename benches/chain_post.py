# Chain image rejection and gain

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from filigree.spectrum import SpectrumError, read_tone_amplitudes, rejection_db, worst

# wanted and image IF points of each run
TONE_PLAN = {1: ((32.125, 40.125), (36.125,)), 2: ((36.125,), (32.125, 40.125))}
WINDOW_S = 1.5e-6
IF_LABELS = {32.125: "32", 36.125: "36", 40.125: "40"}
QUIET_MHZ = 34.125
FREQUENCY_TOLERANCE_MHZ = 1e-3
STRAY_MARGIN_DB = 20


class ChainPostError(Exception):
    pass


def progress(message):
    print(f"chain_post: {message}", file=sys.stderr)


def read_tone_lines(log_path):
    log_path = Path(log_path)
    try:
        lines = log_path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise ChainPostError(f"cannot read {log_path}: {error}") from None

    # Parse chain_tone lines
    tones = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "chain_tone":
            continue
        try:
            if len(fields) != 6:
                raise ValueError
            run = int(fields[1])
            frequencies_mhz = tuple(float(field) for field in fields[2:5])
            emf_v = float(fields[5])
        except ValueError:
            raise ChainPostError(
                f"{log_path}: garbled line {line.strip()!r} "
                "(expected chain_tone K WANTED_MHZ... IMAGE_MHZ... EMF_V)") from None
        if run not in TONE_PLAN:
            raise ChainPostError(f"{log_path}: run {run} is not in the tone plan {sorted(TONE_PLAN)}")
        if run in tones:
            raise ChainPostError(f"{log_path}: run {run} appears more than once")
        wanted_plan, image_plan = TONE_PLAN[run]
        planned = wanted_plan + image_plan
        if any(not abs(read - plan) <= FREQUENCY_TOLERANCE_MHZ for read, plan in zip(frequencies_mhz, planned)):
            raise ChainPostError(
                f"{log_path}: run {run} has tones {' '.join(map(str, frequencies_mhz))} MHz, "
                f"the plan has {' '.join(map(str, planned))} MHz")
        if not (math.isfinite(emf_v) and emf_v > 0):
            raise ChainPostError(f"{log_path}: run {run} has source EMF {emf_v} V")
        tones[run] = (wanted_plan, image_plan, emf_v)

    # Check every run is there
    missing = sorted(set(TONE_PLAN) - set(tones))
    if missing:
        raise ChainPostError(f"{log_path}: no chain_tone line for run {', '.join(map(str, missing))}")
    return tones


def measure_gains(run_dir, tones, window_s=WINDOW_S):
    wanted_gains = {}
    image_gains = {}
    for run, (wanted_mhz, image_mhz, emf_v) in sorted(tones.items()):
        record = Path(run_dir) / f"chain_{run}.dat"
        progress(f"reading {record.name} over its last {window_s * 1e6:g} us, wanted "
                 f"{', '.join(map(str, wanted_mhz))} MHz, image {', '.join(map(str, image_mhz))} MHz")
        frequencies_mhz = (*wanted_mhz, *image_mhz, QUIET_MHZ)
        amplitudes = read_tone_amplitudes(record, tuple(f * 1e6 for f in frequencies_mhz), window_s)
        driven = amplitudes[:-1]

        # Check the undriven point is quiet
        # A record whose sources sat at other frequencies reads the undriven point as loud as its tones.
        if amplitudes[-1] > max(driven) * 10 ** (-STRAY_MARGIN_DB / 20):
            raise ChainPostError(
                f"{record}: {QUIET_MHZ} MHz, which no run drives, reads within "
                f"{STRAY_MARGIN_DB} dB of its tones (the record does not follow the tone plan)")
        for if_mhz, amplitude in zip(wanted_mhz, driven):
            wanted_gains[if_mhz] = amplitude / emf_v
        for if_mhz, amplitude in zip(image_mhz, driven[len(wanted_mhz):]):
            image_gains[if_mhz] = amplitude / emf_v
    return wanted_gains, image_gains


def gain_db(gain):
    if not (math.isfinite(gain) and gain > 0):
        raise ChainPostError(f"gain {gain} is not a positive number")
    return 20 * math.log10(gain)


def rejections_db(wanted_gains, image_gains):
    return {f"irr_{label}_db": rejection_db(wanted_gains[if_mhz], image_gains[if_mhz])
            for if_mhz, label in IF_LABELS.items()}


def chain_figures(run_dir):
    run_dir = Path(run_dir)
    tones = read_tone_lines(run_dir / "run.log")
    wanted_gains, image_gains = measure_gains(run_dir, tones)

    # Rejection and gain at each IF point
    rejections = rejections_db(wanted_gains, image_gains)
    gains = {f"gain_{label}_db": gain_db(wanted_gains[if_mhz]) for if_mhz, label in IF_LABELS.items()}

    # Worst IF point
    worst_rejection = worst(rejections)
    worst_gain = worst(gains)
    progress(f"worst rejection {worst_rejection[0]}, worst gain {worst_gain[0]}")

    # Read the window's second half too, which moves if the chain still settles in the window
    late = rejections_db(*measure_gains(run_dir, tones, WINDOW_S / 2))
    late_worst = worst(late)
    progress(f"second half of the window: worst rejection {late_worst[0]}")
    return [*rejections.items(), ("irr_min_db", worst_rejection[1]),
            *gains.items(), ("gain_min_db", worst_gain[1]),
            ("irr_min_late_db", late_worst[1]), ("irr_late_change_db", late_worst[1] - worst_rejection[1])]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("chain_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = chain_figures(run_dir)
    except (ChainPostError, SpectrumError) as error:
        print(f"chain_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
