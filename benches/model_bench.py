# Model bench: block simulations, the chain model and one single-tone chain run

import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from filigree import model, ppf, tuning  # noqa: E402
from filigree.spectrum import SpectrumError, read_tone_amplitudes  # noqa: E402

IF_HZ = 36.125e6
LO_DBM = 8.0
TONE_DBM = -40.0
LOAD_OHM = 10e3
LOAD_F = 2e-12
RF_WIRE_F = 20e-15
LO_WIRE_F = 30e-15
IF_WIRE_F = 15e-15
RF_MIXERS_PER_PHASE = 2
MISMATCH_SAMPLES = 32
# One tone alone needs no close bin spacing, so 1 us of record is enough
CHAIN_SETTLE_S = 0.25e-6
CHAIN_WINDOW_S = 1.0e-6
BIAS_SETTLE_S = 0.4e-6
BIAS_READ_S = 0.1e-6
MISMATCH_SEED = 7
SWITCH_STEP_V = 0.01
GATE_STEP_V = 0.1
TIMEOUT_S = 900
CELLS = ROOT / "cells"
MODE_MHZ = 1220.0
CHANNEL_CENTRES_MHZ = tuple(474.0 + 8.0 * index for index in range(49))
BIAS_ANCHORS_MHZ = (474.0, 666.0, 858.0)
IF_OFFSET_MHZ = 36.125

# Local mismatch of the kit, typed in from its ngspice models (sg13g2_moslv_mismatch.lib and
# resistors_mod_mismatch.lib): threshold in V um and mobility in um over the root of the
# drawn area, length and width in um whatever the size, rppd sheet resistance in um over the
# root of the area
NMOS_VTH_V_UM = 3.9e-3
NMOS_MOBILITY_UM = 0.005
MOS_LENGTH_UM = 0.002
RPPD_SHEET_UM = 0.015
RPPD_EDGE_UM = 0.01


class BenchError(Exception):
    pass


def progress(message):
    print(f"model_bench: {message}", file=sys.stderr)


def source_emf(level_dbm):
    """Peak differential EMF of a 100 ohm source that makes level_dbm available."""
    return math.sqrt(0.4 * 10 ** (level_dbm / 10)) * math.sqrt(2)


# Cell values

def read_elements(path):
    """Geometry of each rppd, rhigh and cap_cmim instance of a cell file, by instance name."""
    elements = {}
    pattern = re.compile(r"^(X\S+)\s.*\s(rppd|rhigh|cap_cmim)\s+(.*)$", re.I)
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    for line in lines:
        line = line.split(";")[0].strip()
        match = pattern.match(line)
        if not match:
            continue
        params = dict(re.findall(r"(\w+)=([\d.]+)u", match.group(3)))
        if "w" not in params or "l" not in params:
            raise BenchError(f"{path}: no w and l on {line!r}")
        elements[match.group(1)] = (match.group(2).lower(), float(params["w"]), float(params["l"]))
    if not elements:
        raise BenchError(f"{path}: no rppd or cap_cmim instances")
    return elements


def one_geometry(elements, names, path):
    missing = [name for name in names if name not in elements]
    if missing:
        raise BenchError(f"{path}: no instance {', '.join(missing)}")
    shapes = {elements[name] for name in names}
    if len(shapes) != 1:
        raise BenchError(f"{path}: {', '.join(names)} differ in size, which the model does not hold")
    return shapes.pop()


def polyphase_geometry(path):
    elements = read_elements(path)
    stages = sorted({int(name[2]) for name in elements if re.match(r"XR\d[a-d]$", name)})
    if not stages:
        raise BenchError(f"{path}: no stage resistors XR1a to XR1d")
    geometry = {
        "coupling": one_geometry(elements, ["XCin_p", "XCin_n"], path),
        "bias": one_geometry(elements, ["XRb_p", "XRb_n"], path),
        "resistors": [one_geometry(elements, [f"XR{s}{k}" for k in "abcd"], path) for s in stages],
        "capacitors": [one_geometry(elements, [f"XC{s}{k}" for k in "abcd"], path) for s in stages],
    }

    # gate coupling, where the outputs are AC coupled
    ports = ("ip", "qp", "in", "qn")
    if any(f"XCo_{port}" in elements for port in ports):
        geometry["output_coupling"] = one_geometry(elements, [f"XCo_{port}" for port in ports], path)
        geometry["output_bias"] = one_geometry(elements, [f"XRo_{port}" for port in ports], path)
    return geometry


BANK_DEVICE = re.compile(r"^X(Cb|Mb|Rg|Rx|Cg|Rn)(\d)([a-d])(\d)\s", re.I)
STAGE_CAPACITOR = re.compile(r"^XC(\d)([a-d])\s+(\S+)\s+(\S+)\s+cap_cmim\b", re.I)
INNER_NET = re.compile(r"^([a-z]+)(\d)([a-d])(\d)$", re.I)
KIT_DEVICES = ("cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rppd")


def split_device(line, path):
    fields = line.split()
    kinds = [index for index, field in enumerate(fields) if field.lower() in KIT_DEVICES]
    if not kinds or kinds[0] < 3:
        raise BenchError(f"{path}: garbled bank device {line!r}")
    return fields[1:kinds[0]], fields[kinds[0]].lower(), " ".join(fields[kinds[0] + 1:])


