#!/usr/bin/env python3
# IF polyphase filter array layout

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "if_ppf.spice"
VALUES = ROOT / "cells" / "if_ppf_values.json"
WORK = ROOT / "build" / "layout"
GDS = ROOT / "build" / "gds" / "if_ppf.gds"
PNG = ROOT / "doc" / "if_ppf_layout.png"

PHASES = ("i_p", "q_p", "i_n", "q_n")
PORTS = ("a_i_p", "a_q_p", "a_i_n", "a_q_n", "b_i_p", "b_q_p", "b_i_n", "b_q_n", "out_p", "out_n", "vss")
STAGES = 4

# Limits of the IF filter layout plan
CAP_SPREAD = 0.003
SERIES_LIMIT = 0.002
SERIES_EQUAL_OHM = 1e-6

# Metals from the kit's libs.tech/parasitics/itf/sg13g2_typ.itf: sheet resistance (ohm/sq),
# bottom over the silicon (um, the sum of the dielectrics below) and thickness (um)
METALS = {
    "Metal1": (0.110, 1.48, 0.42),
    "Metal2": (0.088, 2.40, 0.49),
    "Metal3": (0.088, 3.43, 0.49),
    "Metal4": (0.088, 4.46, 0.49),
    "Metal5": (0.088, 5.49, 0.49),
    "TopMetal1": (0.018, 6.83, 2.0),
    "TopMetal2": (0.011, 11.63, 3.0),
}
EPSILON = 4.1 * 8.854e-3

# Vias: metals joined, cut size, space in arrays, enclosures below and above (the kit's DRC
# rules), and ohms per cut from the same ITF file
VIAS = {
    "Via1": ("Metal1", "Metal2", 0.19, 0.29, 0.06, 0.06, 9.0),
    "Via2": ("Metal2", "Metal3", 0.19, 0.29, 0.06, 0.06, 9.0),
    "Via3": ("Metal3", "Metal4", 0.19, 0.29, 0.06, 0.06, 9.0),
    "Via4": ("Metal4", "Metal5", 0.19, 0.29, 0.06, 0.06, 9.0),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.42, 0.10, 0.42, 2.2),
    "TopVia2": ("TopMetal1", "TopMetal2", 0.90, 1.06, 0.50, 0.50, 1.1),
}
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

GDS_LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_TYPE, TEXT_TYPE = 2, 25
POLYRES = (128, 0)
MIM = (36, 0)

# Floorplan (um)
RPPD_WIDTH = 4.0
PAD_WIDTH = 8.0
PAD_CLEAR = 1.2
BODY_CLEAR = 0.7
RISER = 6.0
LEVEL = 6.0
LINK_PITCH = 12.0
STUB = 6.0
TRACK = 3.0
END_X, START_X = 1.5, 21.5
RISER_LEFT, RISER_RIGHT = -60.0, 30.0
GAP = 20.0
CENTRE_GAP = 40.0
DUMMY = 10.0
RING = 6.0

KLAYOUT_UNITS = '''
import json
import pya
spec = json.load(open(spec_path))
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
kept = []
for unit in spec:
    proxy = layout.create_cell(unit["device"], "SG13_dev", unit["params"])
    if proxy is None:
        raise SystemExit("no PCell " + unit["device"] + " in SG13_dev")
    index = layout.convert_cell_to_static(proxy.cell_index())
    layout.rename_cell(index, unit["name"])
    kept.append(index)
options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.clear_cells()
for index in kept:
    options.add_cell(index)
layout.write(out_path, options)
'''

KLAYOUT_PICTURE = '''
import pya
view = pya.LayoutView()
view.load_layout(gds_path, True)
view.load_layer_props(lyp_path)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png_path, int(width), int(height))
'''


def say(text):
    print(text, flush=True)


class LayoutError(Exception):
    pass


# Read the schematic and the values

