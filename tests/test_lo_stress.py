# Gate-to-channel stress and its drift in the lo_stress bench

import re
from pathlib import Path

import pytest

from test_if_benches import control, simulate

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "lo_stress.sp").read_text()
LO_HZ = 1183.875e6
NETS = ["lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n", "rf_i_p", "rf_i_n", "rf_q_p", "rf_q_n",
        "ii_p", "ii_n", "iq_p", "iq_n", "qi_p", "qi_n", "qq_p", "qq_n"]


def fake_deck(levels):
    """Every bench net at 0 V unless levels gives it a DC level and, for a gate, a crest that
    steps from its first to its second value at 0.4 us."""
    saves = re.search(r"^\.save .*?(?=^\s*$)", BENCH, re.M | re.S).group(0)
    lines = []
    for net in NETS:
        dc, early, late = levels.get(net, (0.0, 0.0, 0.0))
        crest = f"({early} + ({late} - {early})*(time >= 0.4u))"
        lines.append(f"b_{net} {net} 0 v = {dc} + {crest}*sin(2*pi*{LO_HZ}*time)")
    body = "\n".join(lines)
    return f"""fake lo_stress
vflo flo_value 0 {LO_HZ}
rflo flo_value 0 1meg
.subckt fake
{body}
.ends fake
xdut fake
{saves}
{control("lo_stress.sp")}.end
"""


@pytest.mark.parametrize("levels, worst_v, drift_mv", [
    # worst on an RF net, the swing growing in the window
    ({"lo_q_n": (0.5, 0.30, 0.35), "rf_q_p": (-0.2, 0, 0), "qq_n": (-0.1, 0, 0)}, 1.05, 50.0),
    # worst on an IF net, the swing shrinking in the window
    ({"lo_i_p": (0.5, 0.40, 0.30), "rf_i_n": (-0.1, 0, 0), "ii_n": (-0.3, 0, 0)}, 1.10, -100.0),
    # a larger crest on another gate that has settled, so each window takes its own worst
    ({"lo_i_p": (0.5, 0.40, 0.30), "ii_n": (-0.3, 0, 0), "lo_q_p": (0.2, 1.0, 1.0)}, 1.20, 0.0),
])
def test_known_worst_and_drift(tmp_path, levels, worst_v, drift_mv):
    print(f"lo_stress: expecting {worst_v} V with a drift of {drift_mv} mV")
    figures = simulate(tmp_path, fake_deck(levels))
    print(f"read {figures['vgc_max_v']:.4f} V, drift {figures['vgc_drift_mv']:.2f} mV")
    # 21 steps a LO period read a crest up to 1.2 % low
    assert figures["vgc_max_v"] == pytest.approx(worst_v, abs=0.015)
    assert figures["vgc_drift_mv"] == pytest.approx(drift_mv, abs=8.0)
