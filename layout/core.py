import argparse
import json
import math
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "layout" / "pcells"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

PAIR_A = ("XA.XM1", "XA.XM2")
PAIR_B = ("XBC.XMB1", "XBC.XMB2")
QUIET = ["vss", "vdd", "en", "tie", "tieb", "iba", "ibb", "ibc", "ibv"]  # no signal swing, so they shield the tracks beside them

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL4_TEXT = (50, 25)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)

# PITCHES AND MARGINS (um)
TRACK = 0.8           # Metal3 and Metal4 lines, 0.3 wide
FINGER_MAX = 6.0      # widest finger before a device is folded
DEVICE_GAP = 1.0      # Activ to Activ inside a row
ROW_MARGIN = 1.5      # tap end to the first device
TAP_HEIGHT = 1.0
TAP_GAP = 0.9         # tap Activ to device Activ
ROW_LENGTH = 230.0
CAP_GAP_X = 4.0
CAP_GAP_Y = 6.0
RING_GAP = 5.5       # below the array, where the plate tabs leave
RING_WIDTH = 5.0
RESISTOR_PITCH = 2.5
SEGMENT_MAX = 55.0


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def microns(text):
    return round(number(text) * 1e6, 4)


def unit_text(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


# NETLIST
def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = {"ports": words[2:], "elements": []}
                subcircuits[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["elements"].append((words[0], nodes[:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, name, prefix="", nets=None):
    nets = nets or {}
    devices = []
    for element, nodes, model, params in subcircuits[name]["elements"]:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], mapped))
            devices += flatten(subcircuits, model, f"{prefix}{element}.", inner)
        else:
            devices.append({"name": prefix + element, "nodes": mapped, "model": model, "params": params})
    return devices


# PCELLS
def pcell(library, name, params):
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    key = re.sub(r"[^\w]", "", key)
    path = CACHE / f"{key}.gds"
    if not path.exists():
        CACHE.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), PCELL_NAME=name,
                           PCELL_PARAMS=json.dumps(params), PCELL_CELL=key, PCELL_OUT=str(path))
        subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).parent / "pcell.py")], env=environment, check=True)
    if key not in library:
        library[key] = gdstk.read_gds(str(path)).cells[0]
    return library[key]


def boxes(cell, layer):
    found = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return sorted({(round(a[0], 3), round(a[1], 3), round(b[0], 3), round(b[1], 3)) for a, b in found})


def extent(cell, layer):
    found = boxes(cell, layer)
    return (min(box[0] for box in found), min(box[1] for box in found),
            max(box[2] for box in found), max(box[3] for box in found))


class Drawing:
    def __init__(self):
        self.library = {}
        self.top = gdstk.Cell("core")

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (x, y)))


# TRANSISTORS
class Unit:
    """One PCell: its fingers' gate nets and the nets of the diffusion strips between them."""

    def __init__(self, kind, width, length, strips, gates):
        self.kind, self.width, self.length = kind, width, length
        self.strips, self.gates = strips, gates


def fingers(width, least=1):
    """Fingers of at most FINGER_MAX, each a whole number of 10 nm."""
    count = max(least, math.ceil(width / FINGER_MAX - 1e-9))
    while abs(width / count * 100 - round(width / count * 100)) > 1e-6:
        count += 1
    return count


def folded(device):
    drain, gate, source, _ = device["nodes"]
    width, length = microns(device["params"]["w"]), microns(device["params"]["l"])
    count = fingers(width, int(device["params"].get("ng", "1")))
    strips = [source if index % 2 == 0 else drain for index in range(count + 1)]
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    return Unit(kind, width, length, strips, [gate] * count)


def pair_slot(first, second):
    """Half of each device of a pair: two fingers on one shared source."""
    width = microns(first["params"]["w"]) / 4
    length = microns(first["params"]["l"])
    if microns(second["params"]["l"]) != length or microns(second["params"]["w"]) / 4 != width:
        raise SystemExit(f"layout: {first['name']} and {second['name']} differ in size, the common centroid needs them equal")
    strips = [first["nodes"][0], first["nodes"][2], second["nodes"][0]]
    return Unit("nmos", 2 * width, length, strips, [first["nodes"][1], second["nodes"][1]])


def dummy(device, ground):
    return Unit("nmos", microns(device["params"]["w"]) / 4, microns(device["params"]["l"]), [ground, ground], [ground])


