# Windowed FFT tone reader

import math
from pathlib import Path

import numpy as np
import pytest

from filigree.spectrum import (THREE_TERM_WINDOW, WINDOW_TERMS, SpectrumError, analysis_window,
                               read_record, read_tone_amplitudes, read_tone_phasors, rejection_db,
                               tone_amplitude, tone_amplitudes, tone_phasor, worst)
from tone_records import STEP_S, tone_record, write_record

CASES = Path(__file__).parent / "cases"
BIN_HZ = 0.5e6
AMPLITUDE_V = 3.7e-3
TOLERANCE_DB = 0.05


def error_db(read, true):
    return 20 * math.log10(read / true)


def window_of(tones, **options):
    time, value = tone_record(tones, **options)
    return analysis_window(time, value)


# Amplitude of one tone

@pytest.mark.parametrize("fraction", [0.0, 0.25, 0.5, 0.77])
def test_off_bin_tone_reads_its_amplitude(fraction):
    frequency = (64 + fraction) * BIN_HZ
    step, samples = window_of([(AMPLITUDE_V, frequency, 1.1)], offset_v=0.2)
    read = tone_amplitude(samples, step, frequency)
    print(f"bin 64+{fraction}: {error_db(read, AMPLITUDE_V):+.5f} dB")
    assert abs(error_db(read, AMPLITUDE_V)) < TOLERANCE_DB


def test_half_amplitude_tone_reads_6_db_lower():
    frequency = 72.25 * BIN_HZ
    step, samples = window_of([(AMPLITUDE_V / 2, frequency, 0.3)])
    assert error_db(tone_amplitude(samples, step, frequency), AMPLITUDE_V) == pytest.approx(-6.0206, abs=0.01)


# Neighbour 8 bins away

@pytest.mark.parametrize("difference_db", [0, 60])
@pytest.mark.parametrize("small_above", [False, True])
@pytest.mark.parametrize("fraction", [0.25, 0.5])
def test_neighbour_tones_read_apart(difference_db, small_above, fraction):
    large_frequency = (64 + fraction) * BIN_HZ
    small_frequency = large_frequency + (4e6 if small_above else -4e6)
    small_v = AMPLITUDE_V * 10 ** (-difference_db / 20)
    step, samples = window_of([(AMPLITUDE_V, large_frequency, 0.4), (small_v, small_frequency, 2.0)])
    assert abs(error_db(tone_amplitude(samples, step, large_frequency), AMPLITUDE_V)) < TOLERANCE_DB
    assert abs(error_db(tone_amplitude(samples, step, small_frequency), small_v)) < TOLERANCE_DB


def test_neighbour_leakage_below_95_db():
    time = np.arange(100000) * STEP_S
    leakages = []
    for fraction in np.linspace(0, 0.95, 20):
        frequency = (64 + fraction) * BIN_HZ
        samples = np.cos(2 * np.pi * frequency * time + 0.7)
        for offset in (4e6, -4e6):
            leakages.append(20 * math.log10(tone_amplitude(samples, STEP_S, frequency + offset)))
    print(f"worst leakage 8 bins away {max(leakages):.1f} dB")
    assert max(leakages) < -95


def test_leakage_off_the_tone_grid_below_95_db():
    time = np.arange(100000) * STEP_S
    leakages = []
    for fraction in np.linspace(0, 0.95, 20):
        frequency = (64 + fraction) * BIN_HZ
        samples = np.cos(2 * np.pi * frequency * time + 0.7)
        for offset_bins in (4.5, -4.5, 5.3, -6.7, 13.1):
            leakages.append(20 * math.log10(tone_amplitude(samples, STEP_S, frequency + offset_bins * BIN_HZ)))
    print(f"worst leakage 4.5 bins or more away, off the grid {max(leakages):.1f} dB")
    assert max(leakages) < -95


# Chain record of 1.5 us, tones 4 MHz or 6 bins apart