def read_cell(path=CELL):
    """Ports and devices of the if_ppf subcircuit: name -> (model, nodes, w_um, l_um)."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    ports, devices, inside = None, {}, False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            fields = line.split()
            if len(fields) > 1 and fields[1] == "if_ppf":
                ports, inside = fields[2:], True
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        match = re.fullmatch(r"(X[RC][ab][1-4]_[iq]_[pn])\s+(\S+)\s+(\S+)\s+(?:(vss)\s+)?(rppd|cap_cmim)"
                             r"\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if not match:
            raise LayoutError(f"{path}:{number}: unexpected line in if_ppf: {raw.strip()}")
        name, node1, node2, bulk, model, width, length = match.groups()
        if (model == "rppd") != (bulk == "vss") or (model == "rppd") != (name[1] == "R"):
            raise LayoutError(f"{path}:{number}: {name} does not match its model {model}")
        if name in devices:
            raise LayoutError(f"{path}:{number}: {name} appears twice")
        devices[name] = (model, (node1, node2), float(width), float(length))
    if ports is None:
        raise LayoutError(f"no subcircuit if_ppf in {path}")
    if tuple(ports) != PORTS:
        raise LayoutError(f"if_ppf ports are {' '.join(ports)}, the layout draws {' '.join(PORTS)}")
    if len(devices) != 2 * 2 * STAGES * 4:
        raise LayoutError(f"if_ppf has {len(devices)} devices, the layout draws {2 * 2 * STAGES * 4}")
    return devices


def read_values(path=VALUES):
    """Stage sizes from the pole placement: list of dicts, stage 1 first."""
    try:
        values = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LayoutError(f"cannot read {path}: {error}")
    stages = values.get("stages") if isinstance(values, dict) else None
    if not isinstance(stages, list) or len(stages) != STAGES:
        raise LayoutError(f"{path} does not hold {STAGES} stages")
    keys = ("r_ohm", "c_f", "rppd_w_um", "rppd_l_um", "cmim_w_um", "cmim_l_um")
    for number, stage in enumerate(stages, 1):
        for key in keys:
            if not isinstance(stage.get(key), (int, float)) or stage[key] <= 0:
                raise LayoutError(f"{path}: stage {number} has no valid {key}")
    return [{key: float(stage[key]) for key in keys} for stage in stages]


def net_names(filter_name, stage, phase):
    """In and out nets of phase k of a stage, as the schematic names them."""
    if stage == 1:
        net_in = f"{filter_name}_{PHASES[phase]}"
    else:
        net_in = f"{filter_name}{stage - 1}_{PHASES[phase]}"
    if stage == STAGES:
        net_out = "out_p" if phase < 2 else "out_n"
    else:
        net_out = f"{filter_name}{stage}_{PHASES[phase]}"
    return net_in, net_out


def check_cell(devices, stages):
    """Match every device to the topology that the drawing follows, and to the stage sizes."""
    for filter_name in "ab":
        for stage in range(1, STAGES + 1):
            size = stages[stage - 1]
            for phase in range(4):
                net_in, net_out = net_names(filter_name, stage, phase)
                previous_in = net_names(filter_name, stage, (phase - 1) % 4)[0]
                expected = {
                    f"XR{filter_name}{stage}_{PHASES[phase]}":
                        ("rppd", (net_in, net_out), size["rppd_w_um"], size["rppd_l_um"]),
                    f"XC{filter_name}{stage}_{PHASES[phase]}":
                        ("cap_cmim", (net_out, previous_in), size["cmim_w_um"], size["cmim_l_um"]),
                }
                for name, (model, nodes, width, length) in expected.items():
                    if name not in devices:
                        raise LayoutError(f"{name} is missing from the schematic")
                    found = devices[name]
                    if found[0] != model or tuple(found[1]) != nodes:
                        raise LayoutError(f"{name} is {found[0]} on {' '.join(found[1])}, "
                                          f"the layout draws {model} on {' '.join(nodes)}")
                    if abs(found[2] - width) > 1e-6 or abs(found[3] - length) > 1e-6:
                        raise LayoutError(f"{name} is w={found[2]}u l={found[3]}u, "
                                          f"the values file gives w={width}u l={length}u")


# Resistance and capacitance of drawn wires

def wire_resistance(layer, length, width):
    return METALS[layer][0] * length / width


def via_resistance(via, count):
    if count < 1:
        raise LayoutError(f"empty {via} array")
    return VIAS[via][6] / count


def ground_capacitance(layer, length, width):
    """Sakurai-Tamaru estimate for a line over the substrate, fF."""
    height, thickness = METALS[layer][1], METALS[layer][2]
    return EPSILON * length * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222)


def plate_capacitance(lower, upper, area):
    """Parallel plate between two metals, fF."""
    gap = METALS[upper][1] - METALS[lower][1] - METALS[lower][2]
    return EPSILON * area / gap


def check_lengths(placed, measured):
    """Fail unless every drawn rppd body has its schematic w and l.

    placed: device name -> (unit name, schematic w, schematic l); measured: unit -> (w, l).
    """
    wrong = []
    for name, (unit, width, length) in sorted(placed.items()):
        drawn_width, drawn_length = measured[unit]
        if abs(drawn_length - length) > 1e-3 or abs(drawn_width - width) > 1e-3:
            wrong.append(f"{name} drawn w={drawn_width:.3f}u l={drawn_length:.3f}u, "
                         f"schematic w={width}u l={length}u")
    if wrong:
        raise LayoutError("rppd size differs from the schematic: " + "; ".join(wrong))


# Geometry helpers

def rotate(point, quarter):
    x, y = point
    for _ in range(quarter % 4):
        x, y = -y, x
    return x, y


def box(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def turn_box(rect, quarter, dx=0.0, dy=0.0):
    a = rotate(rect[:2], quarter)
    b = rotate(rect[2:], quarter)
    return box(a[0] + dx, a[1] + dy, b[0] + dx, b[1] + dy)


def mirror_box(rect):
    return box(rect[0], -rect[1], rect[2], -rect[3])


class Drawing:
    """Shapes with their nets, placed units, labels and the resistance of every path."""

    def __init__(self):
        self.shapes = []
        self.instances = []
        self.labels = []
        self.paths = {}
        self.lengths = {}

    def add(self, layer, rect, net, role="wire"):
        self.shapes.append((layer, box(*rect), net, role))

    def place(self, unit, origin, quarter, device):
        self.instances.append((unit, origin, quarter, device))

    def label(self, layer, rect, text):
        self.labels.append((layer, box(*rect), text))

    def vias(self, via, region, net):
        """Array of cuts centred in region, which already holds both enclosures."""
        size, space = VIAS[via][2], VIAS[via][3]
        x0, y0, x1, y1 = region
        columns = math.floor((x1 - x0 - size) / (size + space) + 1e-6) + 1
        rows = math.floor((y1 - y0 - size) / (size + space) + 1e-6) + 1
        if columns < 1 or rows < 1:
            raise LayoutError(f"no room for {via} in {region}")
        left = snap(x0 + (x1 - x0 - (columns * size + (columns - 1) * space)) / 2)
        bottom = snap(y0 + (y1 - y0 - (rows * size + (rows - 1) * space)) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.add(via, (x, y, x + size, y + size), net, "via")
        return columns * rows

    def stack(self, lower, upper, metal_box, net):
        """Via arrays and landing pads from one metal to another over metal_box; ohms."""
        first, last = STACK.index(lower), STACK.index(upper)
        ohms = 0.0
        for index in range(first, last):
            via = next(name for name, rule in VIAS.items() if rule[0] == STACK[index])
            inset = max(VIAS[via][4], VIAS[via][5])
            region = (metal_box[0] + inset, metal_box[1] + inset, metal_box[2] - inset, metal_box[3] - inset)
            ohms += via_resistance(via, self.vias(via, region, net))
            if 0 < index + 1 < last:
                self.add(STACK[index + 1], metal_box, net, "pad")
        return ohms

    def transformed(self, quarter, rename):
        """Copy of the drawing turned by quarter turns about the origin, nets renamed."""
        other = Drawing()
        other.shapes = [(layer, turn_box(rect, quarter), rename(net), role)
                        for layer, rect, net, role in self.shapes]
        other.instances = [(unit, rotate(origin, quarter), (turns + quarter) % 4, rename(device))
                           for unit, origin, turns, device in self.instances]
        other.labels = [(layer, turn_box(rect, quarter), rename(text)) for layer, rect, text in self.labels]
        other.paths = {rename(key): list(value) for key, value in self.paths.items()}
        other.lengths = {rename(key): dict(value) for key, value in self.lengths.items()}
        return other

    def merge(self, other):
        self.shapes += other.shapes
        self.instances += other.instances
        self.labels += other.labels
        self.paths.update(other.paths)
        for net, lengths in other.lengths.items():
            for layer, length in lengths.items():
                self.lengths.setdefault(net, {}).setdefault(layer, 0.0)
                self.lengths[net][layer] += length

    def run(self, layer, points, width, net, role="wire", ends=0.0):
        """Manhattan wire along points; returns its ohms and keeps its length on the net."""
        ohms = 0.0
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            half = width / 2
            if x0 == x1:
                self.add(layer, (x0 - half, min(y0, y1) - ends, x0 + half, max(y0, y1) + ends), net, role)
            else:
                self.add(layer, (min(x0, x1) - ends, y0 - half, max(x0, x1) + ends, y0 + half), net, role)
            length = abs(x1 - x0) + abs(y1 - y0)
            ohms += wire_resistance(layer, length, width)
            self.lengths.setdefault(net, {}).setdefault(layer, 0.0)
            self.lengths[net][layer] += length
        return ohms

    def note(self, net, layer, length):
        self.lengths.setdefault(net, {}).setdefault(layer, 0.0)
        self.lengths[net][layer] += length


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


# Sizes of each stage

def stage_sizes(stages):
    sizes = []
    for stage in stages:
        length = stage["rppd_l_um"]
        left = math.floor(length / 2 / 0.005) * 0.005
        half = math.ceil((length / 2 + 0.43 + 6.0 + PAD_CLEAR) / 0.05) * 0.05
        sizes.append({
            "a": stage["cmim_w_um"], "l": length, "g": snap(half),
            "left": snap(-left), "right": snap(length - left),
            "y_r": snap(half + PAD_WIDTH / 2 + 1.0),
            "rppd": f"rppd_l{length:g}".replace(".", "p"),
            "cmim": f"cmim_{stage['cmim_w_um']:g}x{stage['cmim_l_um']:g}".replace(".", "p"),
            "dummy": f"cmim_{stage['cmim_w_um']:g}x{DUMMY:g}".replace(".", "p"),
        })
    return sizes


def cap_box(size, centre, position):
    """MIM of the cap at position 0 (upper right) to 3 (lower right), counterclockwise."""
    g, a = size["g"], size["a"]
    return turn_box((g, g, g + a, g + a), position, centre, 0.0)


# Bridge resistors, one across each arm of a stage

def landing(size, end, kind, net):
    """Pad and via stack from the resistor end at x = end > 0 to the cap plate at x = g."""
    local = Drawing()
    g, y_r, half = size["g"], size["y_r"], PAD_WIDTH / 2
    stack = (end + BODY_CLEAR, y_r - half, g - PAD_CLEAR, y_r + half)
    middle = (stack[0] + stack[2]) / 2
    local.add("Metal1", (end + 0.13, y_r - half, g - PAD_CLEAR, y_r + half), net, "pad")
    ohms = wire_resistance("Metal1", middle - end - 0.28, RPPD_WIDTH)
    ohms += local.stack("Metal1", "Metal5", stack, net)
    if kind == "PLUS":
        local.add("Metal5", stack, net, "pad")
        local.add("TopMetal1", (end + BODY_CLEAR, y_r - half, g + 1.0, y_r + half), net, "pad")
        ohms += local.stack("Metal5", "TopMetal1", stack, net)
        ohms += wire_resistance("TopMetal1", g - middle, PAD_WIDTH)
    else:
        local.add("Metal5", (end + BODY_CLEAR, y_r - half, g, y_r + half), net, "pad")
        ohms += wire_resistance("Metal5", g - middle, PAD_WIDTH)
    return local, ohms


def draw_bridge(drawing, size, centre, arm, ends, device):
    """Resistor across arm, from the cap at arm to the next one counterclockwise.

    ends: {+1: (net, kind), -1: (net, kind)} for the right and left ends as arm 0 is drawn,
    where kind PLUS lands on a top plate and MINUS on a bottom plate.
    Returns the ohms from each end to its plate, by kind.
    """
    ohms = {}
    for side, (net, kind) in ends.items():
        end = size["right"] if side > 0 else -size["left"]
        local, ohms[kind] = landing(size, end, kind, net)
        for layer, rect, shape_net, role in local.shapes:
            if side < 0:
                rect = box(-rect[0], rect[1], -rect[2], rect[3])
            drawing.add(layer, turn_box(rect, arm, centre, 0.0), shape_net, role)
    origin = rotate((size["right"], size["y_r"] - RPPD_WIDTH / 2), arm)
    drawing.place(size["rppd"], (origin[0] + centre, origin[1]), 1 + arm, device)
    return ohms


# Risers from the caps to the link levels over and under the array

def end_riser(local, left, top, level, jog, net, reach=None):
    """Bottom plate tab, TopVia1 and TopMetal1 riser up to a TopVia2 pad at level.

    The riser of a cap on the lower link level takes a sideways step as long as the levels are
    apart, so that every riser has the same length. Each riser then runs on past its pad by STUB,
    under the grounded shield between the levels, so that every riser crosses it once.
    reach is the top of an input riser instead.
    """
    tab = (left + END_X, top, left + END_X + RISER, top + 6.0)
    local.add("Metal5", tab, net, "pad")
    region = (tab[0] + 0.42, top + 2.12, tab[2] - 0.42, tab[3] - 0.1)
    middle = (region[1] + region[3]) / 2
    ohms = {"tab": wire_resistance("Metal5", middle - top, RISER)
                   + via_resistance("TopVia1", local.vias("TopVia1", region, net))}
    x = left + END_X
    if reach is not None:
        local.add("TopMetal1", (x, top + 1.7, x + RISER, reach + 2), net)
        length = reach - middle
        x_pad, level = x, reach
    elif jog:
        step = top + 6.5
        local.add("TopMetal1", (x, top + 1.7, x + RISER, step), net)
        local.add("TopMetal1", (x, step, x + LINK_PITCH + RISER, step + RISER), net)
        local.add("TopMetal1", (x + LINK_PITCH, step + RISER, x + LINK_PITCH + RISER, level + 2 + STUB), net)
        length = level - middle + LINK_PITCH
        x_pad = x + LINK_PITCH
    else:
        local.add("TopMetal1", (x, top + 1.7, x + RISER, level + 2 + STUB), net)
        length = level - middle
        x_pad = x
    local.note(net, "TopMetal1", length + (0.0 if reach is not None else STUB))
    ohms["riser"] = wire_resistance("TopMetal1", length, RISER)
    pad = (x_pad, level - 2, x_pad + RISER, level + 2)
    local.add("TopMetal2", pad, net, "pad")
    ohms["top"] = via_resistance("TopVia2", local.vias("TopVia2", shrink(pad, 0.5), net))
    return ohms, pad


def start_riser(local, left, top, level, jog, net):
    """Top plate extension up to a TopVia2 pad at level, stepped like end_riser."""
    x = left + START_X
    if jog:
        step = top + 2.0
        local.add("TopMetal1", (x, top - 1.0, x + RISER, step), net)
        local.add("TopMetal1", (x, step, x + LINK_PITCH + RISER, step + RISER), net)
        local.add("TopMetal1", (x + LINK_PITCH, step + RISER, x + LINK_PITCH + RISER, level + 2 + STUB), net)
        length = level - top + LINK_PITCH
        x_pad = x + LINK_PITCH
    else:
        local.add("TopMetal1", (x, top - 1.0, x + RISER, level + 2 + STUB), net)
        length = level - top
        x_pad = x
    local.note(net, "TopMetal1", length + STUB)
    pad = (x_pad, level - 2, x_pad + RISER, level + 2)
    local.add("TopMetal2", pad, net, "pad")
    ohms = {"riser": wire_resistance("TopMetal1", length, RISER),
            "top": via_resistance("TopVia2", local.vias("TopVia2", shrink(pad, 0.5), net))}
    return ohms, pad


def shrink(rect, inset):
    return (rect[0] + inset, rect[1] + inset, rect[2] - inset, rect[3] - inset)


def put(drawing, local, lower):
    """Copy a drawing made over the array into place, mirrored for the lower row."""
    for layer, rect, net, role in local.shapes:
        drawing.add(layer, mirror_box(rect) if lower else rect, net, role)
    for net, lengths in local.lengths.items():
        for layer, length in lengths.items():
            drawing.note(net, layer, length)


# Frame of the whole array

def array_frame(sizes):
    tops = [size["g"] + size["a"] for size in sizes]
    level1 = math.ceil(max(tops) + 16.0)
    level2 = level1 + LINK_PITCH
    frame = {"levels": [level1, level2, level2 + LEVEL, level2 + 2 * LEVEL], "shield": level1 + LINK_PITCH / 2}
    centres = [0.0] * STAGES
    centres[-1] = snap(-CENTRE_GAP / 2 - sizes[-1]["g"] - sizes[-1]["a"])
    for index in range(STAGES - 2, -1, -1):
        here, after = sizes[index], sizes[index + 1]
        centres[index] = snap(centres[index + 1] - after["g"] - after["a"] - GAP - here["g"] - here["a"])
    frame["centres"] = centres
    frame["left_cap"] = snap(centres[0] - sizes[0]["g"] - sizes[0]["a"])
    frame["dummy_x"] = snap(frame["left_cap"] - GAP - DUMMY)
    frame["dummy_y"] = frame["levels"][3] + 6.0
    frame["inner_x"] = snap(frame["dummy_x"] - 3.0)
    frame["inner_y"] = frame["dummy_y"] + DUMMY + 3.0
    frame["bar_x"] = -17.0
    return frame


# Filter A: clusters, bridges, links, inputs and outputs

def draw_filter(sizes, frame, filter_name="a"):
    drawing = Drawing()
    h1, h2, h3, h4 = frame["levels"]
    top_edge = frame["inner_y"] + RING
    sides = {}
    pads = {}

    for stage in range(1, STAGES + 1):
        size = sizes[stage - 1]
        centre = frame["centres"][stage - 1]
        caps = {}

        # place the four caps, phase k of stage s at position k - s
        for position in range(4):
            phase = (position + stage) % 4
            net_out = net_names(filter_name, stage, phase)[1]
            net_in = net_names(filter_name, stage, (phase - 1) % 4)[0]
            mim = cap_box(size, centre, position)
            caps[position] = (mim, net_out, net_in, phase)
            drawing.place(size["cmim"], (mim[0], mim[1]), 0, f"XC{filter_name}{stage}_{PHASES[phase]}")
            drawing.add("TopMetal1", mim, net_out, "plate")
            drawing.add("Metal5", (mim[0] - 0.6, mim[1] - 0.6, mim[2] + 0.6, mim[3] + 0.6), net_in, "plate")

        # bridge each arm from the top plate of one cap to the bottom plate of the next
        for arm in range(4):
            phase = (arm + stage) % 4
            ends = {+1: (caps[arm][1], "PLUS"), -1: (caps[(arm + 1) % 4][2], "MINUS")}
            ohms = draw_bridge(drawing, size, centre, arm, ends,
                               f"XR{filter_name}{stage}_{PHASES[phase]}")
            sides[(stage, arm, "R")] = ohms

        # raise every cap to its link level, the upper rows as drawn and the lower ones mirrored
        for position, (mim, net_out, net_in, phase) in caps.items():
            lower = position in (2, 3)
            jog = position in (1, 2)
            level = h1 if jog else h2
            top = size["g"] + size["a"]
            anchor = centre + (RISER_RIGHT if position in (0, 3) else RISER_LEFT)
            if not (mim[0] + 1.0 <= anchor and anchor + START_X + RISER <= mim[2] - 1.0):
                raise LayoutError(f"risers of stage {stage} fall off cap position {position}")
            local = Drawing()
            if stage == 1:
                ohms, pad = end_riser(local, anchor, top, level, jog, net_in, reach=h4)
                x = pad[0] + RISER / 2
                local.run("TopMetal2", [(x, h4), (x, top_edge)], TRACK, net_in)
                pin = (x - TRACK / 2, top_edge - TRACK, x + TRACK / 2, top_edge)
                local.add("TopMetal2", pin, net_in, "pin")
                pads[(stage, position, "in")] = (ohms, None)
            else:
                ohms, pad = end_riser(local, anchor, top, level, jog, net_in)
                pads[(stage, position, "in")] = (ohms, pad)
            ohms, pad = start_riser(local, anchor, top, level, jog, net_out)
            pads[(stage, position, "out")] = (ohms, pad)
            put(drawing, local, lower)
            for layer, rect, net, role in local.shapes:
                if role == "pin":
                    drawing.label("TopMetal2", mirror_box(rect) if lower else rect, net)

    # link every cap to the cap at the same position of the next stage
    links = {}
    for stage in range(1, STAGES):
        for position in range(4):
            lower = position in (2, 3)
            level = h1 if position in (1, 2) else h2
            start = pads[(stage, position, "out")][1]
            end = pads[(stage + 1, position, "in")][1]
            net = net_names(filter_name, stage, (position + stage) % 4)[1]
            local = Drawing()
            ohms = local.run("TopMetal2", [((start[0] + start[2]) / 2, level), ((end[0] + end[2]) / 2, level)],
                             TRACK, net, ends=RISER / 2)
            links[(stage, position)] = ohms
            put(drawing, local, lower)

    # run the last stage's top plates to the combiner bars
    for position in range(4):
        lower = position in (2, 3)
        level = h1 if position in (1, 2) else h2
        start = pads[(STAGES, position, "out")][1]
        local = Drawing()
        net = "out_n" if lower else "out_p"
        local.run("TopMetal2", [((start[0] + start[2]) / 2, level), (frame["bar_x"], level)], TRACK, net,
                  ends=TRACK / 2)
        put(drawing, local, lower)

    # join the two levels of each output on TopMetal1, under the shield
    for lower, net in ((False, "out_p"), (True, "out_n")):
        local = Drawing()
        x = frame["bar_x"]
        local.run("TopMetal1", [(x, h1), (x, h2)], RISER, net, ends=2.0)
        for level in (h1, h2):
            pad = (x - RISER / 2, level - 2, x + RISER / 2, level + 2)
            local.add("TopMetal2", pad, net, "pad")
            local.vias("TopVia2", shrink(pad, 0.5), net)
        put(drawing, local, lower)

    # cross the inputs with two grounded strips, as the links of a stage before would
    first = sizes[0]
    right_cap = frame["centres"][0] + RISER_RIGHT
    left_cap = frame["centres"][0] + RISER_LEFT
    for lower in (False, True):
        local = Drawing()
        ring = frame["inner_x"] - RING + 2.0
        local.run("TopMetal2", [(ring, h2), (left_cap + END_X + RISER + 2.0 + TRACK / 2, h2)], TRACK, "vss")
        local.run("TopMetal2", [(ring, h3), (right_cap + END_X + RISER + 2.0 + TRACK / 2, h3)], TRACK, "vss")
        tie = (ring, frame["shield"] - TRACK / 2, frame["inner_x"] - 0.5, h3 + TRACK / 2)
        local.add("TopMetal2", tie, "vss", "pad")
        local.stack("Metal1", "TopMetal2", tie, "vss")
        put(drawing, local, lower)

    # add up the path from each element end to the centre of its node
    for stage in range(1, STAGES + 1):
        for position in range(4):
            phase = (position + stage) % 4
            ohms, _ = pads[(stage, position, "out")]
            plus = []
            if stage < STAGES:
                plus = [("start riser", ohms["riser"]), ("TopVia2", ohms["top"]),
                        ("half link", links[(stage, position)] / 2)]
            ohms, _ = pads[(stage, position, "in")]
            minus = [("bottom plate tab", ohms["tab"]), ("end riser", ohms["riser"])]
            if stage > 1:
                minus += [("TopVia2", ohms["top"]), ("half link", links[(stage - 1, position)] / 2)]
            cap = f"XC{filter_name}{stage}_{PHASES[phase]}"
            drawing.paths[cap] = plus + minus
            resistor = f"XR{filter_name}{stage}_{PHASES[phase]}"
            landing_ohms = sides[(stage, position, "R")]
            drawing.paths[resistor] = [("top plate landing", landing_ohms["PLUS"])] + plus
            following = (position + 1) % 4
            ohms, _ = pads[(stage, following, "in")]
            after = [("bottom plate landing", landing_ohms["MINUS"]), ("bottom plate tab", ohms["tab"]),
                     ("end riser", ohms["riser"])]
            if stage > 1:
                after += [("TopVia2", ohms["top"]), ("half link", links[(stage - 1, following)] / 2)]
            drawing.paths[resistor] += after
    return drawing


# Output combiner between the two filters

def draw_combiner(frame):
    """Join out_p of A (upper) to out_p of B (lower) and out_n the other way.

    The two joins cross once in the middle. Both drop to TopMetal1 for their vertical run, so
    they have the same length and vias, and the crossing is out_n's TopMetal1 under out_p.
    """
    drawing = Drawing()
    h1, h2 = frame["levels"][:2]
    bar = frame["bar_x"]
    top_edge = frame["inner_y"] + RING
    ohms = {}
    for net, x, sign in (("out_p", -1.0, 1), ("out_n", -9.0, -1)):
        first, last = sign * h1, -sign * h2
        total = drawing.run("TopMetal2", [(bar, first), (x, first)], TRACK, net, ends=TRACK / 2)
        total += drawing.run("TopMetal1", [(x, first), (x, last)], RISER, net, ends=2.0)
        total += drawing.run("TopMetal2", [(x, last), (-bar, last)], TRACK, net, ends=TRACK / 2)
        for y in (first, last):
            pad = (x - RISER / 2, y - 2, x + RISER / 2, y + 2)
            drawing.add("TopMetal2", pad, net, "pad")
            total += via_resistance("TopVia2", drawing.vias("TopVia2", shrink(pad, 0.5), net))
        ohms[net] = total

        # run the port to the array edge on the side of its own level
        edge = -sign * top_edge
        drawing.run("TopMetal2", [(-bar, last), (-bar, edge)], TRACK, net)
        pin = box(-bar - TRACK / 2, edge + sign * TRACK, -bar + TRACK / 2, edge)
        drawing.add("TopMetal2", pin, net, "pin")
        drawing.label("TopMetal2", pin, net)
    return drawing, ohms


# Dummy ring and substrate ring

def draw_dummy(drawing, unit, along, depth, corner, quarter):
    """Dummy cap with both plates tied to the substrate ring beyond its outer edge.

    Drawn with its outer edge up, then turned by quarter; corner is its lower left after turning.
    """
    local = Drawing()
    middle = along / 2
    reach = depth + 3.0 + RING - 2.0
    local.add("Metal5", (middle - 3, depth, middle + 3, reach), "vss", "pad")
    local.add("TopMetal1", (middle - 3, depth - 1.0, middle + 3, reach), "vss", "pad")
    local.vias("TopVia1", (middle - 2.58, depth + 0.7, middle + 2.58, depth + 2.9), "vss")
    local.stack("Metal1", "Metal5", (middle - 3, depth + 3.0, middle + 3, reach), "vss")
    local.add("TopMetal1", (0, 0, along, depth), "vss", "plate")
    local.add("Metal5", (-0.6, -0.6, along + 0.6, depth + 0.6), "vss", "plate")
    turned = turn_box((0, 0, along, depth), quarter)
    dx, dy = corner[0] - turned[0], corner[1] - turned[1]
    for layer, rect, net, role in local.shapes:
        drawing.add(layer, turn_box(rect, quarter, dx, dy), net, role)
    drawing.place(unit, (dx, dy), quarter, "dummy")


def draw_dummies(drawing, sizes, frame):
    y = frame["dummy_y"]
    x = frame["dummy_x"]
    for stage in range(1, STAGES + 1):
        size = sizes[stage - 1]
        for position in (0, 1):
            left = cap_box(size, frame["centres"][stage - 1], position)[0]
            draw_dummy(drawing, size["dummy"], size["a"], DUMMY, (left, y), 0)
            draw_dummy(drawing, size["dummy"], size["a"], DUMMY, (left, -y - DUMMY), 2)
    first = sizes[0]
    draw_dummy(drawing, first["dummy"], first["a"], DUMMY, (x, first["g"]), 1)
    draw_dummy(drawing, first["dummy"], first["a"], DUMMY, (x, -first["g"] - first["a"]), 1)
    draw_dummy(drawing, "cmim_10x10", DUMMY, DUMMY, (x, y), 0)
    draw_dummy(drawing, "cmim_10x10", DUMMY, DUMMY, (x, -y - DUMMY), 2)


def draw_ring(drawing, frame):
    """Substrate tie around the array: Activ in pSD under a Metal1 band wide enough for via stacks."""
    x_in, y_in = -frame["inner_x"], frame["inner_y"]
    x_out, y_out = x_in + RING, y_in + RING
    bands = [(-x_out, y_in, x_out, y_out), (-x_out, -y_out, x_out, -y_in),
             (-x_out, -y_in, -x_in, y_in), (x_in, -y_in, x_out, y_in)]
    for band in bands:
        drawing.add("Metal1", band, "vss", "pad")
    x_a, y_a = x_out - 1.4, y_out - 1.4
    active = [(-x_out + 0.4, y_a, x_out - 0.4, y_a + 1.0), (-x_out + 0.4, -y_a - 1.0, x_out - 0.4, -y_a),
              (-x_out + 0.4, -y_a, -x_a, y_a), (x_a, -y_a, x_out - 0.4, y_a)]
    for rect in active:
        drawing.add("Activ", rect, "vss", "device")
        drawing.add("pSD", shrink(rect, -0.2), "vss", "device")
    pitch = 0.5
    for rect in active:
        horizontal = rect[2] - rect[0] > rect[3] - rect[1]
        start, stop = (rect[0], rect[2]) if horizontal else (rect[1], rect[3])
        middle = (rect[1] + rect[3]) / 2 if horizontal else (rect[0] + rect[2]) / 2
        count = int((stop - start - 2.0) // pitch)
        for index in range(count):
            along = snap(start + 1.0 + index * pitch)
            if horizontal:
                cut = (along, snap(middle - 0.08), along + 0.16, snap(middle + 0.08))
            else:
                cut = (snap(middle - 0.08), along, snap(middle + 0.08), along + 0.16)
            drawing.add("Cont", cut, "vss", "via")
    pin = (-x_out, -3.0, -x_in, 3.0)
    drawing.add("Metal1", pin, "vss", "pin")
    drawing.label("Metal1", pin, "vss")


def rename_to_b(name):
    if re.match(r"^X[RC]a", name):
        return name[:2] + "b" + name[3:]
    if re.match(r"^a\d?_", name):
        return "b" + name[1:]
    return name


# Units from the kit's PCells

def make_units(sizes):
    spec = [{"device": "cmim", "name": "cmim_10x10", "params": {"w": "10u", "l": "10u"}}]
    for size in sizes:
        spec.append({"device": "rppd", "name": size["rppd"],
                     "params": {"w": f"{RPPD_WIDTH:g}u", "l": f"{size['l']:g}u", "b": "0"}})
        spec.append({"device": "cmim", "name": size["cmim"], "params": {"w": f"{size['a']:g}u", "l": f"{size['a']:g}u"}})
        spec.append({"device": "cmim", "name": size["dummy"], "params": {"w": f"{size['a']:g}u", "l": f"{DUMMY:g}u"}})
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "units.json").write_text(json.dumps(spec, indent=1))
    (WORK / "make_units.py").write_text(KLAYOUT_UNITS)
    klayout(WORK / "make_units.py", spec_path=WORK / "units.json", out_path=WORK / "units.gds")
    library = gdstk.read_gds(str(WORK / "units.gds"))
    cells = {cell.name: cell for cell in library.cells}
    missing = [unit["name"] for unit in spec if unit["name"] not in cells]
    if missing:
        raise LayoutError(f"KLayout made no unit {' '.join(missing)}")
    return cells


def klayout(script, **variables):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise LayoutError("PDK_ROOT is not set")
    environment = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout")
    command = ["klayout", "-zz"]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-r", str(script)]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LayoutError(f"KLayout did not run: {error}")
    if result.returncode != 0:
        raise LayoutError(f"KLayout failed on {script.name}:\n{result.stdout}{result.stderr}")


def measure_units(cells):
    """Drawn rppd body (w, l) and MIM (w, l) of every unit, from the kit's own shapes."""
    measured = {}
    for name, cell in cells.items():
        layer = POLYRES if name.startswith("rppd") else MIM
        shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        if len(shapes) != 1:
            raise LayoutError(f"unit {name} has {len(shapes)} shapes on {layer}, one expected")
        (x0, y0), (x1, y1) = shapes[0].bounding_box()
        measured[name] = (round(x1 - x0, 4), round(y1 - y0, 4))
    return measured


