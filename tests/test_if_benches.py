# Tests of the IF amplifier and IF bias benches

import cmath
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def control(bench):
    text = (ROOT / "benches" / bench).read_text()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:end] + "\n"


def simulate(folder, deck, kit=False):
    """Run ngspice on a deck and return its printed figures."""
    if kit:
        root = os.environ.get("PDK_ROOT")
        assert root, "PDK_ROOT is not set"
        osdi = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
        (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nosdi '{osdi}'\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    out = result.stdout + result.stderr
    assert result.returncode == 0, out[-2000:]
    return {k: float(v) for k, v in FIGURE.findall(out)}


# bias_loop: a two-pole loop with a known margin

def two_pole_loop(gain, pole1, pole2, sign=-1):
    return f"""two-pole loop
vinject sense 0 dc 0 ac 1
e1 a 0 sense 0 {sign * gain}
r1 a b 1k
c1 b 0 {1 / (2 * math.pi * pole1 * 1e3)}
e2 c 0 b 0 1
r2 c ref 1k
c2 ref 0 {1 / (2 * math.pi * pole2 * 1e3)}
vclosed vbp_closed 0 0.6995
vopen vbp 0 0.7
""" + control("bias_loop.sp") + ".end\n"


def expected_margin(gain, pole1, pole2):
    loop = lambda f: gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))
    low, high = pole1, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(loop(mid)) > 1 else (low, mid)
    return low, 180 + math.degrees(cmath.phase(loop(low)))


@pytest.mark.parametrize("gain, pole1, pole2", [(150, 1e5, 1e8), (1000, 1e5, 3e7)])
def test_bias_loop_known_margin(tmp_path, gain, pole1, pole2):
    figures = simulate(tmp_path, two_pole_loop(gain, pole1, pole2))
    unity, margin = expected_margin(gain, pole1, pole2)
    print(f"gain {gain}: margin {figures['phase_margin_deg']:.2f} against {margin:.2f} deg")
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["op_shift_mv"] == pytest.approx(0.5, abs=1e-6)


def test_bias_loop_positive_feedback_fails(tmp_path):
    figures = simulate(tmp_path, two_pole_loop(150, 1e5, 1e8, sign=1))
    assert figures["phase_margin_deg"] < 0


def test_bias_loop_without_crossing_gives_no_margin(tmp_path):
    figures = simulate(tmp_path, two_pole_loop(0.5, 1e5, 1e8))
    assert "phase_margin_deg" not in figures


# if_match: four paths with known gains

def four_paths(gains, phases):
    lines = ["four paths"]
    for k, (gain, phase) in enumerate(zip(gains, phases), start=1):
        lines.append(f"vop{k} op{k} 0 dc 0 ac {gain} {phase}")
        lines.append(f"von{k} on{k} 0 dc 0 ac 0")
    return "\n".join(lines) + "\n" + control("if_match.sp") + ".end\n"


@pytest.mark.parametrize("gains, phases", [
    ([4.0, 4.04, 3.992, 4.0], [0.0, 0.0, 0.1, -0.05]),
    ([4.0, 3.992, 4.0, 4.04], [-0.05, 0.1, 0.0, 0.0]),
])
def test_if_match_known_spread(tmp_path, gains, phases):
    figures = simulate(tmp_path, four_paths(gains, phases))
    paths = [g * cmath.exp(1j * math.radians(p)) for g, p in zip(gains, phases)]
    mean = sum(paths) / 4
    gain_dev = max(abs(100 * (abs(p) / abs(mean) - 1)) for p in paths)
    phase_dev = max(abs(math.degrees(cmath.phase(p / mean))) for p in paths)
    assert figures["path_gain_dev_pct"] == pytest.approx(gain_dev, rel=1e-3)
    assert figures["path_phase_dev_deg"] == pytest.approx(phase_dev, rel=1e-3)
    assert figures["gain_36_db"] == pytest.approx(20 * math.log10(abs(mean)), abs=1e-4)


# if_amp_ac: an RC section with a known slope

@pytest.mark.parametrize("rising", [False, True])
def test_if_amp_ac_known_response(tmp_path, rising):
    corner = 50e6
    cap = 1 / (2 * math.pi * 1e3 * corner)
    section = (f"c1 x out_p {cap}\nr1 out_p 0 1k\n" if rising
               else f"r1 x out_p 1k\nc1 out_p 0 {cap}\n")
    deck = ("RC section\nvsrc x 0 dc 0 ac 4\n" + section + "vn out_n 0 0\n"
            + control("if_amp_ac.sp") + ".end\n")
    figures = simulate(tmp_path, deck)
    response = {}
    for f in (32.125e6, 36.125e6, 40.125e6):
        s = 1j * f / corner
        response[f] = 4 * (s / (1 + s) if rising else 1 / (1 + s))
    gains = [20 * math.log10(abs(h)) for h in response.values()]
    assert figures["gain_32_db"] == pytest.approx(gains[0], abs=1e-3)
    assert figures["gain_36_db"] == pytest.approx(gains[1], abs=1e-3)
    assert figures["gain_40_db"] == pytest.approx(gains[2], abs=1e-3)
    assert figures["flatness_db"] == pytest.approx(max(gains) - min(gains), abs=1e-3)
    phase = math.degrees(cmath.phase(response[36.125e6]))
    assert figures["phase_36_deg"] == pytest.approx(phase, abs=0.01)