def capacitor_banks(path):
    """Each stage's switched capacitor bank (XCb, XMb, XRg, XRx, XCg, XRn), as phase a carries it.

    Returns {stage: [(device, nets, kind, parameters)]} with the stage capacitor's input node
    named A and its output node B. Every phase must carry the same network. A cell without a
    bank gives an empty dict.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    fixed = {}
    devices = {}
    for line in lines:
        line = line.split(";")[0].strip()
        match = STAGE_CAPACITOR.match(line)
        if match:
            fixed[(int(match.group(1)), match.group(2))] = (match.group(3), match.group(4))
        match = BANK_DEVICE.match(line)
        if match:
            nets, kind, parameters = split_device(line, path)
            stage, phase = int(match.group(2)), match.group(3)
            device = match.group(1) + match.group(4)
            devices.setdefault(stage, {}).setdefault(phase, []).append((device, nets, kind, parameters))

    banks = {}
    for stage, phases in sorted(devices.items()):
        if sorted(phases) != list("abcd"):
            raise BenchError(f"{path}: stage {stage} bank has phases {''.join(sorted(phases))}, not a to d")
        networks = {}
        for phase, members in phases.items():
            if (stage, phase) not in fixed:
                raise BenchError(f"{path}: no stage capacitor XC{stage}{phase} beside its bank")
            node_a, node_b = fixed[(stage, phase)]

            # Name each net by its role, so that the phases compare
            def role(net):
                inner = INNER_NET.match(net)
                if net == node_a:
                    return "A"
                if net == node_b:
                    return "B"
                if net.lower() in ("vss", "vcm") or re.match(r"(band|line)\d$", net, re.I):
                    return net.lower()
                if inner and int(inner.group(2)) == stage and inner.group(3) == phase:
                    return f"{inner.group(1).lower()}{inner.group(4)}"
                raise BenchError(f"{path}: stage {stage} phase {phase} bank reaches net {net}, "
                                 "which the model does not hold")

            networks[phase] = sorted((device, tuple(role(net) for net in nets), kind, parameters)
                                     for device, nets, kind, parameters in members)
        if any(networks[phase] != networks["a"] for phase in "bcd"):
            raise BenchError(f"{path}: stage {stage} bank differs between phases, which the model does not hold")
        banks[stage] = networks["a"]
    return banks


def if_filter_geometry(path):
    elements = read_elements(path)
    stages = sorted({int(name[3]) for name in elements if re.match(r"XRa\d_i_p$", name)})
    if len(stages) < 1:
        raise BenchError(f"{path}: no stage resistors XRa1_i_p")
    names = lambda kind, s: [f"X{kind}{f}{s}_{p}" for f in "ab" for p in ("i_p", "q_p", "i_n", "q_n")]
    return {
        "resistors": [one_geometry(elements, names("R", s), path) for s in stages],
        "capacitors": [one_geometry(elements, names("C", s), path) for s in stages],
    }


def variant_cell(path, cell, name, instance, change):
    """The subcircuit `cell` of `path` renamed `name`, with `change(w, l)` giving the new
    (w, l) in um of one instance."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    match = re.search(rf"^\.subckt {cell}\b.*?^\.ends\b[^\n]*", text, re.M | re.S)
    if not match:
        raise BenchError(f"{path}: no subcircuit {cell}")
    lines = []
    found = 0
    for line in match.group(0).splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith(".subckt"):
            line = re.sub(rf"^\.subckt {cell}\b", f".subckt {name}", line)
        elif line.startswith(".ends"):
            line = f".ends {name}"
        elif line.split() and line.split()[0] == instance:
            width = re.search(r"\bw=([\d.]+)u", line)
            length = re.search(r"\bl=([\d.]+)u", line)
            if not (width and length):
                raise BenchError(f"{path}: no w and l on {instance}")
            new_w, new_l = change(float(width.group(1)), float(length.group(1)))
            line = re.sub(r"\bl=[\d.]+u", f"l={new_l:.6f}u", re.sub(r"\bw=[\d.]+u", f"w={new_w:.6f}u", line))
            found += 1
        lines.append(line)
    if found != 1:
        raise BenchError(f"{path}: found {found} instances {instance} in {cell}, expected one")
    return "\n".join(lines)


def instance_size(path, instance):
    """(w, l) in um of one instance of a cell file."""
    for line in Path(path).read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0] == instance:
            width = re.search(r"\bw=([\d.]+)u", line)
            length = re.search(r"\bl=([\d.]+)u", line)
            if width and length:
                return float(width.group(1)), float(length.group(1))
    raise BenchError(f"{path}: no instance {instance} with w and l")


def rppd_sigma(w, l):
    """Relative one-sigma value of an rppd from its sheet, width and length mismatch."""
    return math.sqrt((RPPD_SHEET_UM / math.sqrt(w * l)) ** 2 + (RPPD_EDGE_UM / w) ** 2 + (RPPD_EDGE_UM / l) ** 2)


def longer(w, l):
    return w, l + MOS_LENGTH_UM


def extracted_wire(netlist):
    """Mean capacitance to vss of the IF filters' pins, stage nodes and outputs, as extracted.

    A schematic filter has none, and every figure is then zero.
    """
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error}") from None
    if ".subckt if_ppf " not in text:
        raise BenchError(f"{netlist}: no if_ppf subcircuit")
    body = text.split(".subckt if_ppf ", 1)[1].split(".ends", 1)[0]
    totals = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        nodes = [node for node in fields[1:3] if node != "vss"]
        if len(nodes) != 1:
            continue
        try:
            value = float(fields[3])
        except ValueError:
            raise BenchError(f"{netlist}: garbled capacitor {line.strip()!r}") from None
        totals[nodes[0]] = totals.get(nodes[0], 0.0) + value

    def mean(names):
        return float(np.mean([totals.get(name, 0.0) for name in names]))

    phases = ("i_p", "q_p", "i_n", "q_n")
    stages = [mean([f"{f}{s}_{p}" for f in "ab" for p in phases]) for s in (1, 2, 3)]
    return {"pins": mean([f"{f}_{p}" for f in "ab" for p in phases]), "stages": tuple(stages),
            "output": mean(["out_p", "out_n"])}