def draw_unit(drawing, unit, x, y, stubs):
    """Place unit with its Activ at (x, y); gate contacts above; a Via1 on every strip and gate. Returns the Activ width."""
    count = len(unit.gates)
    cell = pcell(drawing.library, unit.kind, {"w": unit_text(unit.width), "l": unit_text(unit.length), "ng": str(count)})
    ax0, ay0, ax1, ay1 = extent(cell, ACTIV)
    dx, dy = x - ax0, y - ay0
    drawing.place(cell, dx, dy)
    top = ay1 + dy

    strips = [box for box in boxes(cell, METAL1) if box[3] - box[1] > 0.9 * (ay1 - ay0)]
    gates = []
    for box in boxes(cell, GATPOLY):
        if not gates or box[0] > gates[-1][2]:
            gates.append(box)
    if len(strips) != count + 1 or len(gates) != count:
        raise SystemExit(f"layout: {unit.kind} PCell with {count} fingers gave {len(strips)} strips and {len(gates)} gates")

    for box, net in zip(strips, unit.strips):
        centre = (box[0] + box[2]) / 2 + dx
        drawing.rect(METAL1, centre - 0.145, top - 0.29, centre + 0.145, top)
        drawing.square(VIA1, centre, top - 0.145, 0.095)
        stubs.append((centre, top - 0.145, net))

    for box, net in zip(gates, unit.gates):
        centre = (box[0] + box[2]) / 2 + dx
        half = max(box[2] - box[0], 0.3) / 2
        drawing.rect(GATPOLY, centre - half, top, centre + half, top + 0.48)
        drawing.square(CONT, centre, top + 0.33, 0.08)
        drawing.rect(METAL1, centre - 0.145, top + 0.2, centre + 0.145, top + 0.8)
        drawing.square(VIA1, centre, top + 0.645, 0.095)
        stubs.append((centre, top + 0.645, net))
    return ax1 - ax0


def draw_row(drawing, units, kind, x0, y0, tie):
    """A tap strip, then the units side by side on it. Returns the stubs and the row's top and right edge."""
    length = 2 * ROW_MARGIN - DEVICE_GAP
    for unit in units:
        cell = pcell(drawing.library, unit.kind, {"w": unit_text(unit.width), "l": unit_text(unit.length), "ng": str(len(unit.gates))})
        ax0, _, ax1, _ = extent(cell, ACTIV)
        length += ax1 - ax0 + DEVICE_GAP
    length = math.ceil(length * 100) / 100

    stubs = []
    tap = pcell(drawing.library, "ntap1" if kind == "pmos" else "ptap1", {"w": unit_text(length), "l": unit_text(TAP_HEIGHT)})
    drawing.place(tap, x0, y0)
    for x in (x0 + 0.5, x0 + length - 0.5):
        drawing.square(VIA1, x, y0 + TAP_HEIGHT / 2, 0.095)
        stubs.append((x, y0 + TAP_HEIGHT / 2, tie))

    x, y, tallest = x0 + ROW_MARGIN, y0 + TAP_HEIGHT + TAP_GAP, 0.0
    for unit in units:
        x += draw_unit(drawing, unit, x, y, stubs) + DEVICE_GAP
        tallest = max(tallest, unit.width / len(unit.gates))
    return stubs, y + tallest + 0.8, x0 + length


def rows_of(units, limit):
    """Units in order, cut into rows of about equal length, none much over limit."""
    sizes = [len(unit.gates) * (unit.length + 0.4) + DEVICE_GAP for unit in units]
    target = sum(sizes) / max(1, math.ceil(sum(sizes) / limit))
    rows, current, length = [], [], 0.0
    for unit, size in zip(units, sizes):
        if current and length + size / 2 > target:
            rows.append(current)
            current, length = [], 0.0
        current.append(unit)
        length += size
    return rows + [current] if current else rows


# PASSIVES
def draw_cap(drawing, side, x, y, top_net, bottom_net, fractions, stubs):
    """A cap_cmim with its MIM at (x, y); tabs below it carry both plates down to Metal4."""
    cell = pcell(drawing.library, "cmim", {"w": unit_text(side), "l": unit_text(side)})
    mx0, my0, _, _ = extent(cell, (36, 0))
    drawing.place(cell, x - mx0, y - my0)

    centre = x + fractions[0] * side
    drawing.rect(TOPMETAL1, centre - 0.82, y - 3.2, centre + 0.82, y + 1.0)
    drawing.square(TOPVIA1, centre, y - 2.57, 0.21)
    drawing.rect(METAL5, centre - 0.5, y - 3.6, centre + 0.5, y - 1.9)
    drawing.square(VIA4, centre, y - 3.355, 0.095)
    stubs.append((centre, y - 3.355, top_net))

    centre = x + fractions[1] * side
    drawing.rect(METAL5, centre - 0.5, y - 3.6, centre + 0.5, y - 0.3)
    drawing.square(VIA4, centre, y - 3.355, 0.095)
    stubs.append((centre, y - 3.355, bottom_net))