# if_op: stand-in cells with known voltages and currents

FAKE_CELLS = """
.subckt if_bias vdd vss vbp
rload vdd vss 6k
rtop vdd vbp 1k
rbot vbp vss 1k
.ends if_bias

.subckt if_amp vdd vss in_p in_n out_p out_n vbp tail_p=0.4 tail_n=0.4 out_pv=0.45 out_nv=0.45
rload vdd vss 750
XMtail_p src_p vdd vdd vdd sg13_lv_pmos w=10u l=0.5u
XMtail_n src_n vdd vdd vdd sg13_lv_pmos w=10u l=0.5u
bsrc_p src_p vss v=v(vdd)-tail_p
bsrc_n src_n vss v=v(vdd)-tail_n
bout_p out_p vss v=out_pv
bout_n out_n vss v=out_nv
.ends if_amp

.subckt lo_bias vdd vss vcm vblo vf sense_i_p sense_q_p sense_i_n sense_q_n
rtop vdd vcm 30k
rbot vcm vss 10k
rblo vblo vss 1meg
rvf vf vss 1meg
.ends lo_bias

.subckt if_ppf a_i_p a_q_p a_i_n a_q_n b_i_p b_q_p b_i_n b_q_n out_p out_n vss
rout_p out_p vss 1meg
rout_n out_n vss 1meg
.ends if_ppf
"""


def op_deck(corner_lib, params):
    text = (ROOT / "benches" / "if_op.sp").read_text()
    for name, value in params.items():
        text = re.sub(rf"^(x{name} .* if_amp)$", rf"\1 {value}", text, flags=re.M)
    return (text.splitlines()[0] + "\n" + f".lib {corner_lib} mos_tt\n.param vdd=1.2\n"
            + FAKE_CELLS + "\n".join(text.splitlines()[1:]) + "\n")


def amp_values(params, k):
    values = dict(tail_p=0.4, tail_n=0.4, out_pv=0.45, out_nv=0.45)
    for item in params.get(f"amp{k}", "").split():
        key, value = item.split("=")
        values[key] = float(value)
    return values


@pytest.mark.parametrize("params", [
    {"amp2": "tail_n=0.3 out_pv=0.5", "amp4": "tail_p=0.35 out_pv=0.6"},
    {"amp1": "tail_p=0.35", "amp3": "tail_n=0.3 out_pv=0.5"},
    {"amp1": "out_nv=0.55", "amp4": "tail_n=0.25"},
])
def test_if_op_picks_worst(tmp_path, params):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    corner_lib = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    figures = simulate(tmp_path, op_deck(corner_lib, params), kit=True)
    print(f"pair {figures['pair_vsd_v']:.4f} V, tail {figures['tail_vsd_v']:.4f} V, "
          f"margin {figures['tail_margin_v']:.4f} V")

    # expected worst devices and amplifier 1's common mode
    amps = [amp_values(params, k) for k in range(1, 5)]
    pairs = [1.2 - a["tail_p"] - a["out_nv"] for a in amps]
    pairs += [1.2 - a["tail_n"] - a["out_pv"] for a in amps]
    tails = [a[key] for a in amps for key in ("tail_p", "tail_n")]
    assert figures["pair_vsd_v"] == pytest.approx(min(pairs), abs=1e-6)
    assert figures["tail_vsd_v"] == pytest.approx(min(tails), abs=1e-6)
    assert figures["out_cm_v"] == pytest.approx((amps[0]["out_pv"] + amps[0]["out_nv"]) / 2, abs=1e-6)

    # an idle tail's Vdsat is near 4 kT/q
    vdsat = figures["tail_vsd_v"] - figures["tail_margin_v"]
    assert 0.08 < vdsat < 0.13

    # currents of the stand-in cells
    assert figures["amp_current_ma"] == pytest.approx(1.6, rel=1e-3)
    assert figures["bias_current_ma"] == pytest.approx(0.2 + 0.6, rel=1e-3)
    assert figures["supply_power_mw"] == pytest.approx(1.2 * (0.8 + 4 * 1.6), rel=1e-3)
    assert figures["vbp_drift_mv"] < 1e-3
