# Noise figure of the chain, an estimate from .noise with the front-end term added by hand
#
# F = (N_fe + N_if) / N_src at the output, all at 36.125 MHz, per hertz:
#   N_src = 4 k T0 R_s G^2            source EMF noise, R_s = 100 ohm, T0 = 290 K, G over the EMF
#   N_fe  = 4 * 4 k T Re(Z) |H|^2     the front end seen from the four IF ports, each port
#                                     taken as uncorrelated with the others (an estimate: noise
#                                     from the RF side reaches the ports correlated, as the
#                                     signal does, and so reads up to 3 dB low)
#   N_if  = .noise of the IF section with noiseless feed resistors, read at Re(Z)

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from filigree.spectrum import SpectrumError, read_tone_phasors

BOLTZMANN = 1.380649e-23
T0_K = 290.0
SOURCE_OHM = 100.0
PORTS = 4
WANTED_HZ = 36.125e6
INJECT_HZ = 33 * 36.125e6 / 36
WINDOW_S = 36 / 36.125e6
# echo prints six significant digits
ECHO_TOLERANCE = 1e-4
FEED_OHMS = (300.0, 1000.0, 3000.0)


class NoisePostError(Exception):
    pass


def close(read, plan):
    return abs(read - plan) <= ECHO_TOLERANCE * abs(plan)


def read_log(log_path):
    log_path = Path(log_path)
    try:
        lines = log_path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise NoisePostError(f"cannot read {log_path}: {error}") from None

    # Parse noise_tone and noise_if lines
    tone = None
    feed = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] not in ("noise_tone", "noise_if"):
            continue
        try:
            values = [float(field) for field in fields[1:]]
            if len(values) != (4 if fields[0] == "noise_tone" else 2):
                raise ValueError
        except ValueError:
            raise NoisePostError(f"{log_path}: garbled line {line.strip()!r}") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise NoisePostError(f"{log_path}: line {line.strip()!r} holds a value that is not positive")
        if fields[0] == "noise_tone":
            if tone is not None:
                raise NoisePostError(f"{log_path}: noise_tone appears more than once")
            wanted_hz, inject_hz, window_s, emf_v = values
            if not (close(wanted_hz, WANTED_HZ) and close(inject_hz, INJECT_HZ) and close(window_s, WINDOW_S)):
                raise NoisePostError(
                    f"{log_path}: tones {wanted_hz} and {inject_hz} Hz in {window_s} s, the plan has "
                    f"{WANTED_HZ} and {INJECT_HZ} Hz in {WINDOW_S} s")
            tone = emf_v
        else:
            feed_ohm, onoise = values
            if feed_ohm in feed:
                raise NoisePostError(f"{log_path}: noise_if {feed_ohm} appears more than once")
            feed[feed_ohm] = onoise

    # Check all parts are there
    if tone is None:
        raise NoisePostError(f"{log_path}: no noise_tone line")
    if sorted(feed) != sorted(FEED_OHMS):
        raise NoisePostError(f"{log_path}: noise_if lines for {sorted(feed)} ohm, the plan has {list(FEED_OHMS)}")
    return tone, feed


def if_noise_at(feed, resistance_ohm):
    # Interpolate the IF section's output noise power, log against log, inside the swept range.
    ohms = np.array(sorted(feed))
    if not ohms[0] <= resistance_ohm <= ohms[-1]:
        raise NoisePostError(
            f"port resistance {resistance_ohm:.1f} ohm is outside the swept {ohms[0]:.0f} to {ohms[-1]:.0f} ohm")
    powers = np.array([feed[ohm] ** 2 for ohm in ohms])
    return float(np.exp(np.interp(math.log(resistance_ohm), np.log(ohms), np.log(powers))))


def noise_figures(run_dir, temp_c):
    run_dir = Path(run_dir)
    emf_v, feed = read_log(run_dir / "run.log")
    if not (math.isfinite(temp_c) and -60 <= temp_c <= 200):
        raise NoisePostError(f"temperature {temp_c} C is not a corner temperature")

    # Gain, port impedance and port gain from the records
    out_wanted, out_inject = read_tone_phasors(run_dir / "noise_out.dat", (WANTED_HZ, INJECT_HZ), WINDOW_S)
    (port_inject,) = read_tone_phasors(run_dir / "noise_port.dat", (INJECT_HZ,), WINDOW_S)
    (current,) = read_tone_phasors(run_dir / "noise_inject.dat", (INJECT_HZ,), WINDOW_S)
    if abs(current) == 0 or abs(port_inject) == 0:
        raise NoisePostError("the injected current or the port voltage reads zero")
    gain = abs(out_wanted) / emf_v
    impedance = port_inject / current
    port_gain = abs(out_inject / port_inject)
    if not impedance.real > 0:
        raise NoisePostError(f"port impedance {impedance:.1f} ohm has no positive real part")
    if not gain > 0:
        raise NoisePostError("the wanted tone reads zero at the output")

    # Noise powers at the output
    kt = BOLTZMANN * (temp_c + 273.15)
    source = 4 * BOLTZMANN * T0_K * SOURCE_OHM * gain**2
    front_end = PORTS * 4 * kt * impedance.real * port_gain**2
    if_section = if_noise_at(feed, impedance.real)
    return [
        ("nf_db", 10 * math.log10((front_end + if_section) / source)),
        ("front_end_term_db", 10 * math.log10(front_end / source)),
        ("if_section_term_db", 10 * math.log10(if_section / source)),
        ("gain_db", 20 * math.log10(gain)),
        ("port_re_z_ohm", impedance.real),
        ("port_im_z_ohm", impedance.imag),
        ("port_gain_db", 20 * math.log10(port_gain)),
        ("if_noise_nv_rthz", 1e9 * math.sqrt(if_section)),
    ]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not run_dir or temp is None:
        print("noise_post: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    try:
        figures = noise_figures(run_dir, float(temp))
    except (NoisePostError, SpectrumError, ValueError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    print("noise_post: nf_db is an estimate from .noise; the front-end term is added by hand, "
          "with the four IF ports taken as uncorrelated")
    for name, value in figures:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