# Simulation

class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"no such file {path}")
        self.corner_header = self.header.read_text()

    def typical_header(self):
        """The corner's header with the resistors at their typical corner and 25 C."""
        text, count = re.subn(r"(cornerRES\.lib\s+)res_\w+", r"\1res_typ", self.corner_header)
        if count != 1:
            raise BenchError(f"{self.header}: found {count} cornerRES lines, expected one")
        text, count = re.subn(r"^\.temp\s+\S+", ".temp 25", text, flags=re.M)
        if count != 1:
            raise BenchError(f"{self.header}: found {count} .temp lines, expected one")
        path = self.folder / "header_typical_res.spice"
        path.write_text(text)
        return path

    def run(self, name, body, header=None, extra=()):
        includes = [header or self.header, self.netlist, *extra]
        deck = "\n".join([f"{name}", *(f".include {path}" for path in includes), body, ".end", ""])
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        progress(f"running {path.name}")
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{path.name}: ngspice ran past {TIMEOUT_S} s") from None
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{path.name}: ngspice exit status {result.returncode}")
        for line in log.splitlines():
            if re.search(r"\berror\b", line, re.I) or "Transient op" in line:
                raise BenchError(f"{path.name}: {line.strip()}")
        return log


def read_values(log, names, where):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{where}: garbled value in {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{where}: {', '.join(bad)} not finite")
    return values


def measure_elements(simulator, shapes, header=None, tag="corner"):
    """Resistance (DC) and capacitance (at 100 MHz) of each distinct element shape."""
    lines = []
    names = []
    for index, (kind, w, l) in enumerate(shapes):
        if kind == "cap_cmim":
            lines += [f"vel{index} nel{index} 0 dc 0 ac 1", f"xel{index} nel{index} 0 cap_cmim w={w}u l={l}u"]
        else:
            lines += [f"vel{index} nel{index} 0 dc 1", f"xel{index} nel{index} 0 0 {kind} w={w}u l={l}u b=0"]
        names.append(f"el{index}")
    control = [".control", "op"]
    for index, (kind, _, _) in enumerate(shapes):
        if kind != "cap_cmim":
            control += [f"let el{index} = -1/vel{index}#branch", f"echo \"el{index} = $&el{index}\""]
    control += ["ac lin 1 100e6 100e6"]
    for index, (kind, _, _) in enumerate(shapes):
        if kind == "cap_cmim":
            control += [f"let el{index} = abs(imag(vel{index}#branch))/(2*pi*100e6)",
                        f"echo \"el{index} = $&el{index}\""]
    control += [".endc"]
    log = simulator.run(f"elements_{tag}", "\n".join(lines + control), header=header)
    values = read_values(log, names, f"elements_{tag}")
    return {shape: values[f"el{index}"] for index, shape in enumerate(shapes)}


def measure_banks(simulator, banks, node_v, line_v=None, frequency=model.LO_HZ, code=0, tag=None):
    """Each stage's bank at one code, as one phase carries it, from an .ac of its devices.

    The bank's nodes A and B sit at the filter's DC node_v. A bit line (lineN) sits at line_v
    when its bit is off and floats at node_v when it is on, as the LO filter's line switches
    leave it. Returns {stage: (bridge F, series ohm, shunt at A F, shunt at B F)}: the bridge
    is read as a capacitance in series with a resistance, the shunts as capacitances.
    """
    if not banks:
        return {}
    lines = [f"vvcm vcm 0 dc {node_v}"]
    lines += [f"vband{bit} band{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(5)]
    lines += [f"vline{bit} line{bit} 0 dc {node_v if (code >> bit) & 1 or line_v is None else line_v}"
              for bit in range(5)]
    for stage, devices in banks.items():
        lines += [f"va{stage} a{stage} 0 dc {node_v} ac 0", f"vb{stage} b{stage} 0 dc {node_v} ac 0"]
        for device, nets, kind, parameters in devices:
            named = {"A": f"a{stage}", "B": f"b{stage}", "vss": "0"}
            mapped = [named.get(net, net if net == "vcm" or re.match(r"(band|line)\d$", net) else f"s{stage}_{net}")
                      for net in nets]
            lines.append(f"xbank{stage}_{device} {' '.join(mapped)} {kind} {parameters}")

    # Drive A, then B, and read the currents into both ports
    control = [".control"]
    names = []
    for stage in banks:
        for drive in ("a", "b"):
            control += [f"alter @v{drive}{stage}[acmag] = 1", f"ac lin 1 {frequency} {frequency}"]
            for port in ("a", "b"):
                name = f"bank{stage}_{drive}{port}"
                control += [f"let {name}_re = real(-i(v{port}{stage}))", f"let {name}_im = imag(-i(v{port}{stage}))",
                            f'echo "{name}_re = $&{name}_re"',
                            f'echo "{name}_im = $&{name}_im"']
                names += [f"{name}_re", f"{name}_im"]
            control += [f"alter @v{drive}{stage}[acmag] = 0", "destroy"]
    control += [".endc"]
    tag = tag or f"banks_{code}"
    log = simulator.run(tag, "\n".join(lines + control))
    values = read_values(log, names, tag)
    omega = 2 * math.pi * frequency
    result = {}
    for stage in banks:
        y = {key: complex(values[f"bank{stage}_{key}_re"], values[f"bank{stage}_{key}_im"])
             for key in ("aa", "ab", "ba", "bb")}
        bridge = -y["ab"]
        if abs(bridge) < 1e-15:
            series_c, series_r = 0.0, 0.0
        else:
            impedance = 1 / bridge
            series_c = -1 / (omega * impedance.imag)
            series_r = max(impedance.real, 0.0)
        result[stage] = (series_c, series_r, (y["aa"] + y["ab"]).imag / omega, (y["bb"] + y["ab"]).imag / omega)
    return result


def band_pins(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(5))


BIAS_NODES = {"vcm": "v(vcm)", "vblo": "v(vblo)", "filter_dc": "v(vf)", "line_dc": "v(xlo.vhi)"}
BIAS_NAMES = tuple(BIAS_NODES)


def bias_drift_mv(values, before):
    """Largest change of any bias level between the window before and the read window, in mV."""
    return 1e3 * max(abs(values[name] - before[name]) for name in BIAS_NAMES)


def window_before(values, integrals, where):
    """Mean of each bias level over the window before, from integrals over the read window and
    over both windows. Each read window's integral must give its measured mean, which a failed
    measure does not."""
    before = {}
    for name in BIAS_NAMES:
        late = integrals[f"{name}_late"] / BIAS_READ_S
        if abs(late - values[name]) > 1e-4:
            raise BenchError(f"{where}: {name} reads {values[name]:.6f} V as a mean and {late:.6f} V as an integral")
        before[name] = (integrals[f"{name}_span"] - integrals[f"{name}_late"]) / BIAS_READ_S
    return before


def measure_bias(simulator, code, lo_hz=model.LO_HZ, lo_dbm=LO_DBM, tag="lo_bias_tran"):
    """vcm, the gate bias and the LO filter's own DC levels with the LO running, because the
    gate bias follows the LO amplitude, and their largest drift from the window before."""
    alo = math.sqrt(0.4 * 10 ** (lo_dbm / 10)) / math.sqrt(2)
    mixers = "\n".join(f"xmix_{name} vcm vcm lo_{name[1]}_p lo_{name[1]}_n vcm vcm vcm 0 mixer"
                        for name in model.MIXERS)
    window = f"from={BIAS_SETTLE_S} to={BIAS_SETTLE_S + BIAS_READ_S}"

    # Integrate over the read window and over both windows, to the end of the run, because a
    # measure that ends inside the run can stop at the wrong point. These go first, because
    # a measure named vcm or vblo hides the node of that name from the measures after it.
    early, late = BIAS_SETTLE_S - BIAS_READ_S, BIAS_SETTLE_S + BIAS_READ_S
    integrals = "\n".join(
        f"meas tran {name}_late integ {node} from={BIAS_SETTLE_S} to={late}\n"
        f"meas tran {name}_span integ {node} from={early} to={late}" for name, node in BIAS_NODES.items())
    body = f"""vdd vdd 0 {{vdd}}
vlo_p lo_src_p 0 sin(0 {alo} {lo_hz})
vlo_n lo_src_n 0 sin(0 {-alo} {lo_hz})
rlo_p lo_src_p lop {model.LO_SOURCE_OHM}
rlo_n lo_src_n lon {model.LO_SOURCE_OHM}
xlo lop lon lo_i_p lo_q_p lo_i_n lo_q_n vblo vdd 0 {band_pins(code)} vf pre_i_p pre_q_p pre_i_n pre_q_n lo_ppf
xbias vdd 0 vcm vblo vf pre_i_p pre_q_p pre_i_n pre_q_n lo_bias
{mixers}
.options klu
.save v(vcm) v(vblo) v(vf) v(xlo.vhi)
.control
tran 20p {BIAS_SETTLE_S + BIAS_READ_S} 0 40p
{integrals}
meas tran vcm avg v(vcm) {window}
meas tran vblo avg v(vblo) {window}
meas tran filter_dc avg v(vf) {window}
meas tran line_dc avg v(xlo.vhi) {window}
.endc"""
    log = simulator.run(tag, body)
    values = read_values(log, list(BIAS_NAMES), tag)
    names = [f"{name}_{part}" for name in BIAS_NAMES for part in ("late", "span")]
    drift = bias_drift_mv(values, window_before(values, read_values(log, names, tag), tag))
    progress(f"{tag}: bias levels move by at most {drift:.3f} mV from the 100 ns before the window")
    return values, drift


def table_code(fch_mhz):
    """The band code of a channel centre, from the committed table."""
    rows = tuning.read_tables(CELLS / "band_table.csv", ROOT / "benches" / "band_table.spice")
    codes = {row.setting.fch_mhz: row.code for row in rows}
    if fch_mhz not in codes:
        raise BenchError(f"no band code for a channel centre of {fch_mhz:g} MHz")
    return codes[fch_mhz]


def measure_switch(simulator, vcm, vblo):
    """Channel conductance and gate capacitance of one switch, and the IF node's own capacitance."""
    gate_rows = ""
    for step in range(int(round(1.6 / GATE_STEP_V)) + 1):
        vgs = -0.4 + step * GATE_STEP_V
        gate_rows += (f"alter vlop dc = {vcm + vgs:.4f}\n"
                      f"ac lin 1 {model.LO_HZ} {model.LO_HZ}\n"
                      f"let cg = abs(imag(vlop#branch - vlopl#branch))/(2*pi*{model.LO_HZ})\n"
                      f"echo \"gate_row {vgs:.4f} $&cg\"\n")
    long_mixer = variant_cell(CELLS / "mixer.spice", "mixer", "mixer_long", "XM1", longer)
    body = f"""{long_mixer}
vrf rf 0 dc {vcm}
vrfn rfn 0 dc {vcm}
vifp ifp 0 dc {vcm + 1e-3} ac 0
vifn ifn 0 dc {vcm}
vlop lop 0 dc {vblo} ac 0
vlon lon 0 dc 0
vvcm vcm 0 dc {vcm}
xmix rf rfn lop lon ifp ifn vcm 0 mixer
vrfl rfl 0 dc {vcm}
vrfnl rfnl 0 dc {vcm}
vifpl ifpl 0 dc {vcm + 1e-3}
vlopl lopl lop dc 0
xmixl rfl rfnl lopl lon ifpl ifn vcm 0 mixer_long
.control
op
let vth = @n.xmix.xm1.nsg13_lv_nmos[vth]
echo "vth = $&vth"
dc vlop {vcm - 0.4:.4f} {vcm + 1.2:.4f} {SWITCH_STEP_V}
let g = -vifp#branch/1e-3
let g_long = -vifpl#branch/1e-3
let vgs = v(lop) - {vcm}
wrdata switch_conductance.dat g g_long
alter vlon dc = {vblo}
alter vifp dc = {vcm}
alter vifpl dc = {vcm}
alter vifp ac = 1
ac lin 1 {IF_HZ} {IF_HZ}
let cif = abs(imag(vifp#branch))/(2*pi*{IF_HZ})
let gif = abs(real(vifp#branch))
echo "if_node_f = $&cif"
echo "if_node_s = $&gif"
alter vifp ac = 0
alter vrf ac = 1
ac lin 1 {model.LO_HZ} {model.LO_HZ}
let crf = abs(imag(vrf#branch))/(2*pi*{model.LO_HZ})
echo "rf_node_f = $&crf"
alter vrf ac = 0
alter vlop ac = 1
{gate_rows}.endc"""
    log = simulator.run("switch", body)
    values = read_values(log, ["vth", "if_node_f", "if_node_s", "rf_node_f"], "switch")

    # Conductance table
    path = simulator.folder / "switch_conductance.dat"
    try:
        rows = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path.name}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] < 4 or rows.shape[0] < 10:
        raise BenchError(f"{path.name}: expected a sweep of conductance against gate voltage, drawn and long")
    vgs = rows[:, 0] - vcm
    conductance = np.clip(rows[:, 1], 0.0, None)
    conductance_long = np.clip(rows[:, 3], 0.0, None)

    # Gate capacitance table
    gate = []
    for line in log.splitlines():
        if line.startswith("gate_row"):
            try:
                gate.append([float(field) for field in line.split()[1:3]])
            except ValueError:
                raise BenchError(f"switch: garbled line {line.strip()!r}") from None
    if len(gate) < 5:
        raise BenchError(f"switch: {len(gate)} gate capacitance rows, expected at least 5")
    gate = np.array(gate)

    # The switch's gate drives two switches (M1, M2), so take half for one
    switch = model.Switch(tuple(vgs), tuple(conductance), tuple(gate[:, 0]), tuple(gate[:, 1] / 2),
                          tuple(conductance_long))
    return switch, values["vth"], values["if_node_f"], values["if_node_s"], values["rf_node_f"]


