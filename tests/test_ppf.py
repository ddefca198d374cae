# Polyphase filter solve tests

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from filigree import ppf  # noqa: E402

R = 1e3
C = 1 / (2 * math.pi * R * 36e6)
F0 = 1 / (2 * math.pi * R * C)


def one_stage(**terms):
    return ppf.Network((R,), (C,), **terms)


def loaded(stages=4, combiner=0.0, filters=2):
    poles = [47e6, 39.6e6, 26.3e6, 31.2e6][:stages]
    resistors = [980.0 * 1.4**j for j in range(stages)]
    capacitors = [1 / (2 * math.pi * r * p) for r, p in zip(resistors, poles)]
    return ppf.Network(
        tuple(resistors), tuple(capacitors), combiner=combiner, source=600.0,
        load_resistor=10e3, load_capacitor=2e-12, wire=50e-15, filters=filters,
    )


# Sequences


def test_wanted_sequence_has_q_leading_i():
    assert ppf.WANTED[1] == 1j * ppf.WANTED[0]
    assert ppf.WANTED[3] == -1j * ppf.WANTED[0]
    assert ppf.IMAGE[1] == -1j * ppf.IMAGE[0]


# Single ideal stage


def test_single_stage_notches_image_at_its_pole():
    image = ppf.phases(one_stage(), [F0], ppf.IMAGE)[0, 0]
    assert np.max(np.abs(image)) < 1e-12


def test_single_stage_wanted_gain_is_root_two_at_its_pole():
    wanted = ppf.phases(one_stage(), [F0], ppf.WANTED)[0, 0]
    assert np.allclose(np.abs(wanted), math.sqrt(2), rtol=1e-12)


@pytest.mark.parametrize("ratio", [0.25, 0.5, 2.0, 4.0])
def test_single_stage_gains_follow_the_unloaded_formula(ratio):
    x = ratio
    wanted = np.abs(ppf.phases(one_stage(), [ratio * F0], ppf.WANTED)[0, 0, 0])
    image = np.abs(ppf.phases(one_stage(), [ratio * F0], ppf.IMAGE)[0, 0, 0])
    assert wanted == pytest.approx((1 + x) / math.hypot(1, x), rel=1e-12)
    assert image == pytest.approx(abs(1 - x) / math.hypot(1, x), rel=1e-12)


def test_single_stage_output_impedance_is_r_parallel_c():
    net = one_stage(combiner=0.0)
    z = ppf.output_impedance(net, [F0])[0]
    assert z == pytest.approx(R / (1 + 1j), rel=1e-12)


def test_single_stage_input_impedance():
    net = one_stage()
    omega = 2 * math.pi * F0
    z = ppf.input_impedance(net, [F0])[0]

    # Sum the currents into R and into the next phase's capacitor
    out = (1 / R * ppf.WANTED + 1j * omega * C * np.roll(ppf.WANTED, 1)) / (1 / R + 1j * omega * C)
    current = (ppf.WANTED[0] - out[0]) / R + 1j * omega * C * (ppf.WANTED[0] - out[1])
    assert z == pytest.approx(ppf.WANTED[0] / current, rel=1e-12)


# Rejection


def test_swapping_the_sequences_flips_the_rejection_sign():
    net = loaded()
    freq = np.array([32.125e6, 36.125e6, 40.125e6])
    rejection = ppf.rejection_db(net, freq)
    swapped = 20 * np.log10(np.abs(ppf.output(net, freq, ppf.IMAGE)) / np.abs(ppf.output(net, freq, ppf.WANTED)))
    assert np.all(rejection > 60)
    assert np.allclose(swapped, -rejection, atol=1e-9)


def test_single_stage_rejection_off_its_pole():
    freq = 0.9 * F0
    expected = 20 * math.log10(1.9 / 0.1)
    assert ppf.rejection_db(one_stage(combiner=0.0), [freq])[0] == pytest.approx(expected, abs=1e-9)


def test_loaded_rejection_follows_the_pole_products():
    net = loaded()
    freq = np.linspace(32.125e6, 40.125e6, 9)
    expected = ppf.ideal_rejection_db(ppf.poles_hz(net), freq)
    assert np.allclose(ppf.rejection_db(net, freq), expected, atol=1e-6)


def test_ideal_rejection_of_two_poles():
    value = ppf.ideal_rejection_db([10.0, 30.0], [20.0])[0]
    assert value == pytest.approx(20 * math.log10(3 * 5), abs=1e-12)


def test_scaled_moves_every_pole():
    net = loaded()
    assert ppf.poles_hz(ppf.scaled(net, r_scale=1.25)) == pytest.approx([p / 1.25 for p in ppf.poles_hz(net)])
    assert ppf.scaled(net, r_scale=2.0, c_scale=0.5).capacitors == pytest.approx([c / 2 for c in net.capacitors])


# Combiner and the second filter


def test_second_filter_doubles_the_output():
    net = loaded()
    both = ppf.gain_db(net, [36.125e6])[0]
    alone = ppf.gain_db(net, [36.125e6], driven=1)[0]
    assert both - alone == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_tied_combiner_is_the_limit_of_small_resistors():
    freq = [36.125e6]
    tied = ppf.output(loaded(combiner=0.0), freq)
    small = ppf.output(loaded(combiner=1e-3), freq)
    assert tied == pytest.approx(small, rel=1e-5)


def test_combiner_resistor_costs_gain():
    freq = [36.125e6]
    assert ppf.gain_db(loaded(combiner=500.0), freq)[0] < ppf.gain_db(loaded(combiner=0.0), freq)[0] - 0.1


def test_gain_counts_the_differential_source_of_one_path():
    # Tie out_p to i_p and q_p through an ideal, unloaded, wide-open stage
    net = ppf.Network((1.0,), (1e-18,), combiner=0.0)
    out = ppf.output(net, [1e3])[0]
    assert out == pytest.approx(1 + 1j, rel=1e-9)
    assert ppf.gain_db(net, [1e3])[0] == pytest.approx(20 * math.log10(math.sqrt(2) / 2), abs=1e-9)


# Bad input


@pytest.mark.parametrize("terms", [
    {"resistors": (1e3, 2e3), "capacitors": (1e-12,)},
    {"resistors": (), "capacitors": ()},
    {"resistors": (-1e3,), "capacitors": (1e-12,)},
    {"resistors": (1e3,), "capacitors": (float("nan"),)},
    {"resistors": (1e3,), "capacitors": (1e-12,), "combiner": -5.0},
    {"resistors": (1e3,), "capacitors": (1e-12,), "source": -600.0},
    {"resistors": (1e3,), "capacitors": (1e-12,), "filters": 0},
])
def test_bad_networks_fail(terms):
    with pytest.raises(ValueError):
        ppf.Network(**terms)


def test_bad_drives_fail():
    with pytest.raises(ValueError):
        ppf.output(loaded(), [36e6], np.ones(3))
    with pytest.raises(ValueError):
        ppf.output(loaded(filters=2), [36e6], np.ones((3, 4)))


def test_open_network_has_no_output():
    with pytest.raises(ValueError):
        ppf.output(one_stage(), [36e6])
    with pytest.raises(ValueError):
        ppf.output_impedance(one_stage(), [36e6])


def test_driven_count_is_checked():
    with pytest.raises(ValueError):
        ppf.gain_db(loaded(), [36e6], driven=3)
    with pytest.raises(ValueError):
        ppf.gain_db(loaded(), [36e6], driven=0)