def draw_ring(drawing, x0, y0, x1, y1, ground, stubs):
    """Dummy MIM strips around the array (x0, y0, x1, y1), each with its top plate shorted to its bottom plate on ground."""
    inner, width, corner = RING_GAP, RING_WIDTH, 1.5
    left, right = x0 - CAP_GAP_X - width, x1 + CAP_GAP_X + width
    bottom, top = y0 - inner - width, y1 + CAP_GAP_Y + width
    strips = [
        ((left, bottom, right, bottom + width), (0, -1)),
        ((left, top - width, right, top), (0, 1)),
        ((left, bottom + width + corner, left + width, top - width - corner), (-1, 0)),
        ((right - width, bottom + width + corner, right, top - width - corner), (1, 0)),
    ]
    for (sx0, sy0, sx1, sy1), (dx, dy) in strips:
        cell = pcell(drawing.library, "cmim", {"w": unit_text(round(sx1 - sx0, 3)), "l": unit_text(round(sy1 - sy0, 3))})
        mx0, my0, _, _ = extent(cell, (36, 0))
        drawing.place(cell, sx0 - mx0, sy0 - my0)

        # top plate down to the strip's own Metal5, outside the MIM
        cx, cy = (sx0 + sx1) / 2, (sy0 + sy1) / 2
        if dx == 0:
            edge = sy0 if dy < 0 else sy1
            drawing.rect(TOPMETAL1, cx - 0.82, edge - dy * 1.0, cx + 0.82, edge + dy * 3.2)
            drawing.rect(METAL5, cx - 1.0, edge, cx + 1.0, edge + dy * 3.6)
            drawing.square(TOPVIA1, cx, edge + dy * 2.57, 0.21)
        else:
            edge = sx0 if dx < 0 else sx1
            drawing.rect(TOPMETAL1, edge - dx * 1.0, cy - 0.82, edge + dx * 3.2, cy + 0.82)
            drawing.rect(METAL5, edge, cy - 1.0, edge + dx * 3.6, cy + 1.0)
            drawing.square(TOPVIA1, edge + dx * 2.57, cy, 0.21)

    # one Metal5 frame, so the corners join
    drawing.rect(METAL5, left - 0.6, bottom - 0.6, left + width + 0.6, top + 0.6)
    drawing.rect(METAL5, right - width - 0.6, bottom - 0.6, right + 0.6, top + 0.6)
    drawing.rect(METAL5, left - 0.6, bottom - 0.6, right + 0.6, bottom + width + 0.6)
    drawing.rect(METAL5, left - 0.6, top - width - 0.6, right + 0.6, top + 0.6)

    x = left + 2.0
    drawing.rect(METAL5, x - 0.5, bottom - 3.6, x + 0.5, bottom)
    drawing.square(VIA4, x, bottom - 3.355, 0.095)
    stubs.append((x, bottom - 3.355, ground))
    return left - 3.6, bottom - 3.6, right + 3.6, top + 3.6


def draw_resistor(drawing, device, x, y, stubs):
    """Straight rhigh segments side by side, joined in series by Metal1 at alternate ends."""
    length = microns(device["params"]["l"])
    count = 2 * math.ceil(length / SEGMENT_MAX / 2)
    segment = round(length / count * 200) / 200
    cell = pcell(drawing.library, "rhigh", {"w": device["params"]["w"], "l": unit_text(segment), "b": "0"})
    bx0, by0, bx1, _ = extent(cell, (128, 0))
    width = bx1 - bx0
    for index in range(count):
        drawing.place(cell, x + index * RESISTOR_PITCH - bx0, y - by0)
    for index in range(count - 1):
        left = x + index * RESISTOR_PITCH
        if index % 2 == 0:
            drawing.rect(METAL1, left + 0.02, y + segment + 0.15, left + RESISTOR_PITCH + width - 0.02, y + segment + 0.41)
        else:
            drawing.rect(METAL1, left + 0.02, y - 0.41, left + RESISTOR_PITCH + width - 0.02, y - 0.15)

    for index, net in ((0, device["nodes"][0]), (count - 1, device["nodes"][1])):
        centre = x + index * RESISTOR_PITCH + width / 2
        drawing.rect(METAL1, centre - width / 2 + 0.02, y - 1.0, centre + width / 2 - 0.02, y - 0.15)
        drawing.square(VIA1, centre, y - 0.75, 0.095)
        drawing.square(METAL2, centre, y - 0.75, 0.25)
        drawing.square(VIA2, centre, y - 0.75, 0.095)
        drawing.square(METAL3, centre, y - 0.75, 0.25)
        drawing.square(VIA3, centre, y - 0.75, 0.095)
        stubs.append((centre, y - 0.75, net))
    return count * RESISTOR_PITCH