@pytest.mark.parametrize("small_above", [False, True])
def test_tones_six_bins_apart_read_apart(small_above):
    large_frequency = 32.125e6 if not small_above else 36.125e6
    small_frequency = large_frequency + (4e6 if small_above else -4e6)
    small_v = AMPLITUDE_V * 1e-4
    time, value = tone_record([(AMPLITUDE_V, large_frequency, 0.4), (small_v, small_frequency, 2.0)])
    step, samples = analysis_window(time, value, 1.5e-6)
    print(f"1.5 us window, small tone {'above' if small_above else 'below'}: "
          f"{error_db(tone_amplitude(samples, step, small_frequency), small_v):+.4f} dB")
    assert abs(error_db(tone_amplitude(samples, step, large_frequency), AMPLITUDE_V)) < TOLERANCE_DB
    assert abs(error_db(tone_amplitude(samples, step, small_frequency), small_v)) < TOLERANCE_DB


# Half of that record, 3 bins apart, read together

@pytest.mark.parametrize("terms", [None, THREE_TERM_WINDOW])
@pytest.mark.parametrize("small_above", [False, True])
def test_tones_three_bins_apart_read_apart_together(small_above, terms):
    large_frequency = 36.125e6
    small_frequency = large_frequency + (4e6 if small_above else -4e6)
    small_v = AMPLITUDE_V * 10 ** (-75 / 20)
    time, value = tone_record([(AMPLITUDE_V, large_frequency, 1.0), (small_v, small_frequency, 0.2)])
    step, samples = analysis_window(time, value, 0.75e-6)
    options = {} if terms is None else {"terms": terms}
    large, small = tone_amplitudes(samples, step, (large_frequency, small_frequency), **options)
    print(f"0.75 us window, {len(terms or WINDOW_TERMS)} terms, -75 dB tone: {error_db(small, small_v):+.4f} dB")
    assert abs(error_db(large, AMPLITUDE_V)) < TOLERANCE_DB
    assert abs(error_db(small, small_v)) < TOLERANCE_DB


def test_tone_three_bins_from_another_read_alone_leaks():
    time, value = tone_record([(AMPLITUDE_V, 36.125e6, 1.0), (AMPLITUDE_V * 1e-3, 40.125e6, 0.2)])
    step, samples = analysis_window(time, value, 0.75e-6)
    assert abs(error_db(tone_amplitude(samples, step, 40.125e6), AMPLITUDE_V * 1e-3)) > 3


def test_tones_too_close_to_read_apart_fail():
    step, samples = window_of([(AMPLITUDE_V, 32.125e6, 0.0)])
    with pytest.raises(SpectrumError, match="too close"):
        tone_amplitudes(samples, step, (32.125e6, 32.125e6 + 1e3))


def test_no_frequency_fails():
    step, samples = window_of([(AMPLITUDE_V, 32.125e6, 0.0)])
    with pytest.raises(SpectrumError, match="no tone frequency"):
        tone_amplitudes(samples, step, ())


@pytest.mark.parametrize("terms", [(), (1.0,)])
def test_window_without_main_lobe_fails(terms):
    step, samples = window_of([(AMPLITUDE_V, 32.125e6, 0.0)])
    with pytest.raises(SpectrumError, match="no main lobe"):
        tone_amplitude(samples, step, 32.125e6, terms)


@pytest.mark.parametrize("frequency", [-1e6, 0.0, 1.0e6, 24.999e9, 30e9, math.nan])
def test_tone_outside_readable_range_fails(frequency):
    step, samples = window_of([(AMPLITUDE_V, 32.125e6, 0.0)])
    with pytest.raises(SpectrumError, match="outside"):
        tone_amplitude(samples, step, frequency)


# Rejection and worst

def test_rejection_sign_flips_when_swapped():
    assert rejection_db(0.5, 0.005) == pytest.approx(40.0)
    assert rejection_db(0.005, 0.5) == pytest.approx(-40.0)


@pytest.mark.parametrize("wanted, image", [(0.0, 0.1), (0.1, 0.0), (-0.1, 0.1), (0.1, -0.1), (math.nan, 0.1)])
def test_rejection_of_non_positive_gain_fails(wanted, image):
    with pytest.raises(SpectrumError, match="not a positive"):
        rejection_db(wanted, image)


