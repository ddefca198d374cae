# Gate drift and LO phase error of the lo_conduction bench

import os
import re
from pathlib import Path

import pytest

from test_if_benches import simulate

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "lo_conduction.sp").read_text()
LO_LOAD_OHM, LO_LOAD_F = 150.0, 1e-12
RF_LOAD_OHM, RF_LOAD_F = 120.0, 3e-12
LEAK_OHM = 2000.0


def bench_lines(pattern):
    lines = re.findall(pattern, BENCH, re.M)
    assert lines, f"lo_conduction.sp has no line matching {pattern}"
    return "\n".join(lines)


def fake_deck(corner_lib, fch_mhz, i_phase_deg, q_lag_deg, drift_v_per_s, gate_v=0.4, q_drift_v_per_s=0.0):
    """Gates of known phase and DC ramp, and two mixer switches for the threshold vectors."""
    control = BENCH[BENCH.index(".control"):BENCH.index(".endc") + len(".endc")]
    saves = re.search(r"^\.save .*?(?=^\s*$)", BENCH, re.M | re.S).group(0)
    lo_hz = (fch_mhz - 36.125) * 1e6
    frequency = bench_lines(r"^\.param flo = .*$")
    ref = bench_lines(r"^\.csparam .*$")
    sources = bench_lines(r"^(?:\.param (?:plo|alo|probe_dbm|aprobe)\b.*|[vr](?:lo|probe|rf)_[pn] .*)$")
    return f"""fake lo_conduction
.lib {corner_lib} mos_tt
.param vdd=1.2
.param fch_mhz = {fch_mhz}
.param plo_dbm = 8
{frequency}
{ref}
{sources}
* ports of known impedance: 150 ohm in parallel with 1 pF at the LO, 120 ohm and 3 pF in
* series at the RF, and a 2 kohm leak from each LO pin to its RF pin
rlo_load lop lon {LO_LOAD_OHM}
clo_load lop lon {LO_LOAD_F}
rrf_load rfp rf_mid {RF_LOAD_OHM}
crf_load rf_mid rfn {RF_LOAD_F}
rleak_p lop rfp {LEAK_OHM}
rleak_n lon rfn {LEAK_OHM}
.subckt switch d g s
xm1 d g s 0 sg13_lv_nmos w=24u l=0.2u ng=4
.ends switch
.subckt fake
b1 lo_i_p 0 v = {gate_v} + {drift_v_per_s}*time + 0.3*sin(2*pi*{lo_hz}*time + {i_phase_deg}*pi/180)
b2 lo_i_n 0 v = {gate_v} + {drift_v_per_s}*time - 0.3*sin(2*pi*{lo_hz}*time + {i_phase_deg}*pi/180)
b3 lo_q_p 0 v = {gate_v} + {q_drift_v_per_s}*time + 0.25*sin(2*pi*{lo_hz}*time + {i_phase_deg - 90 - q_lag_deg}*pi/180)
b4 lo_q_n 0 v = {gate_v} + {q_drift_v_per_s}*time - 0.25*sin(2*pi*{lo_hz}*time + {i_phase_deg - 90 - q_lag_deg}*pi/180)
vrf rf_i_p 0 0.3
vblo vblo 0 0.38
xmix_ii rf_i_p lo_i_p rf_i_p switch
xmix_iq rf_i_p lo_q_p rf_i_p switch
.ends fake
xdut fake
{saves}
{control}
.end
"""


def kit_lib():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


@pytest.mark.parametrize("fch_mhz, i_phase_deg, q_lag_deg", [
    (1220, 30.0, 0.8), (1220, 30.0, -0.8), (474, -100.0, 0.5), (474, 175.0, -1.5)])
def test_phase_error_of_known_gates(tmp_path, fch_mhz, i_phase_deg, q_lag_deg):
    print(f"lo_conduction: q {q_lag_deg:+} deg past 90, i at {i_phase_deg} deg, {fch_mhz} MHz")
    figures = simulate(tmp_path, fake_deck(kit_lib(), fch_mhz, i_phase_deg, q_lag_deg, 0.0), kit=True)
    assert figures["lo_phase_deviation_deg"] == pytest.approx(q_lag_deg, abs=0.02)
    assert figures["lo_phase_error_deg"] == pytest.approx(abs(q_lag_deg), abs=0.02)