# CHANNELS AND BUS
def track_order(nets):
    """A quiet net between every two signal nets where there are enough.

    vo1 and vo2 go to opposite ends: 85 fF between them moved the extracted phase by 0.4 deg.
    """
    nets = sorted(set(nets))
    quiet = [net for net in nets if net in QUIET]
    signals = sorted((net for net in nets if net not in QUIET), key=lambda net: (net == "vo2", net != "vo1", net))
    order = []
    for net in signals:
        order.append(net)
        if quiet:
            order.append(quiet.pop(0))
    return order + quiet


def main(out, cells):
    subcircuits = read_subcircuits([cells / "core.spice", cells / "fcs_a.spice", cells / "fcs_bc.spice"])
    devices = flatten(subcircuits, "core")
    ports = subcircuits["core"]["ports"]
    by_name = {device["name"]: device for device in devices}
    mos = [device for device in devices if device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    caps = [device for device in devices if device["model"] == "cap_cmim"]
    resistors = [device for device in devices if device["model"] == "rhigh"]
    if len(mos) + len(caps) + len(resistors) != len(devices):
        unknown = {device["model"] for device in devices} - {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh"}
        raise SystemExit(f"layout: no drawing for {', '.join(sorted(unknown))}")

    drawing = Drawing()
    ground = "vss"

    # UNITS
    a1, a2 = (by_name[name] for name in PAIR_A)
    b1, b2 = (by_name[name] for name in PAIR_B)
    centroid = [
        [dummy(a1, ground), pair_slot(a1, a2), pair_slot(b1, b2), pair_slot(b2, b1), pair_slot(a2, a1), dummy(a1, ground)],
        [dummy(a1, ground), pair_slot(b2, b1), pair_slot(a2, a1), pair_slot(a1, a2), pair_slot(b1, b2), dummy(a1, ground)],
    ]
    others = [folded(device) for device in mos if device["name"] not in PAIR_A + PAIR_B]
    nmos = [unit for unit in others if unit.kind == "nmos"]
    pmos = [unit for unit in others if unit.kind == "pmos"]

    # TRANSISTOR ROWS
    # tail sources first, so they land in the top NMOS row under the pairs
    tails = {unit.strips[1] for unit in centroid[0] if len(unit.gates) == 2}
    nmos.sort(key=lambda unit: unit.strips[1] not in tails)
    rows = [("nmos", row, ground) for row in reversed(rows_of(nmos, ROW_LENGTH))]
    rows += [("nmos", row, ground) for row in centroid]
    rows += [("pmos", row, "vdd") for row in rows_of(pmos, ROW_LENGTH)]
    channels, y, right, well = [], 0.0, 0.0, None
    for kind, units, tie in rows:
        stubs, top, edge = draw_row(drawing, units, kind, 0.0, y, tie)
        if kind == "pmos":
            well = (min(well[0], y) if well else y, top, max(well[2], edge) if well else edge)
        nets = track_order(net for _, _, net in stubs)
        base = top + 0.6
        channels.append({"stubs": stubs, "nets": nets, "base": base, "layer": "metal2"})
        y = base + len(nets) * TRACK + 1.2
        right = max(right, edge)
    if well:
        drawing.rect(NWELL, -0.6, well[0] - 0.6, well[2] + 0.6, well[1] + 0.5)

    # PASSIVES
    passive_stubs = []
    order = {"XC1A": (0, 1), "XC2A": (1, 1), "XC2B": (0, 0), "XC1B": (1, 0)}
    main_caps = [device for device in caps if device["name"] in order]
    side = max(microns(device["params"]["w"]) for device in main_caps)
    passive_nets = {net for device in caps + resistors for net in device["nodes"][:2]}
    channel_height = len(passive_nets) * TRACK + 1.2
    x_caps = CAP_GAP_X + RING_WIDTH + 4.0
    y_caps = y + channel_height + 5.0 + RING_GAP + RING_WIDTH + 4.0
    for device in main_caps:
        column, row = order[device["name"]]
        fractions = (0.15, 0.35) if row == 0 else (0.6, 0.85)
        size = microns(device["params"]["w"])
        draw_cap(drawing, size, x_caps + column * (side + CAP_GAP_X), y_caps + row * (side + CAP_GAP_Y),
                 device["nodes"][0], device["nodes"][1], fractions, passive_stubs)
    ring = draw_ring(drawing, x_caps, y_caps, x_caps + 2 * side + CAP_GAP_X, y_caps + 2 * side + CAP_GAP_Y, ground, passive_stubs)
    x = ring[2] + 6.0
    for device in resistors:
        x += draw_resistor(drawing, device, x, y_caps, passive_stubs) + 6.0
    for device in caps:
        if device in main_caps:
            continue
        size = microns(device["params"]["w"])
        draw_cap(drawing, size, x, y_caps, device["nodes"][0], device["nodes"][1], (0.25, 0.75), passive_stubs)
        x += size + 6.0
    right = max(right, x)
    channels.append({"stubs": passive_stubs, "nets": track_order(net for _, _, net in passive_stubs), "base": y + 0.6, "layer": "metal4"})

    # TRACKS
    for channel in channels:
        channel["tracks"] = {net: channel["base"] + 0.4 + index * TRACK for index, net in enumerate(channel["nets"])}
    spans = {}
    for channel in channels:
        for net, track in channel["tracks"].items():
            spans.setdefault(net, []).append(track)

    # PORT BUS AT THE RIGHT EDGE, LOCAL TRUNKS FOR THE OTHER NETS
    trunk_x = {net: right + 2.0 + index * TRACK for index, net in enumerate(track_order(ports))}
    taken = [(x, min(spans.get(net, [0.0])) - 0.5, max(spans.get(net, [0.0])) + 0.5) for net, x in trunk_x.items()]
    taken += [(x, channels[-1]["tracks"][net], start) for x, start, net in passive_stubs]
    for net in sorted(spans, key=lambda net: -len(spans[net])):
        if net in trunk_x or len(spans[net]) < 2:
            continue
        low, high = min(spans[net]) - 0.5, max(spans[net]) + 0.5
        xs = sorted(x for channel in channels for x, _, name in channel["stubs"] if name == net)
        centre = xs[len(xs) // 2]
        for step in range(400):
            x = centre + (step + 1) // 2 * TRACK * (1 if step % 2 else -1)
            if x > 0 and not any(abs(x - ox) < TRACK - 1e-6 and low < max(oy0, oy1) and min(oy0, oy1) < high for ox, oy0, oy1 in taken):
                break
        else:
            raise SystemExit(f"layout: no room for the trunk of {net}")
        trunk_x[net] = x
        taken.append((x, low, high))

    # WIRES
    for channel in channels:
        for net, track in channel["tracks"].items():
            xs = [x for x, _, name in channel["stubs"] if name == net]
            for x, start, name in channel["stubs"]:
                if name != net:
                    continue
                if channel["layer"] == "metal2":
                    drawing.rect(METAL2, x - 0.1, start - 0.145, x + 0.1, track + 0.145)
                    drawing.square(VIA2, x, track, 0.095)
                else:
                    drawing.rect(METAL4, x - 0.15, track - 0.15, x + 0.15, start + 0.15)
                    drawing.square(VIA3, x, track, 0.095)
            if net in trunk_x:
                xs.append(trunk_x[net])
                drawing.square(VIA3, trunk_x[net], track, 0.095)
            drawing.rect(METAL3, min(xs) - 0.15, track - 0.15, max(max(xs), min(xs) + 0.5) + 0.15, track + 0.15)

    for net, x in trunk_x.items():
        if net not in spans:
            raise SystemExit(f"layout: port {net} reaches no device")
        low, high = min(spans[net]), max(spans[net])
        drawing.rect(METAL4, x - 0.15, low - 0.15, x + 0.15, max(high, low + 1.0) + 0.15)
        if net in ports:
            drawing.top.add(gdstk.Label(net, (x, low), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))

    # WRITE
    library = gdstk.Library("cirquad", unit=1e-6, precision=5e-9)
    for cell in drawing.library.values():
        library.add(cell)
    library.add(drawing.top)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, {len(devices)} devices, written to {out}")


if __name__ == "__main__":
    arguments = argparse.ArgumentParser(description="Draw the cirquad core from its schematic.")
    arguments.add_argument("out", nargs="?", default=str(ROOT / "build" / "gds" / "core.gds"))
    arguments.add_argument("--cells", type=Path, default=ROOT / "cells", help="folder of core.spice, fcs_a.spice and fcs_bc.spice")
    options = arguments.parse_args()
    main(options.out, options.cells)