def largest_mim_area():
    kit = os.environ.get("PDK_ROOT", "")
    path = pathlib.Path(kit) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    try:
        return float(json.loads(path.read_text())["techParams"]["Mim_g"])
    except (OSError, ValueError, KeyError) as error:
        raise LayoutError(f"cannot read the largest MIM area from {path}: {error}")


# Figures of the drawn wires

def node_capacitance(shapes):
    """Ground capacitance of every node's wires plus overlap with other nodes, fF.

    Crossings count the wires of other nodes over or under the node's own wires. A wire over a
    plate rim is counted in the capacitance only, because every riser and landing has one.
    """
    metals = [(layer, rect, net, role) for layer, rect, net, role in shapes
              if layer in METALS and role in ("wire", "pad", "plate")]
    farads, crossings = {}, {}
    for layer, rect, net, role in metals:
        if role != "plate":
            width, height = rect[2] - rect[0], rect[3] - rect[1]
            farads[net] = farads.get(net, 0.0) + ground_capacitance(layer, max(width, height), min(width, height))
    metals.sort(key=lambda shape: shape[1][0])
    for index, (layer, rect, net, role) in enumerate(metals):
        for other_layer, other, other_net, other_role in metals[index + 1:]:
            if other[0] >= rect[2]:
                break
            if other_net == net or other_layer == layer or (role == "plate" and other_role == "plate"):
                continue
            width = min(rect[2], other[2]) - max(rect[0], other[0])
            height = min(rect[3], other[3]) - max(rect[1], other[1])
            if width <= 0 or height <= 0:
                continue
            lower, upper = sorted((layer, other_layer), key=lambda name: METALS[name][1])
            coupling = plate_capacitance(lower, upper, width * height)
            for this in (net, other_net):
                farads[this] = farads.get(this, 0.0) + coupling
                if "plate" not in (role, other_role):
                    crossings[this] = crossings.get(this, 0) + 1
    return farads, crossings


