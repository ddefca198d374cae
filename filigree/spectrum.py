# Windowed FFT tone reader

import math
from collections.abc import Mapping, Sequence
from pathlib import Path

import numpy as np

WINDOW_S = 2.0e-6

# Use Nuttall's minimum-sidelobe coefficients of the four-term Blackman-Harris window, so that
# content off the tones' grid leaks at -98 dB at most.
WINDOW_TERMS = (0.3635819, 0.4891775, 0.1365995, 0.0106411)

# Harris's three-term coefficients (-67 dB), for records too short for the four-term window
THREE_TERM_WINDOW = (0.42323, 0.49755, 0.07922)


class SpectrumError(ValueError):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpectrumError(f"{path}: no such record") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"{path}: cannot read record ({error})") from None

    # Parse header and rows
    rows = []
    columns = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if columns is not None or any(_is_number(field) for field in fields):
                raise SpectrumError(f"{path}:{number}: garbled line {line.strip()[:60]!r}") from None
            columns = len(fields)
            continue
        if columns is None:
            columns = len(fields)
        if len(fields) != columns or columns < 2:
            raise SpectrumError(
                f"{path}:{number}: {len(fields)} fields where the record has {columns} (at least 2)")
        rows.append(values)

    # Check the data
    if not rows:
        raise SpectrumError(f"{path}: no data rows")
    data = np.array(rows)
    bad = np.flatnonzero(~np.isfinite(data[:, :2]).all(axis=1))
    if bad.size:
        raise SpectrumError(f"{path}: non-finite value in data row {bad[0] + 1}")
    return data[:, 0], data[:, 1]


def analysis_window(time, value, window_s=WINDOW_S):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise SpectrumError("time and value must be 1-D arrays of one length")
    if not (math.isfinite(window_s) and window_s > 0):
        raise SpectrumError(f"window of {window_s} s is not a positive length")
    if time.size < 2:
        raise SpectrumError(f"record of {time.size} samples has no time step")

    # Check the time step
    step = (time[-1] - time[0]) / (time.size - 1)
    if not step > 0:
        raise SpectrumError("time does not increase through the record")
    # Allow for the 9 significant digits that wrdata prints.
    tolerance = 1e-3 * step + 2e-8 * np.abs(time).max()
    deviation = np.abs(np.diff(time) - step)
    if deviation.max() > tolerance:
        at = int(np.argmax(deviation))
        raise SpectrumError(
            f"non-uniform time step at {time[at]:.6e} s: {time[at + 1] - time[at]:.6e} s "
            f"against {step:.6e} s (linearize before writing the record)")

    # Take the last window
    count = round(window_s / step)
    if count > time.size:
        raise SpectrumError(
            f"record of {time.size} samples ({(time.size - 1) * step:.6e} s) is shorter than "
            f"the {window_s:.6e} s window of {count} samples")
    return step, value[-count:].copy()


def _window(count, terms=WINDOW_TERMS):
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** order * term * np.cos(order * phase) for order, term in enumerate(terms))


def _window_response(window, step, frequency_hz):
    phase = 2 * np.pi * frequency_hz * step * np.arange(window.size)
    return np.sum(window * np.exp(-1j * phase))