def test_worst_picks_smallest_in_both_orders():
    assert worst({"irr_32_db": 51.0, "irr_36_db": 47.5}) == ("irr_36_db", 47.5)
    assert worst({"irr_36_db": 47.5, "irr_32_db": 51.0}) == ("irr_36_db", 47.5)
    assert worst({"gain_40_db": -14.0, "gain_32_db": -12.0, "gain_36_db": -13.0}) == ("gain_40_db", -14.0)


@pytest.mark.parametrize("values", [{}, {"irr_32_db": 50.0, "irr_36_db": math.nan}])
def test_worst_of_nothing_or_nan_fails(values):
    with pytest.raises(SpectrumError):
        worst(values)


# Records on file

def test_record_file_reads_last_window(tmp_path):
    time, value = tone_record([(AMPLITUDE_V, 32.125e6, 0.5), (AMPLITUDE_V * 1e-3, 36.125e6, 1.5)])
    record = write_record(tmp_path / "chain_1.dat", time, value)
    wanted, image = read_tone_amplitudes(record, (32.125e6, 36.125e6))
    assert abs(error_db(wanted, AMPLITUDE_V)) < TOLERANCE_DB
    assert abs(error_db(image, AMPLITUDE_V * 1e-3)) < TOLERANCE_DB


def test_record_without_header_reads(tmp_path):
    time, value = tone_record([(AMPLITUDE_V, 40.125e6, 0.0)], step=200e-12)
    record = write_record(tmp_path / "bare.dat", time, value, names=None)
    assert abs(error_db(read_tone_amplitudes(record, [40.125e6])[0], AMPLITUDE_V)) < TOLERANCE_DB


def test_missing_record_fails(tmp_path):
    with pytest.raises(SpectrumError, match="no such record"):
        read_record(tmp_path / "chain_9.dat")


def test_garbled_record_fails():
    with pytest.raises(SpectrumError, match=r"garbled_record.dat:4: garbled line"):
        read_record(CASES / "garbled_record.dat")


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    (" time vout\n", "no data rows"),
    (" time vout\n 0.0 1.0\n 2e-11 1.0 7.0\n", "3 fields"),
    (" 0.0\n 2e-11\n", "at least 2"),
    (" time vout\n 0.0 1.0\n 2e-11 nan\n", "non-finite"),
    (" 0.0 1.0\n time vout\n", "garbled line"),
    (" time 1.0\n 0.0 1.0\n", "garbled line"),
])
def test_malformed_record_fails(tmp_path, text, message):
    record = tmp_path / "malformed.dat"
    record.write_text(text)
    with pytest.raises(SpectrumError, match=message):
        read_record(record)


def test_short_record_fails(tmp_path):
    time, value = tone_record([(AMPLITUDE_V, 32.125e6, 0.0)], step=200e-12, duration=1.9e-6)
    record = write_record(tmp_path / "short.dat", time, value)
    with pytest.raises(SpectrumError, match="shorter than"):
        read_tone_amplitudes(record, [32.125e6])


@pytest.mark.parametrize("shift", [0.1, -0.3])
def test_non_uniform_step_fails(tmp_path, shift):
    time, value = tone_record([(AMPLITUDE_V, 32.125e6, 0.0)], step=200e-12)
    time[5000] += shift * 200e-12
    record = write_record(tmp_path / "uneven.dat", time, value)
    with pytest.raises(SpectrumError, match="non-uniform time step"):
        read_tone_amplitudes(record, [32.125e6])


def test_unlinearized_record_fails():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(10e-12, 30e-12, 120000))
    with pytest.raises(SpectrumError, match="non-uniform time step"):
        analysis_window(time, np.zeros_like(time))


# Phasor of a tone in a whole-period record

PHASOR_WINDOW_S = 36 / 36.125e6
PHASOR_STEP_S = PHASOR_WINDOW_S / 36864
WANTED_HZ = 36.125e6
INJECT_HZ = 33 * 36.125e6 / 36


def phasor_record(tones, offset_v=0.0):
    # 0.35 us of settling, then the window, as the noise bench writes it
    count = round((0.35e-6 + PHASOR_WINDOW_S) / PHASOR_STEP_S) + 1
    time = np.arange(count) * PHASOR_STEP_S
    value = np.full(count, offset_v)
    for amplitude, frequency, phase in tones:
        value += amplitude * np.cos(2 * np.pi * frequency * (time - time[-1] + PHASOR_WINDOW_S) + phase)
    value[time < 0.2e-6] += 0.5
    return time, value