def via_count(shapes):
    counts = {}
    for layer, rect, net, role in shapes:
        if layer in VIAS:
            counts[net] = counts.get(net, 0) + 1
    return counts


def report(drawing, stages, combiner_ohms):
    """Print the wiring figures of every phase and return the bounds broken."""
    broken = []
    farads, crossings = node_capacitance(drawing.shapes)
    vias = via_count(drawing.shapes)

    def length(net):
        return sum(drawing.lengths.get(net, {}).values())

    say("Series wire resistance from each element end to its node centre (ohm)")
    say(f"{'element':<12}{'stage R':>9}{'limit':>8}" + "".join(f"{phase:>9}" for phase in PHASES))
    for filter_name in "ab":
        for stage in range(1, STAGES + 1):
            limit = SERIES_LIMIT * stages[stage - 1]["r_ohm"]
            for kind in "RC":
                values = [sum(ohm for _, ohm in drawing.paths[f"X{kind}{filter_name}{stage}_{phase}"])
                          for phase in PHASES]
                say(f"{'X' + kind + filter_name + str(stage):<12}{stages[stage - 1]['r_ohm']:>9.1f}{limit:>8.3f}"
                    + "".join(f"{value:>9.4f}" for value in values))
                if max(values) > limit:
                    broken.append(f"X{kind}{filter_name}{stage} series wire {max(values):.3f} ohm over {limit:.3f}")
                if max(values) - min(values) > SERIES_EQUAL_OHM:
                    broken.append(f"X{kind}{filter_name}{stage} series wire differs by "
                                  f"{max(values) - min(values):.2e} ohm between phases")

    say("Wire capacitance estimate per node (fF), wire length (um), vias and crossings")
    groups = []
    for filter_name in "ab":
        groups.append((f"{filter_name} inputs", [f"{filter_name}_{phase}" for phase in PHASES],
                       stages[0]["c_f"]))
        for stage in range(1, STAGES):
            smaller = min(stages[stage - 1]["c_f"], stages[stage]["c_f"])
            groups.append((f"{filter_name}{stage} nodes", [f"{filter_name}{stage}_{phase}" for phase in PHASES], smaller))
    groups.append(("outputs", ["out_p", "out_n"], stages[-1]["c_f"]))
    for title, nets, capacitor in groups:
        values = [farads.get(net, 0.0) for net in nets]
        limit = CAP_SPREAD * capacitor * 1e15
        spread = max(values) - min(values)
        say(f"{title:<11} limit {limit:6.2f} fF, spread {spread:7.4f} fF")
        for net, value in zip(nets, values):
            say(f"  {net:<9}{value:9.3f} fF{length(net):9.1f} um{vias.get(net, 0):7d} vias"
                f"{crossings.get(net, 0):4d} crossings")
        if spread > limit:
            broken.append(f"{title}: capacitance differs by {spread:.3f} fF, over {limit:.3f} fF")
    say(f"Joins between the filters: out_p {combiner_ohms['out_p']:.4f} ohm, out_n {combiner_ohms['out_n']:.4f} ohm")
    if abs(combiner_ohms["out_p"] - combiner_ohms["out_n"]) > SERIES_EQUAL_OHM:
        broken.append("out_p and out_n joins differ in resistance")
    return broken