@pytest.mark.parametrize("drift_v_per_s", [-2e4, 3e4])
def test_gate_drift_of_a_known_ramp(tmp_path, drift_v_per_s):
    print(f"lo_conduction: gate ramp of {drift_v_per_s * 1e-4:+.1f} mV a 100 ns")
    figures = simulate(tmp_path, fake_deck(kit_lib(), 1220, 0.0, 0.0, drift_v_per_s), kit=True)
    assert figures["gate_i_drift_mv"] == pytest.approx(drift_v_per_s * 1e-7 * 1e3, abs=0.05)
    assert figures["gate_q_drift_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["gate_drift_mv"] == pytest.approx(drift_v_per_s * 1e-7 * 1e3, abs=0.05)
    assert figures["vblo_drift_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("i_drift, q_drift", [(-2e4, 3e4), (3e4, -2e4), (-3e4, 2e4)])
def test_gate_drift_takes_the_larger_phase(tmp_path, i_drift, q_drift):
    print(f"lo_conduction: i ramp {i_drift * 1e-4:+.1f} and q ramp {q_drift * 1e-4:+.1f} mV a 100 ns")
    figures = simulate(tmp_path, fake_deck(kit_lib(), 1220, 0.0, 0.0, i_drift, q_drift_v_per_s=q_drift), kit=True)
    assert figures["gate_i_drift_mv"] == pytest.approx(i_drift * 1e-4, abs=0.05)
    assert figures["gate_q_drift_mv"] == pytest.approx(q_drift * 1e-4, abs=0.05)
    larger = max((i_drift, q_drift), key=abs)
    assert figures["gate_drift_mv"] == pytest.approx(larger * 1e-4, abs=0.05)


@pytest.mark.parametrize("fch_mhz", [1220, 474])
def test_conduction_of_known_gates(tmp_path, fch_mhz):
    # The i gate swings 0.3 V and the q gate 0.25 V about the same bias, 0.3 V over the channel,
    # so one threshold must explain both shares: cos(pi c) = (vth - 0.3) / amplitude
    import math
    print(f"lo_conduction: conduction of two known gates at {fch_mhz} MHz")
    figures = simulate(tmp_path, fake_deck(kit_lib(), fch_mhz, 0.0, 0.0, 0.0, gate_v=0.6), kit=True)
    share_i = figures["conduction_i_pct"] / 100
    share_q = figures["conduction_q_pct"] / 100
    vth = 0.3 + 0.3 * math.cos(math.pi * share_i)
    expected_q = math.acos((vth - 0.3) / 0.25) / math.pi
    print(f"i {100 * share_i:.3f} %, q {100 * share_q:.3f} %, q from the i threshold {100 * expected_q:.3f} %")
    assert 0.15 < share_q < share_i < 0.5
    # The model threshold moves a little with the gate voltage, so allow 0.3 % of the period,
    # well under the 4.8 % step that a count of 21 samples a period would make
    assert share_q == pytest.approx(expected_q, abs=0.003)
    assert figures["conduction_pct"] == pytest.approx(100 * share_q, abs=1e-6)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


@pytest.mark.parametrize("fch_mhz", [1220, 474])
def test_port_impedances_of_known_loads(tmp_path, fch_mhz):
    import math
    print(f"lo_conduction: LO and RF port impedances of known loads at {fch_mhz} MHz")
    figures = simulate(tmp_path, fake_deck(kit_lib(), fch_mhz, 0.0, 0.0, 0.0), kit=True)
    lo_hz = (fch_mhz - 36.125) * 1e6
    rf_hz = lo_hz + 32.125e6

    # Each port sees its own load with the other port's load and 100 ohm source across the
    # two leak resistors, which carry the LO into the RF port.
    def port(own, other):
        return parallel(own, 2 * LEAK_OHM + parallel(other, 100.0))

    omega_lo, omega_rf = 2 * math.pi * lo_hz, 2 * math.pi * rf_hz
    lo_load = parallel(LO_LOAD_OHM, 1 / (1j * omega_lo * LO_LOAD_F))
    rf_load = RF_LOAD_OHM + 1 / (1j * omega_rf * RF_LOAD_F)
    lo_expected = port(lo_load, RF_LOAD_OHM + 1 / (1j * omega_lo * RF_LOAD_F))
    rf_expected = port(rf_load, parallel(LO_LOAD_OHM, 1 / (1j * omega_rf * LO_LOAD_F)))
    print(f"LO {figures['lo_zin_re_ohm']:.2f}{figures['lo_zin_im_ohm']:+.2f}j against {lo_expected:.2f}, "
          f"RF {figures['rf_zin_re_ohm']:.2f}{figures['rf_zin_im_ohm']:+.2f}j against {rf_expected:.2f}")
    assert complex(figures["lo_zin_re_ohm"], figures["lo_zin_im_ohm"]) == pytest.approx(lo_expected, rel=0.01)
    assert complex(figures["rf_zin_re_ohm"], figures["rf_zin_im_ohm"]) == pytest.approx(rf_expected, rel=0.01)