AMP_VARIANTS = {"in": "XMin_p", "tail": "XMtail_p", "load": "XRload_p", "deg": "XRdeg"}


def amplifier_variants():
    """The IF amplifier with one device one sigma off: an input device and a tail one sigma
    of length longer, a load and the degeneration one sigma of resistance higher."""
    path = CELLS / "if_amp.spice"
    cells = {}
    for key, instance in AMP_VARIANTS.items():
        if instance.startswith("XM"):
            change = longer
        else:
            w, l = instance_size(path, instance)
            sigma = rppd_sigma(w, l)
            change = lambda w, l, sigma=sigma: (w, l * (1 + sigma))
        cells[key] = variant_cell(path, "if_amp", f"if_amp_{key}", instance, change)
    return cells


def measure_amplifier(simulator, vcm, if_filter_netlist_ports):
    """Open-circuit gain and output impedance at 36 MHz, the gain of each one-device variant,
    and the input capacitance with the real IF filters and load on four amplifiers driven in
    the wanted sequence, with the ii amplifier drawn and with its input device longer."""
    variants = amplifier_variants()
    variant_lines = []
    variant_echoes = []
    for key in variants:
        variant_lines.append(f"xamp_{key} vdd 0 inp inn outp_{key} outn_{key} vbp if_amp_{key}")
        variant_echoes += [f"let a_{key} = v(outp_{key}) - v(outn_{key})",
                           f"let a_{key}_re = real(a_{key})", f"let a_{key}_im = imag(a_{key})",
                           f"echo \"amp_{key}_re = $&a_{key}_re\"", f"echo \"amp_{key}_im = $&a_{key}_im\""]
    variant_block = "\n".join(variant_lines)
    echo_block = "\n".join(variant_echoes)
    cells_block = "\n".join(variants.values())
    body = f"""{cells_block}
vdd vdd 0 {{vdd}}
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac -0.5
xbias vdd 0 vbp if_bias
xamp vdd 0 inp inn outp outn vbp if_amp
{variant_block}
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0
.control
ac lin 1 {IF_HZ} {IF_HZ}
let a = v(outp) - v(outn)
let a_re = real(a)
let a_im = imag(a)
echo "amp_gain_re = $&a_re"
echo "amp_gain_im = $&a_im"
{echo_block}
alter vinp ac = 0
alter vinn ac = 0
alter iop ac = 1
alter ion ac = -1
ac lin 1 {IF_HZ} {IF_HZ}
let z = v(outp) - v(outn)
let y = 2/z
let g_out = real(y)
let c_out = imag(y)/(2*pi*{IF_HZ})
echo "amp_output_s = $&g_out"
echo "amp_output_f = $&c_out"
.endc"""
    log = simulator.run("if_amp", body)
    names = ["amp_gain_re", "amp_gain_im", "amp_output_s", "amp_output_f"]
    names += [f"amp_{key}_{part}" for key in variants for part in ("re", "im")]
    values = read_values(log, names, "if_amp")

    # Input capacitance in place, four amplifiers into the IF filters and the load
    phases = {"ii": 0, "iq": 90, "qi": -90, "qq": 0}
    for tag, ii_cell in (("", "if_amp"), ("_long", "if_amp_in")):
        lines = [variants["in"], "vdd vdd 0 {vdd}", "xbias vdd 0 vbp if_bias"]
        for name, angle in phases.items():
            cell = ii_cell if name == "ii" else "if_amp"
            lines += [f"v{name}p {name}_p 0 dc {vcm} ac 0.5 {angle}",
                      f"v{name}n {name}_n 0 dc {vcm} ac 0.5 {angle + 180}",
                      f"xamp_{name} vdd 0 {name}_p {name}_n {name}_op {name}_on vbp {cell}"]
        lines += [f"xppf {if_filter_netlist_ports} 0 if_ppf",
                  f"rload outp outn {LOAD_OHM}", f"cload outp outn {LOAD_F}"]
        body = "\n".join(lines) + f"""
.control
ac lin 1 {IF_HZ} {IF_HZ}
let y = -viip#branch/v(ii_p)
let c_in = imag(y)/(2*pi*{IF_HZ})
let out = v(outp) - v(outn)
let section = abs(out)/abs(v(ii_p) - v(ii_n))
echo "amp_input{tag}_f = $&c_in"
echo "section_gain{tag} = $&section"
.endc"""
        log = simulator.run(f"if_section{tag}", body)
        values.update(read_values(log, [f"amp_input{tag}_f", f"section_gain{tag}"], f"if_section{tag}"))
    return values