# Output files

def write_gds(drawing, cells, path):
    library = gdstk.Library("if_ppf", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("if_ppf")
    used = sorted({unit for unit, _, _, _ in drawing.instances})
    for unit in used:
        library.add(cells[unit])
    for unit, origin, quarter, _ in drawing.instances:
        top.add(gdstk.Reference(cells[unit], origin, rotation=quarter * math.pi / 2))
    for layer, rect, net, role in drawing.shapes:
        if role == "plate":
            continue
        number, datatype = GDS_LAYERS[layer]
        if role == "pin":
            datatype = PIN_TYPE
        corners = [(snap(rect[0]), snap(rect[1])), (snap(rect[2]), snap(rect[3]))]
        top.add(gdstk.rectangle(*corners, layer=number, datatype=datatype))
    for layer, rect, text in drawing.labels:
        number = GDS_LAYERS[layer][0]
        top.add(gdstk.Label(text, ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2), layer=number,
                            texttype=TEXT_TYPE))
    library.add(top)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def write_picture(gds, png):
    kit = os.environ.get("PDK_ROOT", "")
    script = WORK / "picture.py"
    script.write_text(KLAYOUT_PICTURE)
    png.parent.mkdir(parents=True, exist_ok=True)
    klayout(script, gds_path=gds, png_path=png, width=1600, height=420,
            lyp_path=f"{kit}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def build(cell=CELL, values=VALUES, gds=GDS, png=PNG):
    say(f"Reading {cell.relative_to(ROOT) if cell.is_relative_to(ROOT) else cell} and its values")
    devices = read_cell(cell)
    stages = read_values(values)
    check_cell(devices, stages)
    sizes = stage_sizes(stages)
    largest = largest_mim_area()
    for size in sizes:
        if size["a"] ** 2 >= largest:
            raise LayoutError(f"{size['cmim']} is over the kit's largest MIM area of {largest:g} um2")

    say("Making the units with KLayout")
    cells = make_units(sizes)
    measured = measure_units(cells)

    say("Drawing the array")
    frame = array_frame(sizes)
    half = draw_filter(sizes, frame)
    draw_dummies(half, sizes, frame)
    drawing = Drawing()
    drawing.merge(half)
    drawing.merge(half.transformed(2, rename_to_b))
    combiner, combiner_ohms = draw_combiner(frame)
    drawing.merge(combiner)
    draw_ring(drawing, frame)

    # shield the two link levels from each other over the whole array
    ring = frame["inner_x"] - RING + 2.0
    for sign in (1, -1):
        drawing.run("TopMetal2", [(ring, sign * frame["shield"]), (-ring, sign * frame["shield"])], TRACK, "vss")

    say("Checking the drawn units against the schematic")
    placed = {}
    for unit, _, _, device in drawing.instances:
        if device.startswith("XR"):
            placed[device] = (unit, devices[device][2], devices[device][3])
    if len(placed) != 2 * STAGES * 4:
        raise LayoutError(f"{len(placed)} rppd placed, {2 * STAGES * 4} in the schematic")
    check_lengths(placed, measured)
    caps = [device for _, _, _, device in drawing.instances if device.startswith("XC")]
    if sorted(caps) != sorted(name for name in devices if name.startswith("XC")):
        raise LayoutError("the placed caps differ from the schematic's")
    say(f"  {len(placed)} rppd and {len(caps)} cap_cmim match the schematic, "
        f"{sum(1 for *_, device in drawing.instances if device == 'dummy')} dummies")

    broken = report(drawing, stages, combiner_ohms)
    if broken:
        for line in broken:
            say(f"BOUND BROKEN: {line}")
        raise LayoutError(f"{len(broken)} wiring bounds broken, no GDS written")

    write_gds(drawing, cells, gds)
    (x0, y0), (x1, y1) = gdstk.read_gds(str(gds)).top_level()[0].bounding_box()
    say(f"Wrote {gds.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2")
    if png is not None:
        write_picture(gds, png)
        say(f"Wrote {png.relative_to(ROOT)} ({png.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description="Draw the IF polyphase filter array of cells/if_ppf.spice.")
    parser.add_argument("--no-picture", action="store_true", help="skip the PNG")
    arguments = parser.parse_args()
    try:
        build(png=None if arguments.no_picture else PNG)
    except LayoutError as error:
        say(f"FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
