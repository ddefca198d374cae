# Input 1 dB compression point

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from filigree.spectrum import SpectrumError, read_tone_amplitudes

TONE_HZ = 36.125e6
WINDOW_S = 1.0e-6
COMPRESSION_DB = 1.0
SOURCE_OHM = 100
EMF_TOLERANCE = 1e-3


class CompressionPostError(Exception):
    pass


def progress(message):
    print(f"compression_post: {message}", file=sys.stderr)


def source_emf(level_dbm):
    # Convert available power to peak EMF across the 100 ohm differential source.
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10))


def read_step_lines(log_path):
    log_path = Path(log_path)
    try:
        lines = log_path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise CompressionPostError(f"cannot read {log_path}: {error}") from None

    # Parse compression_step lines
    steps = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "compression_step":
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            step = int(fields[1])
            level_dbm, emf_v = float(fields[2]), float(fields[3])
        except ValueError:
            raise CompressionPostError(
                f"{log_path}: garbled line {line.strip()!r} "
                "(expected compression_step K LEVEL_DBM EMF_V)") from None
        if step < 1:
            raise CompressionPostError(f"{log_path}: step {step} is not a step number (1, 2, ...)")
        if step in steps:
            raise CompressionPostError(f"{log_path}: step {step} appears more than once")
        if not (math.isfinite(level_dbm) and math.isfinite(emf_v) and emf_v > 0):
            raise CompressionPostError(
                f"{log_path}: step {step} has level {level_dbm} dBm and source EMF {emf_v} V")

        # Check the EMF follows the level
        # A log whose EMF and level disagree would put each gain at the wrong level.
        expected_v = source_emf(level_dbm)
        if abs(emf_v / expected_v - 1) > EMF_TOLERANCE:
            raise CompressionPostError(
                f"{log_path}: step {step} has source EMF {emf_v} V, "
                f"{level_dbm} dBm into {SOURCE_OHM} ohm gives {expected_v:.6g} V")
        steps[step] = (level_dbm, emf_v)

    # Check the steps run 1 to N
    if not steps:
        raise CompressionPostError(f"{log_path}: no compression_step line")
    missing = sorted(set(range(1, max(steps) + 1)) - set(steps))
    if missing:
        raise CompressionPostError(
            f"{log_path}: no compression_step line for step {', '.join(map(str, missing))}")
    if len(steps) < 2:
        raise CompressionPostError(f"{log_path}: {len(steps)} step, at least 2 are needed")

    # Check the levels rise from the lowest
    levels = [steps[step][0] for step in sorted(steps)]
    if levels[0] != min(levels):
        raise CompressionPostError(
            f"{log_path}: step 1 at {levels[0]} dBm is not the lowest level ({min(levels)} dBm)")
    for step in range(2, len(levels) + 1):
        if not levels[step - 1] > levels[step - 2]:
            raise CompressionPostError(
                f"{log_path}: step {step} at {levels[step - 1]} dBm does not rise "
                f"above step {step - 1} at {levels[step - 2]} dBm")
    return steps


def measure_drops(run_dir, steps):
    gains = {}
    for step, (level_dbm, emf_v) in sorted(steps.items()):
        record = Path(run_dir) / f"compression_{step}.dat"
        (amplitude_v,) = read_tone_amplitudes(record, (TONE_HZ,), WINDOW_S)
        if not (math.isfinite(amplitude_v) and amplitude_v > 0):
            raise CompressionPostError(f"{record}: tone amplitude {amplitude_v} V is not positive")
        gains[step] = amplitude_v / emf_v

    # Drop from the first step's gain
    drops = {}
    for step, gain in gains.items():
        drops[step] = 20 * math.log10(gains[1] / gain)
        progress(f"step {step}: {steps[step][0]:.2f} dBm, gain {20 * math.log10(gain):.3f} dB, "
                 f"drop {drops[step]:.3f} dB")
    return drops


def compression_point(levels_dbm, drops_db):
    if len(levels_dbm) != len(drops_db) or len(levels_dbm) < 2:
        raise CompressionPostError("compression needs at least 2 levels, each with a drop")

    # Interpolate at the first step that reaches 1 dB
    for index in range(1, len(levels_dbm)):
        if drops_db[index] >= COMPRESSION_DB:
            low_level, high_level = levels_dbm[index - 1], levels_dbm[index]
            low_drop, high_drop = drops_db[index - 1], drops_db[index]
            fraction = (COMPRESSION_DB - low_drop) / (high_drop - low_drop)
            return low_level + fraction * (high_level - low_level), True
    return levels_dbm[-1], False


def compression_figure(run_dir):
    run_dir = Path(run_dir)
    steps = read_step_lines(run_dir / "run.log")
    drops = measure_drops(run_dir, steps)
    levels = [steps[step][0] for step in sorted(steps)]
    ip1db_dbm, reached = compression_point(levels, [drops[step] for step in sorted(steps)])
    if reached:
        progress(f"drop reaches {COMPRESSION_DB:g} dB at {ip1db_dbm:.3f} dBm")
    else:
        progress(f"no step reaches {COMPRESSION_DB:g} dB of compression, so ip1db_dbm is the "
                 f"highest level measured, {levels[-1]:.3f} dBm, a lower bound of the true point")
    return ip1db_dbm


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("compression_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        ip1db_dbm = compression_figure(run_dir)
    except (CompressionPostError, SpectrumError) as error:
        print(f"compression_post: {error}", file=sys.stderr)
        return 1
    print(f"ip1db_dbm = {ip1db_dbm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