def amplifier_sensitivities(amp):
    """Relative change of the open-circuit gain for each one-device variant."""
    nominal = complex(amp["amp_gain_re"], amp["amp_gain_im"])
    if nominal == 0:
        raise BenchError("if_amp: zero open-circuit gain")
    return {key: complex(amp[f"amp_{key}_re"], amp[f"amp_{key}_im"]) / nominal - 1 for key in AMP_VARIANTS}


def mismatch_sigma(amp, if_capacitance):
    """The model's one-sigma mismatch from the kit's figures and the measured sensitivities.

    A path carries two input devices, two tails, two loads and one degeneration resistor.
    """
    w, l = instance_size(CELLS / "mixer.spice", "XM1")
    sensitivity = amplifier_sensitivities(amp)
    other = math.sqrt(2 * abs(sensitivity["tail"]) ** 2 + 2 * abs(sensitivity["load"]) ** 2
                      + abs(sensitivity["deg"]) ** 2)
    node = (amp["amp_input_long_f"] - amp["amp_input_f"]) / if_capacitance
    return model.Sigma(switch_vth=NMOS_VTH_V_UM / math.sqrt(w * l),
                       switch_mobility=NMOS_MOBILITY_UM / math.sqrt(w * l),
                       amp_length=sensitivity["in"], node_length=node, amp_other=other), sensitivity


