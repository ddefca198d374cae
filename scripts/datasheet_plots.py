#!/usr/bin/env python3
# Datasheet curves

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

BUILD = Path("build/signoff/downconverter/spec")
CHANNELS = Path("build/channels/spec")
MODEL_CHANNELS = Path("build/model_channels/spec")
LO_LEVEL = Path("build/lo_level/spec")
DOC = Path("doc")

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
IF_MHZ = {"32": 32.125, "36": 36.125, "40": 40.125}
IRR_FIGURES = tuple(f"irr_{name}_db" for name in IF_MHZ)
GAIN_FIGURES = tuple(f"gain_{name}_db" for name in IF_MHZ)
LO_MODE_MHZ = 1220.0
CONDUCTION_LEVELS_DBM = (0.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
CHAIN_LEVELS_DBM = (2.0, 4.0, 6.0, 8.0, 10.0)
CHAIN_LEVEL_CORNERS = ("typical", "slow_hot")
R_SCALE_RANGE = (0.80, 1.20)
CHANNEL_CENTRES_MHZ = tuple(474.0 + 8.0 * index for index in range(49))
CHANNEL_COLUMNS = ["fch_mhz", "code", "irr_min_db", "irr_rms_db", "gain_min_db"]

# Limits of the specification
IRR_TYPICAL_MIN_DB = 48
IRR_MISMATCH_MIN_DB = 40
GAIN_MIN_DB = -16
CONDUCTION_PCT = (22, 28)
IRR_SPREAD_MAX_DB = 3

CHAIN_SOURCE = "transistors, schematic with extracted IF filters"
MODEL_SOURCE = "model"
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100
PALETTE_COLOURS = 128

PROGRESS_LINE = re.compile(r"\w+: .*")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
STEP_LINE = re.compile(r"compression_post: step (\d+): (\S+) dBm, gain (\S+) dB, drop (\S+) dB")
# The log rounds gain and drop to 1 mdB, so their sum may be off by 1.5 mdB.
DROP_TOLERANCE_DB = 0.005


class DatasheetError(Exception):
    pass


def progress(message):
    print(f"datasheet_plots: {message}", flush=True)


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    progress(f"reading {path}")
    return path.read_text(errors="replace").splitlines()


def garbled(path, number, line):
    return DatasheetError(f"{path}:{number}: cannot parse {line.strip()!r}")


def to_number(text, path, number, line):
    try:
        return float(text)
    except ValueError:
        raise garbled(path, number, line) from None


def read_figures(path, names, every_line=True):
    """Figures "name = value" of one log, every one of names exactly once.

    With every_line, each line must be a progress line or a figure; a simulator
    log is read with every_line False, where only the named figures are parsed.
    """
    values = {}
    for number, line in enumerate(read_lines(path), start=1):
        text = line.strip()
        head = re.match(r"\w+", text)
        wanted = head is not None and head.group(0) in names
        if not text or not (wanted or every_line):
            continue

        match = FIGURE_LINE.fullmatch(text)
        if match is None:
            if wanted or not PROGRESS_LINE.fullmatch(text):
                raise garbled(path, number, line)
            continue
        value = to_number(match.group(2), path, number, line)
        if not wanted:
            continue

        if match.group(1) in values:
            raise DatasheetError(f"{path}:{number}: {match.group(1)} given twice")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {match.group(1)} is not finite")
        values[match.group(1)] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    return values


def read_compression(path):
    """Input levels (dBm), gains (dB) and the 1 dB compression point (dBm)."""
    levels, gains, drops = [], [], []
    ip1db = None
    for number, line in enumerate(read_lines(path), start=1):
        text = line.strip()
        if not text:
            continue

        # compression steps, in order
        if text.startswith("compression_post: step"):
            match = STEP_LINE.fullmatch(text)
            if match is None:
                raise garbled(path, number, line)
            level, gain, drop = (to_number(match.group(index), path, number, line) for index in (2, 3, 4))
            if not all(math.isfinite(value) for value in (level, gain, drop)):
                raise DatasheetError(f"{path}:{number}: step is not finite")
            if int(match.group(1)) != len(levels) + 1:
                raise DatasheetError(f"{path}:{number}: step {match.group(1)} out of order")
            if levels and level <= levels[-1]:
                raise DatasheetError(f"{path}:{number}: input level does not rise")
            levels.append(level)
            gains.append(gain)
            drops.append(drop)
            continue

        # figures and progress lines
        match = FIGURE_LINE.fullmatch(text)
        if match is None:
            if not PROGRESS_LINE.fullmatch(text):
                raise garbled(path, number, line)
            continue
        value = to_number(match.group(2), path, number, line)
        if match.group(1) == "ip1db_dbm":
            if ip1db is not None:
                raise DatasheetError(f"{path}:{number}: ip1db_dbm given twice")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: ip1db_dbm is not finite")
            ip1db = value

    if len(levels) < 2:
        raise DatasheetError(f"{path} lacks compression steps")
    if ip1db is None:
        raise DatasheetError(f"{path} lacks ip1db_dbm")

    # check each drop against the first step's gain
    for step, (gain, drop) in enumerate(zip(gains, drops), start=1):
        if abs(gains[0] - gain - drop) > DROP_TOLERANCE_DB:
            raise DatasheetError(f"{path}: step {step} gives a drop of {drop} dB, its gain one of {gains[0] - gain:.3f} dB")
    return levels, gains, ip1db


def read_spread(path):
    """R scales and band-minimum rejections (dB) of the model's R sweep."""
    lines = read_lines(path)
    rows = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows or rows[0][1].split() != ["r_scale", "band_min_db"]:
        raise DatasheetError(f"{path} lacks the header 'r_scale band_min_db'")

    scales, minima = [], []
    for number, line in rows[1:]:
        fields = line.split()
        if len(fields) != 2:
            raise garbled(path, number, line)
        scale, minimum = (to_number(field, path, number, line) for field in fields)
        if not (math.isfinite(scale) and math.isfinite(minimum)):
            raise DatasheetError(f"{path}:{number}: value is not finite")
        scales.append(scale)
        minima.append(minimum)

    # The sweep must cover the whole range on an even grid, so that a lost line shows.
    if len(scales) < 3:
        raise DatasheetError(f"{path} holds {len(scales)} points")
    steps = [after - before for before, after in zip(scales, scales[1:])]
    if min(steps) <= 0 or max(steps) - min(steps) > 1e-6:
        raise DatasheetError(f"{path}: r_scale is not an even rising grid")
    if abs(scales[0] - R_SCALE_RANGE[0]) > 1e-6 or abs(scales[-1] - R_SCALE_RANGE[1]) > 1e-6:
        raise DatasheetError(f"{path}: r_scale runs from {scales[0]} to {scales[-1]}, "
                             f"not {R_SCALE_RANGE[0]:.2f} to {R_SCALE_RANGE[1]:.2f}")
    return scales, minima


def read_channel_table(path):
    """Model figures at each UHF channel: {centre MHz: (code, rejection, rms rejection, gain)}."""
    lines = read_lines(path)
    rows = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows or rows[0][1].split() != CHANNEL_COLUMNS:
        raise DatasheetError(f"{path} lacks the header '{' '.join(CHANNEL_COLUMNS)}'")

    table = {}
    for number, line in rows[1:]:
        fields = line.split()
        if len(fields) != len(CHANNEL_COLUMNS):
            raise garbled(path, number, line)
        centre, code, rejection, rms, gain = (to_number(field, path, number, line) for field in fields)
        if not all(math.isfinite(value) for value in (centre, code, rejection, rms, gain)):
            raise DatasheetError(f"{path}:{number}: value is not finite")
        if code != int(code) or not 0 <= code < 32:
            raise DatasheetError(f"{path}:{number}: band code {code:g} is not a 5-bit code")
        if centre in table:
            raise DatasheetError(f"{path}:{number}: channel at {centre:g} MHz given twice")
        table[centre] = (int(code), rejection, rms, gain)

    # Every channel must be there, so that a lost line shows.
    missing = [centre for centre in CHANNEL_CENTRES_MHZ if centre not in table]
    extra = [centre for centre in table if centre not in CHANNEL_CENTRES_MHZ]
    if missing or extra:
        raise DatasheetError(f"{path}: channels missing at {', '.join(f'{c:g}' for c in missing) or 'none'} MHz, "
                             f"not channel centres at {', '.join(f'{c:g}' for c in extra) or 'none'} MHz")
    return table


def model_channel_table(model_channels):
    return Path(model_channels) / "model" / "typical_model_channels_1.0" / "channels.dat"


def channel_folder(channels, centre_mhz):
    return Path(channels) / "chain" / f"typical_fch_mhz_{centre_mhz:.1f}"


def lo_level_folder(lo_level, bench, corner, level_dbm):
    return Path(lo_level) / bench / f"{corner}_fch_mhz_{LO_MODE_MHZ:.1f}_plo_dbm_{level_dbm:.1f}"


def lowest_lo_level(data):
    """Lowest LO level of the sweep from which every higher level holds conduction at every
    corner and gain and rejection at the chain's corners, or None."""
    def holds(level):
        conduction = all(CONDUCTION_PCT[0] <= value <= CONDUCTION_PCT[1]
                         for corner in CORNERS for value in data["lo_conduction"][corner][level])
        chain = [data["lo_chain"][corner][level] for corner in CHAIN_LEVEL_CORNERS
                 if level in data["lo_chain"][corner]]
        return conduction and all(irr >= IRR_TYPICAL_MIN_DB and gain >= GAIN_MIN_DB for irr, gain in chain)

    lowest = None
    for level in sorted(CONDUCTION_LEVELS_DBM, reverse=True):
        if not holds(level):
            break
        lowest = level
    return lowest


def gather(build, lo_level, model, channels, model_channels, with_channels=True):
    """Every figure the curves need, read before anything is drawn."""
    build, lo_level, model = Path(build), Path(lo_level), Path(model)
    data = {"chain": {}, "spread": {}, "model_irr": {}, "channels": {}}

    # chain figures at each nominal corner
    for corner in CORNERS:
        data["chain"][corner] = read_figures(build / "chain" / corner / "post.log",
                                             IRR_FIGURES + GAIN_FIGURES + ("irr_min_db",))

    data["compression"] = read_compression(build / "compression" / "slow_cold" / "post.log")

    # conduction against LO level at every corner, gain and rejection at typical and slow_hot
    data["lo_conduction"] = {corner: {} for corner in CORNERS}
    for corner in CORNERS:
        for level in CONDUCTION_LEVELS_DBM:
            figures = read_figures(lo_level_folder(lo_level, "lo_conduction", corner, level) / "run.log",
                                   ("conduction_i_pct", "conduction_q_pct"), every_line=False)
            data["lo_conduction"][corner][level] = (figures["conduction_i_pct"], figures["conduction_q_pct"])
    data["lo_chain"] = {corner: {} for corner in CHAIN_LEVEL_CORNERS}
    for corner in CHAIN_LEVEL_CORNERS:
        for level in CHAIN_LEVELS_DBM:
            figures = read_figures(lo_level_folder(lo_level, "chain", corner, level) / "post.log",
                                   ("irr_min_db", "gain_min_db"), every_line=False)
            data["lo_chain"][corner][level] = (figures["irr_min_db"], figures["gain_min_db"])
    data["lowest_lo_dbm"] = lowest_lo_level(data)
    progress(f"lowest LO level of the sweep at which every row holds: {data['lowest_lo_dbm']} dBm")

    # model sweeps and band minima
    for corner in CORNERS:
        folder = model / "model" / corner
        data["spread"][corner] = read_spread(folder / "spread.dat")
        data["model_irr"][corner] = read_figures(folder / "command.log", ("model_irr_min_db",))["model_irr_min_db"]

    # every UHF channel at typical, transistors and model
    if not with_channels:
        progress("channel sweeps left out, their curves are not redrawn")
        return data
    for centre in CHANNEL_CENTRES_MHZ:
        data["channels"][centre] = read_figures(channel_folder(channels, centre) / "post.log",
                                                ("irr_min_db", "gain_min_db"))
    data["model_channels"] = read_channel_table(model_channel_table(model_channels))
    return data


def new_plot(title, source):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.set_title(f"{title}\n{source}", fontsize=10)
    axes.grid(True, color="0.85")
    return figure, axes


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()

    # Store a palette image, because full colour puts a plot of many curves over 60 kB.
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    plt.close(figure)
    image.convert("RGB").quantize(colors=PALETTE_COLOURS).save(path, optimize=True)
    progress(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def limit_line(axes, value, label):
    axes.axhline(value, color="0.3", linestyle="--", linewidth=1)
    axes.annotate(label, (0, value), xycoords=("axes fraction", "data"), xytext=(4, 3),
                  textcoords="offset points", fontsize=8, color="0.3")


def draw_against_if(data, path, title, figures, ylabel, limits):
    figure, axes = new_plot(title, CHAIN_SOURCE)
    for corner in CORNERS:
        axes.plot(list(IF_MHZ.values()), [data["chain"][corner][name] for name in figures], "o-", label=corner)
    for value, label in limits:
        limit_line(axes, value, label)
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel(ylabel)
    axes.set_xticks(list(IF_MHZ.values()))
    axes.legend(fontsize=8, loc="best", ncol=2)
    save(figure, path)


def draw_rejection(data, path):
    draw_against_if(data, path, "Image rejection against IF", IRR_FIGURES, "Image rejection (dB)",
                    [(IRR_TYPICAL_MIN_DB, f"limit {IRR_TYPICAL_MIN_DB} dB, typical without mismatch"),
                     (IRR_MISMATCH_MIN_DB, f"limit {IRR_MISMATCH_MIN_DB} dB, every corner with mismatch")])


def draw_gain(data, path):
    draw_against_if(data, path, "Conversion gain against IF", GAIN_FIGURES, "Conversion gain (dB)",
                    [(GAIN_MIN_DB, f"limit {GAIN_MIN_DB} dB")])


def draw_compression(data, path):
    levels, gains, ip1db = data["compression"]
    figure, axes = new_plot("Conversion gain against input level, slow_cold", CHAIN_SOURCE)
    axes.plot(levels, gains, "o-", label="conversion gain")
    axes.axhline(gains[0] - 1, color="0.6", linestyle=":", linewidth=1)
    axes.plot([ip1db], [gains[0] - 1], "D", color="tab:red", label=f"1 dB compression, {ip1db:.1f} dBm")
    axes.set_xlabel("Input level (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.legend(fontsize=8, loc="best")
    save(figure, path)


def draw_spread(data, path):
    figure, axes = new_plot("Band-minimum image rejection against R scale",
                            f"{MODEL_SOURCE}, spread limit {IRR_SPREAD_MAX_DB} dB")
    for corner in CORNERS:
        scales, minima = data["spread"][corner]
        axes.plot(scales, minima, "-", label=f"{corner}, spread {max(minima) - min(minima):.1f} dB")
    axes.set_xlabel("R scale (1 = nominal)")
    axes.set_ylabel("Band-minimum rejection (dB)")
    axes.set_xlim(*R_SCALE_RANGE)
    axes.legend(fontsize=8, loc="best", ncol=2)
    save(figure, path)


def draw_conduction(data, path):
    figure, axes = new_plot(f"Switch conduction against LO level, {LO_MODE_MHZ:g} MHz mode, LO alone",
                            "transistors, schematic")
    for corner in CORNERS:
        levels = list(data["lo_conduction"][corner])
        line, = axes.plot(levels, [data["lo_conduction"][corner][level][0] for level in levels], "o-",
                          label=f"{corner}, i switch")
        axes.plot(levels, [data["lo_conduction"][corner][level][1] for level in levels], "s--",
                  color=line.get_color(), label=f"{corner}, q switch")
    axes.axhspan(*CONDUCTION_PCT, color="tab:green", alpha=0.12,
                 label=f"limits {CONDUCTION_PCT[0]} to {CONDUCTION_PCT[1]} %")
    axes.set_xlabel("LO level (dBm)")
    axes.set_ylabel("Switch conduction (% of LO period)")
    axes.set_xticks(CONDUCTION_LEVELS_DBM)
    axes.legend(fontsize=7, loc="best", ncol=2)
    save(figure, path)


def draw_lo_level_chain(data, path):
    figure, (rejection, gain) = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    figure.suptitle(f"Rejection and gain against LO level, {LO_MODE_MHZ:g} MHz mode, worst IF point\n"
                    f"{CHAIN_SOURCE}", fontsize=10)
    for corner in CHAIN_LEVEL_CORNERS:
        levels = list(data["lo_chain"][corner])
        rejection.plot(levels, [data["lo_chain"][corner][level][0] for level in levels], "o-", label=corner)
        gain.plot(levels, [data["lo_chain"][corner][level][1] for level in levels], "o-", label=corner)
    limit_line(rejection, IRR_TYPICAL_MIN_DB, f"{IRR_TYPICAL_MIN_DB} dB")
    limit_line(gain, GAIN_MIN_DB, f"{GAIN_MIN_DB} dB")
    for axes, label in ((rejection, "Image rejection (dB)"), (gain, "Conversion gain (dB)")):
        axes.grid(True, color="0.85")
        axes.set_xlabel("LO level (dBm)")
        axes.set_ylabel(label)
        axes.set_xticks(CHAIN_LEVELS_DBM)
        axes.legend(fontsize=8, loc="best")
    save(figure, path)


def draw_model_vs_chain(data, path):
    figure, axes = new_plot("Worst image rejection over IF without mismatch",
                            f"{MODEL_SOURCE} against {CHAIN_SOURCE}")
    chain = [data["chain"][corner]["irr_min_db"] for corner in CORNERS]
    model = [data["model_irr"][corner] for corner in CORNERS]
    low, high = min(chain + model) - 2, max(chain + model) + 2
    axes.plot([low, high], [low, high], "--", color="0.4", linewidth=1, label="y = x")
    for corner, x, y in zip(CORNERS, chain, model):
        axes.plot([x], [y], "o", markersize=7, label=corner)
    axes.set_xlim(low, high)
    axes.set_ylim(low, high)
    axes.set_xlabel("Transistor chain irr_min_db (dB)")
    axes.set_ylabel("Model model_irr_min_db (dB)")
    axes.legend(fontsize=8, loc="best")
    save(figure, path)


def draw_against_channel(data, path, title, chain, model_lines, ylabel, limits):
    """Transistor figure `chain` and model columns [(index, label)] against channel centre."""
    centres = list(CHANNEL_CENTRES_MHZ)
    model = data["model_channels"]
    figure, axes = new_plot(f"{title} against UHF channel, typical", f"{CHAIN_SOURCE} and {MODEL_SOURCE}")
    axes.plot(centres, [data["channels"][c][chain[0]] for c in centres], "o-", markersize=3, label=chain[1])
    for index, label in model_lines:
        axes.plot(centres, [model[c][index] for c in centres], "-", label=label)
    for value, label in limits:
        limit_line(axes, value, label)
    axes.set_xlabel("Channel centre (MHz)")
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=8, loc="best")
    save(figure, path)


def draw_channel_rejection(data, path):
    draw_against_channel(
        data, path, "Image rejection", ("irr_min_db", "transistors, worst IF point, no mismatch"),
        [(1, "model, worst IF point, no mismatch"), (2, "model, rms over mismatch at the kit's sigma")],
        "Image rejection (dB)",
        [(IRR_TYPICAL_MIN_DB, f"limit {IRR_TYPICAL_MIN_DB} dB, typical without mismatch"),
         (IRR_MISMATCH_MIN_DB, f"limit {IRR_MISMATCH_MIN_DB} dB, with mismatch")])


def draw_channel_gain(data, path):
    draw_against_channel(data, path, "Conversion gain", ("gain_min_db", "transistors, worst IF point"),
                         [(3, "model, worst IF point")], "Conversion gain (dB)",
                         [(GAIN_MIN_DB, f"limit {GAIN_MIN_DB} dB")])

PLOTS = (
    ("datasheet_rejection.png", draw_rejection),
    ("datasheet_gain.png", draw_gain),
    ("datasheet_compression.png", draw_compression),
    ("datasheet_spread.png", draw_spread),
    ("datasheet_conduction.png", draw_conduction),
    ("datasheet_lo_level.png", draw_lo_level_chain),
    ("datasheet_model_vs_chain.png", draw_model_vs_chain),
    ("datasheet_channel_rejection.png", draw_channel_rejection),
    ("datasheet_channel_gain.png", draw_channel_gain),
)

CHANNEL_PLOTS = ("datasheet_channel_rejection.png", "datasheet_channel_gain.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from the sign-off outputs.")
    parser.add_argument("--build", type=Path, default=BUILD, help="sign-off spec folder (chain, compression)")
    parser.add_argument("--lo-level", type=Path, default=LO_LEVEL, help="spec folder of make lo-level")
    parser.add_argument("--model", type=Path, help="folder holding model/<corner>/ (default: --build)")
    parser.add_argument("--channels", type=Path, default=CHANNELS, help="spec folder of make channels")
    parser.add_argument("--model-channels", type=Path, default=MODEL_CHANNELS,
                        help="spec folder of make model-channels")
    parser.add_argument("--out", type=Path, default=DOC, help="folder for the PNG files")
    parser.add_argument("--without-channels", action="store_true",
                        help="leave out the curves against channel, whose sweeps were not run")
    arguments = parser.parse_args(argv)

    try:
        data = gather(arguments.build, arguments.lo_level, arguments.model or arguments.build,
                      arguments.channels, arguments.model_channels, not arguments.without_channels)
        for name, draw in PLOTS:
            if arguments.without_channels and name in CHANNEL_PLOTS:
                continue
            draw(data, arguments.out / name)
    except (DatasheetError, OSError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