def test_phasor_reads_amplitude_and_phase():
    time, value = phasor_record([(AMPLITUDE_V, WANTED_HZ, 0.7)], offset_v=0.3)
    step, samples = analysis_window(time, value, PHASOR_WINDOW_S)
    read = tone_phasor(samples, step, WANTED_HZ)
    assert abs(read) == pytest.approx(AMPLITUDE_V, rel=1e-4)
    assert np.angle(read) == pytest.approx(0.7 + 2 * np.pi * WANTED_HZ * step, abs=1e-4)


def test_phasor_of_sine_lags_cosine_by_90_degrees():
    # v = A sin(wt) = Re(-jA exp(jwt)); a swapped sign reads +jA
    count = 36864
    time = np.arange(count) * PHASOR_STEP_S
    read = tone_phasor(AMPLITUDE_V * np.sin(2 * np.pi * WANTED_HZ * time), PHASOR_STEP_S, WANTED_HZ)
    assert read.real == pytest.approx(0, abs=1e-9)
    assert read.imag == pytest.approx(-AMPLITUDE_V, rel=1e-6)
    negative = tone_phasor(-AMPLITUDE_V * np.sin(2 * np.pi * WANTED_HZ * time), PHASOR_STEP_S, WANTED_HZ)
    assert negative.imag == pytest.approx(AMPLITUDE_V, rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_close_tones_read_apart_with_their_ratio(order):
    # Ratio of two tones 3 bins apart, as the bench divides port voltage by current
    tones = [(2.0 * AMPLITUDE_V, WANTED_HZ, 0.2), (AMPLITUDE_V, INJECT_HZ, -1.1)]
    if order:
        tones.reverse()
    time, value = phasor_record(tones)
    step, samples = analysis_window(time, value, PHASOR_WINDOW_S)
    wanted, inject = (tone_phasor(samples, step, frequency) for frequency in (WANTED_HZ, INJECT_HZ))
    assert abs(wanted) == pytest.approx(2.0 * AMPLITUDE_V, rel=1e-4)
    assert abs(inject) == pytest.approx(AMPLITUDE_V, rel=1e-4)

    # Check the ratio's phase, which the bench's port impedance takes
    expected = 1.3 + 2 * np.pi * (WANTED_HZ - INJECT_HZ) * step
    assert abs(wanted / inject) == pytest.approx(2.0, rel=1e-4)
    assert np.angle(wanted / inject) == pytest.approx(expected, abs=1e-4)


def test_phasor_needs_whole_periods():
    count = 36864
    samples = np.cos(2 * np.pi * WANTED_HZ * np.arange(count) * PHASOR_STEP_S)
    with pytest.raises(SpectrumError, match="not a whole number"):
        tone_phasor(samples, PHASOR_STEP_S, WANTED_HZ * 1.01)


@pytest.mark.parametrize("samples", [[], [1.0, 2.0], [1.0, float("nan"), 2.0, 3.0, 4.0]])
def test_phasor_of_bad_samples_fails(samples):
    with pytest.raises(SpectrumError):
        tone_phasor(samples, PHASOR_STEP_S, WANTED_HZ)


def test_phasor_of_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(SpectrumError, match="no such record"):
        read_tone_phasors(tmp_path / "absent.dat", [WANTED_HZ], PHASOR_WINDOW_S)
    with pytest.raises(SpectrumError, match="garbled"):
        read_tone_phasors(CASES / "garbled_record.dat", [WANTED_HZ], PHASOR_WINDOW_S)


def test_phasor_of_short_record_fails(tmp_path):
    time, value = phasor_record([(AMPLITUDE_V, WANTED_HZ, 0.0)])
    path = write_record(tmp_path / "short.dat", time[-1000:], value[-1000:])
    with pytest.raises(SpectrumError, match="shorter than"):
        read_tone_phasors(path, [WANTED_HZ], PHASOR_WINDOW_S)