def measure_if_noise(simulator, vcm, feed_ohm):
    """Output noise of the IF section alone at 36.125 MHz, each node fed through a noiseless
    feed_ohm from vcm, so that only the amplifiers, filters and loads make noise."""
    lines = ["vdd vdd 0 {vdd}", "xbias vdd 0 vbp if_bias", f"vcm ncm 0 dc {vcm}",
             "vnin nin ncm dc 0 ac 1"]
    for name in model.MIXERS:
        feed_p = "nin" if name == "ii" else "ncm"
        lines += [f"r{name}p {feed_p} {name}_p {feed_ohm} noisy=0", f"r{name}n ncm {name}_n {feed_ohm} noisy=0",
                  f"xamp_{name} vdd 0 {name}_p {name}_n {name}_op {name}_on vbp if_amp"]
    lines += ["xppf ii_op iq_op ii_on iq_on qq_op qi_on qq_on qi_op outp outn 0 if_ppf",
              f"rload outp outn {LOAD_OHM} noisy=0", f"cload outp outn {LOAD_F}"]
    body = "\n".join(lines) + f"""
.control
noise v(outp,outn) vnin lin 1 {IF_HZ} {IF_HZ}
let onoise = onoise_spectrum^2
echo "if_noise = $&onoise"
.endc"""
    log = simulator.run("if_noise", body)
    return read_values(log, ["if_noise"], "if_noise")["if_noise"]


def measure_chain(simulator, code):
    """One chain transient with the wanted tone alone at 36.125 MHz."""
    top = CELLS / "downconverter.spice"
    emf = source_emf(TONE_DBM)
    alo = math.sqrt(0.4 * 10 ** (LO_DBM / 10)) / math.sqrt(2)
    flo = model.LO_HZ
    body = f"""vdd vdd 0 {{vdd}}
vlo_p lo_src_p 0 sin(0 {alo} {flo})
vlo_n lo_src_n 0 sin(0 {-alo} {flo})
rlo_p lo_src_p lop 50
rlo_n lo_src_n lon 50
vrf_p rf_src_p 0 sin(0 {emf / 2} {flo + IF_HZ})
vrf_n rf_src_n 0 sin(0 {-emf / 2} {flo + IF_HZ})
rrf_p rf_src_p rfp 50
rrf_n rf_src_n rfn 50
xdut vdd 0 rfp rfn lop lon outp outn {band_pins(code)} downconverter
cload outp outn {LOAD_F}
rload outp outn {LOAD_OHM}
.options klu reltol=1e-3
.save v(outp) v(outn)
.control
tran 20p {CHAIN_SETTLE_S + CHAIN_WINDOW_S} 0 40p
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata model_chain.dat vout
.endc"""
    simulator.run("model_chain", body, extra=[top])
    try:
        (amplitude,) = read_tone_amplitudes(simulator.folder / "model_chain.dat", [IF_HZ],
                                            window_s=CHAIN_WINDOW_S)
    except SpectrumError as error:
        raise BenchError(str(error)) from None
    return 20 * math.log10(amplitude / emf)