def tone_amplitudes(samples, step, frequencies_hz: Sequence[float], terms=WINDOW_TERMS):
    """Peak amplitudes of tones at known frequencies, from the windowed transform at each.

    Each transform holds every listed tone's response, at positive and negative frequency,
    through the window's own response, so the small system of those responses is solved and
    the listed tones read apart however their bins fall. Content that is not listed leaks at the
    window's sidelobe level.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    frequencies = [float(frequency) for frequency in frequencies_hz]
    if samples.ndim != 1 or not np.isfinite(samples).all():
        raise SpectrumError("samples must be a 1-D array of finite values")
    if not (math.isfinite(step) and step > 0):
        raise SpectrumError(f"time step {step} s is not positive")
    if len(terms) < 2:
        raise SpectrumError(f"a window of {len(terms)} terms has no main lobe")
    if not frequencies:
        raise SpectrumError("no tone frequency to read")

    # Check each main lobe lies clear of DC and Nyquist
    bin_width = 1.0 / (count * step)
    lowest = (len(terms) + 1) * bin_width
    highest = (count // 2 - len(terms) - 1) * bin_width
    for frequency in frequencies:
        if not (math.isfinite(frequency) and lowest <= frequency <= highest):
            raise SpectrumError(
                f"tone at {frequency} Hz is outside the readable {lowest:.6e} to {highest:.6e} Hz "
                f"of the record (Nyquist {0.5 / step:.6e} Hz)")

    # Transform the windowed record at each tone
    window = _window(count, terms)
    read = np.array([_window_response(window * samples, step, frequency) for frequency in frequencies])

    # Solve for the tones' phasors, each tone reaching every transform at +f and -f
    size = len(frequencies)
    system = np.zeros((2 * size, 2 * size))
    for row, at in enumerate(frequencies):
        for column, tone in enumerate(frequencies):
            direct = _window_response(window, step, at - tone) / 2
            mirror = _window_response(window, step, at + tone) / 2
            system[2 * row:2 * row + 2, 2 * column:2 * column + 2] = [
                [direct.real + mirror.real, -direct.imag + mirror.imag],
                [direct.imag + mirror.imag, direct.real - mirror.real]]
    if np.linalg.cond(system) > 1e6:
        raise SpectrumError(f"tones at {frequencies} Hz lie too close to read apart in {count * step:.6e} s")
    right = np.column_stack((read.real, read.imag)).ravel()
    parts = np.linalg.solve(system, right)
    return [math.hypot(parts[2 * index], parts[2 * index + 1]) for index in range(size)]


def tone_amplitude(samples, step, frequency_hz, terms=WINDOW_TERMS):
    return tone_amplitudes(samples, step, [frequency_hz], terms)[0]


def tone_phasor(samples, step, frequency_hz, cycle_tolerance=1e-3):
    """Complex peak amplitude P of a tone v = Re(P exp(j 2 pi f t)), t from the first sample.

    The record must hold a whole number of the tone's periods: the window is rectangular,
    so that two such tones read apart however close they lie, and their phases compare.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 4 or not np.isfinite(samples).all():
        raise SpectrumError("samples must be a 1-D array of at least 4 finite values")
    if not (math.isfinite(step) and step > 0):
        raise SpectrumError(f"time step {step} s is not positive")
    if not (math.isfinite(frequency_hz) and 0 < frequency_hz < 0.5 / step):
        raise SpectrumError(f"tone at {frequency_hz} Hz is not between DC and Nyquist ({0.5 / step:.6e} Hz)")

    # Check the record holds whole periods
    cycles = frequency_hz * count * step
    if abs(cycles - round(cycles)) > cycle_tolerance:
        raise SpectrumError(
            f"record of {count * step:.6e} s holds {cycles:.6f} periods of {frequency_hz} Hz, "
            "not a whole number")

    # One bin of the discrete Fourier transform
    phase = 2 * np.pi * frequency_hz * step * np.arange(count)
    return 2 * np.sum(samples * np.exp(-1j * phase)) / count


def _read_tones(path, frequencies_hz, window_s, reader):
    time, value = read_record(path)
    try:
        step, samples = analysis_window(time, value, window_s)
        return [reader(samples, step, frequency) for frequency in frequencies_hz]
    except SpectrumError as error:
        raise SpectrumError(f"{path}: {error}") from None


def read_tone_phasors(path, frequencies_hz: Sequence[float], window_s):
    return _read_tones(path, frequencies_hz, window_s, tone_phasor)


def read_tone_amplitudes(path, frequencies_hz: Sequence[float], window_s=WINDOW_S, terms=WINDOW_TERMS):
    time, value = read_record(path)
    try:
        step, samples = analysis_window(time, value, window_s)
        return tone_amplitudes(samples, step, frequencies_hz, terms)
    except SpectrumError as error:
        raise SpectrumError(f"{path}: {error}") from None


def rejection_db(wanted_gain, image_gain):
    for name, gain in (("wanted", wanted_gain), ("image", image_gain)):
        if not (math.isfinite(gain) and gain > 0):
            raise SpectrumError(f"{name} gain {gain} is not a positive number")
    return 20 * math.log10(wanted_gain / image_gain)


def worst(values: Mapping[str, float]):
    if not values:
        raise SpectrumError("no values to pick the worst from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise SpectrumError(f"{name} is {value}")
    name = min(values, key=values.get)
    return name, values[name]