# Model

def amp_source_gain(amp):
    """Source voltage behind R_out and C_out that gives the measured open-circuit gain."""
    open_gain = complex(amp["amp_gain_re"], amp["amp_gain_im"])
    return open_gain * (1 + 2j * math.pi * IF_HZ * amp["amp_output_f"] / amp["amp_output_s"])


def build_chain(simulator):
    rf_shapes = polyphase_geometry(CELLS / "rf_ppf.spice")
    lo_shapes = polyphase_geometry(CELLS / "lo_ppf.spice")
    if_shapes = if_filter_geometry(CELLS / "if_ppf.spice")
    optional = [lo_shapes[key] for key in ("output_coupling", "output_bias") if key in lo_shapes]
    optional += [rf_shapes[key] for key in ("output_coupling", "output_bias") if key in rf_shapes]
    shapes = sorted({rf_shapes["coupling"], rf_shapes["bias"], lo_shapes["coupling"], lo_shapes["bias"], *optional,
                     *rf_shapes["resistors"], *rf_shapes["capacitors"],
                     *lo_shapes["resistors"], *lo_shapes["capacitors"],
                     *if_shapes["resistors"], *if_shapes["capacitors"]})
    corner = measure_elements(simulator, shapes)
    typical = measure_elements(simulator, shapes, header=simulator.typical_header(), tag="typical_res")

    # Resistors at their typical value, capacitors at the corner; r_scale moves every rppd
    def typical_r(shape):
        return typical[shape] if shape[0] != "cap_cmim" else corner[shape]

    code = table_code(MODE_MHZ)
    bias, bias_drift = measure_bias(simulator, code)
    rf_banks = measure_banks(simulator, capacitor_banks(CELLS / "rf_ppf.spice"), bias["vcm"], code=code)
    lo_banks = measure_banks(simulator, capacitor_banks(CELLS / "lo_ppf.spice"), bias["filter_dc"],
                             bias["line_dc"], code=code)
    for name, banks in (("RF", rf_banks), ("LO", lo_banks)):
        progress(f"{name} banks at code {code}, bridge (fF, ohm) and shunts (fF): " + ", ".join(
            f"stage {stage} {1e15 * c:.1f} fF {r:.1f} ohm {1e15 * a:.1f}/{1e15 * b:.1f}"
            for stage, (c, r, a, b) in banks.items()))

    # A bank bridges each stage capacitor and loads its two nodes
    def polyphase(shapes_of, load, values, banks=None):
        banks = banks or {}
        stages = range(1, len(shapes_of["capacitors"]) + 1)
        coupled = {}
        if "output_coupling" in shapes_of:
            coupled = {"output_coupling": values(shapes_of["output_coupling"]),
                       "output_bias": values(shapes_of["output_bias"])}
        return model.Polyphase(
            coupling=values(shapes_of["coupling"]), bias=values(shapes_of["bias"]),
            resistors=tuple(values(s) for s in shapes_of["resistors"]),
            capacitors=tuple(values(s) for s in shapes_of["capacitors"]),
            source=model.RF_SOURCE_OHM, load=load,
            banks=tuple(model.Bank(*banks[stage]) for stage in stages) if banks else (), **coupled)

    switch, vth, drain_f, drain_s, source_f = measure_switch(simulator, bias["vcm"], bias["vblo"])
    ports = "ii_op iq_op ii_on iq_on qq_op qi_on qq_on qi_op outp outn"
    amp = measure_amplifier(simulator, bias["vcm"], ports)

    wire = extracted_wire(simulator.netlist)

    def chain_with(values):
        if_filter = ppf.Network(
            resistors=tuple(values(s) for s in if_shapes["resistors"]),
            capacitors=tuple(values(s) for s in if_shapes["capacitors"]),
            combiner=0.0, load_resistor=LOAD_OHM, load_capacitor=LOAD_F,
            wire=wire["output"], filters=2, stage_wire=wire["stages"])
        return model.Chain(
            rf=polyphase(rf_shapes, RF_WIRE_F, values, rf_banks), lo=polyphase(lo_shapes, LO_WIRE_F, values, lo_banks),
            lo_emf=source_emf(LO_DBM), vcm=bias["vcm"], b_lo=bias["vblo"], vth=vth, switch=switch,
            rf_node_capacitance=RF_MIXERS_PER_PHASE * source_f,
            if_capacitance=drain_f + amp["amp_input_f"] + IF_WIRE_F,
            if_resistance=1 / drain_s,
            amp_gain=amp_source_gain(amp),
            amp_output_resistance=1 / amp["amp_output_s"],
            amp_output_capacitance=max(amp["amp_output_f"], 0.0) + wire["pins"],
            if_filter=if_filter)

    chain = chain_with(lambda s: corner[s])
    sigma, sensitivity = mismatch_sigma(amp, chain.if_capacitance)
    return chain, chain_with(typical_r), amp, sigma, sensitivity, bias_drift


def channel_sweep(simulator, chain, sigma):
    """Rejection without mismatch, rms rejection and gain at every UHF channel, each with its
    table code. The gate bias is simulated at channels 21, 45 and 69 and taken linearly
    between them, because it follows the LO amplitude, which the tuned filter holds within
    a few percent over the band."""
    rf_cells = capacitor_banks(CELLS / "rf_ppf.spice")
    lo_cells = capacitor_banks(CELLS / "lo_ppf.spice")

    # Gate bias at the band edges and centre
    anchors = {}
    for fch_mhz in BIAS_ANCHORS_MHZ:
        lo_hz = (fch_mhz - IF_OFFSET_MHZ) * 1e6
        anchors[fch_mhz], _ = measure_bias(simulator, table_code(fch_mhz), lo_hz, tag=f"lo_bias_{fch_mhz:g}")
        progress(f"bias at {fch_mhz:g} MHz: " + ", ".join(f"{k} {v:.4f} V" for k, v in anchors[fch_mhz].items()))

    # Each channel at its code
    rows = []
    for fch_mhz in CHANNEL_CENTRES_MHZ:
        code = table_code(fch_mhz)
        lo_hz = (fch_mhz - IF_OFFSET_MHZ) * 1e6
        bias = {key: float(np.interp(fch_mhz, BIAS_ANCHORS_MHZ, [anchors[f][key] for f in BIAS_ANCHORS_MHZ]))
                for key in anchors[BIAS_ANCHORS_MHZ[0]]}
        rf_banks = measure_banks(simulator, rf_cells, bias["vcm"], frequency=lo_hz, code=code,
                                 tag=f"rf_banks_{fch_mhz:g}")
        lo_banks = measure_banks(simulator, lo_cells, bias["filter_dc"], bias["line_dc"], frequency=lo_hz,
                                 code=code, tag=f"lo_banks_{fch_mhz:g}")
        channel = replace(
            chain, lo_hz=lo_hz, vcm=bias["vcm"], b_lo=bias["vblo"],
            rf=replace(chain.rf, banks=tuple(model.Bank(*rf_banks[stage]) for stage in sorted(rf_banks))),
            lo=replace(chain.lo, banks=tuple(model.Bank(*lo_banks[stage]) for stage in sorted(lo_banks))))
        rejection = min(model.rejection_db(channel, f) for f in model.IF_POINTS_HZ)
        rms, _ = model.rms_rejection_db(channel, sigma, samples=MISMATCH_SAMPLES, seed=MISMATCH_SEED)
        gain = min(model.gain_db(channel, f) for f in model.IF_POINTS_HZ)
        progress(f"channel at {fch_mhz:g} MHz, code {code}: rejection {rejection:.2f} dB, "
                 f"rms {rms:.2f} dB, gain {gain:.2f} dB")
        rows.append((fch_mhz, code, rejection, rms, gain))
    return rows


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("model_bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        simulator = Simulator(folder, header, netlist)
        chain, typical_r_chain, amp, sigma, sensitivity, bias_drift = build_chain(simulator)

        # Gain against the transistors
        model_gain = model.gain_db(chain, IF_HZ)
        chain_gain = measure_chain(simulator, table_code(MODE_MHZ))
        progress(f"gain {model_gain:.3f} dB in the model, {chain_gain:.3f} dB in the chain")

        # Rejection at the corner and its spread over R
        rejections = {f"model_irr_{round(f / 1e6)}_db": model.rejection_db(chain, f) for f in model.IF_POINTS_HZ}
        scales, minima, spread = model.rejection_spread(typical_r_chain)
        rms, sampled = model.rms_rejection_db(chain, sigma, samples=MISMATCH_SAMPLES, seed=MISMATCH_SEED)

        # Noise with the source's noise in every path
        feed = float(np.mean(model.node_impedances(chain, IF_HZ).real))
        if_noise = measure_if_noise(simulator, chain.vcm, feed)
        temperature = float(os.environ.get("SIGNOFF_TEMP", "25")) + 273.15
        nf, nf_plain, _ = model.noise_figure(chain, IF_HZ, if_noise, temperature)
        lo = model.lo_phasors(chain)
        conduction = min(model.conduction(chain.b_lo, chain.vcm, chain.vth, abs(v)) for v in lo)

        # Every UHF channel, when the run asks for it
        channels = None
        if os.environ.get("SIGNOFF_MODEL_CHANNELS", "0").strip() not in ("0", "0.0", ""):
            channels = channel_sweep(simulator, chain, sigma)
    except (BenchError, model.ModelError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    figures = [("model_gain_db", model_gain), ("chain_gain_db", chain_gain),
               ("gain_error_db", abs(model_gain - chain_gain)), *rejections.items(),
               ("model_irr_min_db", min(rejections.values())),
               ("irr_spread_db", spread), ("irr_spread_least_db", minima.min()),
               ("irr_spread_greatest_db", minima.max()),
               ("irr_rms_db", rms), ("irr_mismatch_median_db", float(np.median(sampled))),
               ("irr_mismatch_worst_db", float(sampled.min())),
               *((f"amp_{key}_sensitivity_pct", 100 * abs(value)) for key, value in sensitivity.items()),
               ("if_node_length_pct", 100 * sigma.node_length),
               ("model_conduction_pct", 100 * conduction),
               ("nf_db", nf), ("nf_uncorrelated_db", nf_plain), ("if_node_ohm", feed),
               ("section_gain_db", 20 * math.log10(amp["section_gain"])), ("bias_drift_mv", bias_drift)]
    with open(Path(folder) / "spread.dat", "w") as record:
        record.write("r_scale band_min_db\n")
        for scale, minimum in zip(scales, minima):
            record.write(f"{scale:.3f} {minimum:.4f}\n")
    if channels:
        with open(Path(folder) / "channels.dat", "w") as record:
            record.write("fch_mhz code irr_min_db irr_rms_db gain_min_db\n")
            for fch_mhz, code, rejection, rms, gain in channels:
                record.write(f"{fch_mhz:.3f} {code} {rejection:.4f} {rms:.4f} {gain:.4f}\n")
        figures += [("channels_irr_min_db", min(row[2] for row in channels)),
                    ("channels_irr_rms_db", min(row[3] for row in channels)),
                    ("channels_gain_min_db", min(row[4] for row in channels))]
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
