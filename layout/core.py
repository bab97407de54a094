import math
import os
import re
import sys

import pya

SCHEMATIC = "build/core/core.spice"

# placement: group, row (bottom first), units in order
# A device named n times is split into n equal units, and "-" is a dummy gate.
# Names are block.device, block being the core's instance without its x.
MIRROR_ORDER = ("M2 M2 M2 M5 M2 M2 M6 M2 M2 M9 M2 M2 M2 M7 "
                "M2 M2 M2 M9 M2 M2 M6 M2 M2 M5 M2 M2 M2").split()

# The second stage and its output inverter sit together in row 6, so that out2 stays short:
# spread over the matched rows, it carried 85 fF of wiring, which lagged the trip on the trip
# bench's 2 mV/us rail ramps by about 1 us.
GROUPS = [
    ("filter", 0, "mirror: C1a C1b C1c C1d"),
    ("nlogic", 0, "mirror: M19 M8 M12 M14 M18 M20 cmp: MNIBOFF MNEN MNCALB MNTAP MNCAL "
                  "MNOKa MNOKb MNOKc MNOFF4 MNOFF5 MNOFF6 MNOFF7 MNT0 MNT1 MNT2 MNT3 MNT4 MNHAa MNHAb "
                  "MNHBa MNHBb MNHON MNMONB MNBOKa MNBOKb MNTOFF MNRTOFF MNBTOFF MNGEN MNLOW"),
    ("plogic", 1, "mirror: M1 M21 M13 M17 cmp: MPIB MPOFF MPEN MPCALB MPOKa MPOKb MPOKc MPT0 "
                  "MPT1 MPT2 MPT3 MPT4 MPHAa MPHAb MPHBa MPHBb MPHON MPMSW MPMOFF MPMONB MPBOKa "
                  "MPBOKb MPGOOD MPLOW"),
    ("sources", 2, "mirror: M16 cmp: MPREF MPTAIL MPSTEP MPRTAIL MPMON MPBTAIL MPBHALF"),
    ("pair", 2, "cmp: - MPINR MPINT MPINT MPINR -"),
    ("replica", 2, "cmp: - MPRA MPRB MPRB MPRA -"),
    ("bias_in", 2, "cmp: MPBIN"),
    ("res", 3, "mirror: R1 cmp: R1"),
    ("gate_filter", 5, "mirror: C2"),
    ("loads", 4, "mirror: M3 M22 cmp: MNLDR MNLDT MNHDUM MNSTEP MNRA MNRB MNBD MNBM"),
    ("long_n", 5, "cmp: MNDIOR MNDIOT MNGOOD"),
    ("timer", 7, "mirror: C3"),
    ("dac", 6, "cmp: - MNU4 MNU3 MNU2 MNU1 MNU0 MNU1 MNU2 MNU3 MNU4 -"),
    ("switches", 6, "cmp: MNEQ MNOFF1 MNOFF2 MNS0R MNS0T MNS1R MNS1T MNS2R MNS2T MNS3R MNS3T MNS4R "
                    "MNS4T MNUFC MNUFD MNHSW MNHSD"),
    ("second_n", 6, "cmp: MNCS2 MNCS2D MNOUT MNOFF3 MNU2ND"),
    ("second_p", 6, "cmp: MPLD2 MPOUT"),
    ("dac", 7, "cmp: - MNU4 MNU3 MNU2 MNUFIX MNU2 MNU3 MNU4 -"),
    ("sink", 8, "cmp: - MNSTEPREF MNHYS -"),
    ("sink", 9, "cmp: - MNHYS MNSTEPREF -"),
    ("mirror", 10, "mirror: - " + " ".join(MIRROR_ORDER) + " -"),
    ("long_p", 11, "mirror: " + " ".join(f"M10_{k}" for k in range(1, 10)) + " cmp: MPBPU"),
]

# stage outputs, mirror gates, and the timer and sense nodes that swing beside gf, kept a free track from other wires
QUIET = {"cmp.d1", "cmp.o1", "cmp.out2", "nb", "mirror.gf", "mirror.t", "mirror.sense"}
NEAR = {"cmp.out2", "cmp.o1", "cmp.d1"}

MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "cap_cmim": "cmim", "rppd": "rppd", "rhigh": "rhigh"}
ROLES = {"nmos": "dgsb", "pmos": "dgsb", "cmim": "pm", "rppd": "pmb", "rhigh": "pmb"}

LIBRARY = "SG13_dev"
CELLS = {"nmos": "nmosHV", "pmos": "pmosHV", "rppd": "rppd", "rhigh": "rhigh", "cmim": "cmim"}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "nwell": (31, 0), "tgo": (44, 0), "metal3_pin": (30, 2),
    "metal3_text": (30, 25),
}

# grid of wires and rows, um
PITCH = 0.6
WIRE = 0.3
VIA = 0.19
UNIT_GAP = 0.8
GROUP_GAP = 5.0
ROW_GAP = 1.0
SIDE_GAP = 6.0
CAP_GAP = 0.4


def parse_value(text):
    scale = {"u": 1.0, "n": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def load_library():
    if pya.Library.library_by_name(LIBRARY) is None:
        root = os.path.join(os.environ["KLAYOUT_PATH"], "python")
        sys.path.append(root)
        sys.path.append(os.path.join(root, "pycell4klayout-api", "source", "python"))
        import sg13g2_pycell_lib  # noqa: F401


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, layer, x, y):
        self.square(layer, x, y, VIA)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(pya.DText(name, x, y))


class Unit:
    """One PCell instance: a device or one of its equal parts."""

    def __init__(self, layout, device, count):
        self.device = device
        self.kind = device["kind"]
        w = device["w"] / count
        ng = max(device["ng"] // count, 1)
        params = {"w": f"{w:.3f}u", "l": f"{device['l']:.3f}u"}
        if self.kind in ("nmos", "pmos"):
            params["ng"] = str(ng)
        if self.kind in ("rppd", "rhigh"):
            params["b"] = str(device["bends"])
        self.cell = layout.create_cell(CELLS[self.kind], LIBRARY, params)
        self.trans = pya.DTrans()
        if self.kind in ("rppd", "rhigh"):
            self.trans = pya.DTrans(pya.DTrans.R270)
        self.shapes = {}
        for name in ("activ", "poly", "metal1"):
            index = layout.layer(*LAYERS[name])
            boxes = [self.trans * s.dbox for s in self.cell.each_shape(index) if s.is_box()]
            self.shapes[name] = sorted(boxes, key=lambda b: (b.left, b.bottom))
        body = self.trans * self.cell.dbbox()
        if self.kind in ("nmos", "pmos"):
            body = self.shapes["activ"][0]
            for b in self.shapes["activ"]:
                body = body + b
        self.origin = pya.DVector(-body.left, -body.bottom)
        self.width = body.width()
        self.height = body.height()


def read_subcircuits(path):
    text = re.sub(r"\n\+", " ", open(path).read())
    subcircuits = {}
    body = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            body = subcircuits[words[1]] = {"ports": words[2:], "items": []}
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None and words[0][0] in "XxRrCcMm":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            body["items"].append((words[0], nodes[:-1], nodes[-1], params))
    return subcircuits


def read_tables(path=SCHEMATIC):
    """Devices of the flattened core, each terminal's net, and the core's ports."""
    subcircuits = read_subcircuits(path)
    core = subcircuits["core"]
    devices = {}
    terminals = {}
    for instance, nodes, block, _ in core["items"]:
        prefix = instance[1:].lower()
        mapping = dict(zip(subcircuits[block]["ports"], nodes))
        for name, pins, model, params in subcircuits[block]["items"]:
            kind = MODELS[model]
            full = f"{prefix}.{name[1:]}"
            devices[full] = {"name": full, "kind": kind, "w": parse_value(params["w"]),
                             "l": parse_value(params["l"]), "ng": int(params.get("ng", 1)),
                             "bends": int(params.get("b", 0))}
            for role, pin in zip(ROLES[kind], pins):
                terminals[(full, role)] = mapping.get(pin, f"{prefix}.{pin}")
    return devices, terminals, core["ports"]


def expand(devices, terminals):
    """Rows of (group, well, names in order), and the number of parts of each device."""
    rows = {}
    placed = {}
    for group, row, order in GROUPS:
        names = []
        for word in order.split():
            if word.endswith(":"):
                block = word[:-1]
            else:
                names.append(word if word == "-" else f"{block}.{word}")
        for name in names:
            if name != "-":
                if name not in devices:
                    raise SystemExit(f"{name} is not in the schematic")
                placed[name] = placed.get(name, 0) + 1
        bulks = {terminals[(n, "b")] for n in names if n != "-" and devices[n]["kind"] == "pmos"}
        if len(bulks) > 1:
            raise SystemExit(f"{group}: wells {' '.join(sorted(bulks))} in one group")
        well = bulks.pop() if bulks else ""
        rows.setdefault(row, []).append((group, well, names))
    missing = set(devices) - set(placed)
    if missing:
        raise SystemExit(f"not placed: {' '.join(sorted(missing))}")
    for name, device in devices.items():
        if device["kind"] == "nmos" and terminals[(name, "b")] != "vss":
            raise SystemExit(f"{name}: bulk off vss")
        count = placed[name]
        if count > 1 and device["ng"] % count and device["ng"] != 1:
            raise SystemExit(f"{name}: {device['ng']} fingers do not split into {count} units")
    return [rows[k] for k in sorted(rows)], placed


class Channel:
    def __init__(self):
        self.stubs = []      # (net, x, y of the via to metal 2)
        self.nets = []
        self.y = {}

    def add(self, net, x, y):
        self.stubs.append((net, x, y))
        if net not in self.nets:
            self.nets.append(net)

    def need(self, net):
        if net not in self.nets:
            self.nets.append(net)


def stack(nets):
    """Track slots of a channel, with a free slot on each side of a quiet net.

    The comparator's high-impedance nodes take the tracks nearest the devices, for short stubs.
    """
    slots = {}
    i = 0
    nets = [n for n in nets if n in NEAR] + [n for n in nets if n not in NEAR]
    for k, net in enumerate(nets):
        if k and (net in QUIET or nets[k - 1] in QUIET):
            i += 1
        slots[net] = i
        i += 1
    return slots, i


def build(path):
    load_library()
    devices, terminals, ports = read_tables()
    rows, split = expand(devices, terminals)

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("core")
    draw = Drawing(layout, top)

    # units of every row, x relative to the row start
    side = []
    row_items = []
    for index, groups in enumerate(rows):
        items = []
        x = 0.0
        for group, well, names in groups:
            kinds = {devices[n]["kind"] for n in names if n != "-"}
            if kinds == {"cmim"}:
                side.append((index, [Unit(layout, devices[n], 1) for n in names]))
                continue
            if x > 0:
                x += GROUP_GAP
            start = x
            units = []
            for name in names:
                if name == "-":
                    units.append(None)
                    continue
                units.append(Unit(layout, devices[name], split[name]))
            for i, unit in enumerate(units):
                if unit is None:
                    neighbour = units[i + 1] if i + 1 < len(units) else units[i - 1]
                    units[i] = ("dummy", neighbour)
            placed = []
            for unit in units:
                if isinstance(unit, tuple):
                    length = unit[1].device["l"]
                    placed.append(("dummy", x, unit[1]))
                    x += length + UNIT_GAP
                else:
                    placed.append(("unit", x, unit))
                    x += unit.width + UNIT_GAP
            x -= UNIT_GAP
            items.append({"group": group, "well": well, "kind": kinds.pop(), "start": start,
                          "end": x, "units": placed})
        if not items:
            raise SystemExit(f"row {index} holds capacitors alone: give them a row with devices")
        row_items.append(items)

    # terminals per row: gates up, sources, drains, taps and resistor ends down
    row_data = []
    for items in row_items:
        height = max((u.height for g in items for k, _, u in g["units"] if k == "unit"), default=0)
        up, down = Channel(), Channel()
        for g in items:
            if g["kind"] in ("nmos", "rppd", "rhigh"):
                down.need("vss")
            else:
                down.need(g["well"])
            for k, x, unit in g["units"]:
                if k != "unit":
                    continue
                name = unit.device["name"]
                if unit.kind in ("nmos", "pmos"):
                    up.need(terminals[(name, "g")])
                    for i, _ in enumerate(unit.shapes["metal1"]):
                        down.need(terminals[(name, "s" if i % 2 == 0 else "d")])
                else:
                    for role in ("p", "m"):
                        down.need(terminals[(name, role)])
        row_data.append({"items": items, "height": height, "up": up, "down": down})

    # the side capacitors join the lowest rows' channels
    for index, units in side:
        for role in ("p", "m"):
            for unit in units:
                row_data[index]["down"].need(terminals[(unit.device["name"], role)])

    # side column of capacitor arrays, each under one plate pair
    arrays = {}
    for index, units in side:
        columns = math.ceil(math.sqrt(len(units)))
        size = max(max(u.width, u.height) for u in units)
        step = size + CAP_GAP
        width = columns * step - CAP_GAP
        height = math.ceil(len(units) / columns) * step - CAP_GAP
        arrays.setdefault(index, []).append((units, columns, step, width, height))
    side_width = max((a[3] + 4.5 for group in arrays.values() for a in group), default=0.0)
    x_beside = side_width + SIDE_GAP
    widest = max(max(g["end"] for g in data["items"]) for data in row_data)

    # rows bottom up: source channel, taps, devices, gate bars, gate channel
    # A row too long to sit beside the side column starts above it.
    side_top = -1e9
    m4_blocked = []
    y = 0.0
    for index, data in enumerate(row_data):
        length = max(g["end"] for g in data["items"])
        if y < side_top and x_beside + length > widest:
            y = side_top
        slots_down, n_down = stack(data["down"].nets)
        slots_up, n_up = stack(data["up"].nets)
        data["low"] = y
        data["y0"] = y + n_down * PITCH + 2.3
        for net, i in slots_down.items():
            data["down"].y[net] = data["y0"] - 2.3 - i * PITCH
        top_device = data["y0"] + data["height"]
        for net, i in slots_up.items():
            data["up"].y[net] = top_device + 1.5 + i * PITCH
        y = top_device + 1.5 + n_up * PITCH + ROW_GAP
        for array in arrays.get(index, []):
            box = place_array(draw, top, array, data["down"], terminals, side_top)
            m4_blocked.append(box)
            side_top = box.top + 4.0
        data["x0"] = x_beside if data["low"] < side_top else 0.0
        draw_row(draw, top, data, terminals, data["x0"])

    # tracks and trunks
    channels = [c for d in row_data for c in (d["down"], d["up"])]
    draw_wires(draw, channels, m4_blocked, ports)

    layout.write(path)
    return layout


def place_array(draw, top, array, channel, terminals, side_top):
    units, columns, step, width, height = array
    names = [u.device["name"] for u in units]
    net_p, = {terminals[(n, "p")] for n in names}
    net_m, = {terminals[(n, "m")] for n in names}
    y_m = channel.y[net_m]
    y_p = channel.y[net_p]
    bottom = min(y_m, y_p) - 2.0
    if bottom < side_top:
        raise SystemExit(f"{names[0]}: overlaps the capacitors below, so join a higher row")
    for i, unit in enumerate(units):
        offset = pya.DVector(i % columns * step, bottom + i // columns * step) + unit.origin
        top.insert(pya.DCellInstArray(unit.cell.cell_index(), pya.DTrans(offset)))
    box = pya.DBox(0, bottom, width, bottom + height)
    if max(y_m, y_p) > box.top - 1:
        raise SystemExit(f"{names[0]}: its channel is outside the plate")
    draw.box("metal5", box.left, box.bottom, box.right, box.top)
    draw.box("topmetal1", box.left + 0.56, box.bottom + 0.56, box.right - 0.56, box.top - 0.56)

    # bottom plate on metal 5, top plate from top metal 1 down at the channel
    x_bottom = box.right + 1.0
    x_top = box.right + 3.0
    draw.box("metal5", box.right - 1.0, y_m - 0.3, x_bottom + 0.3, y_m + 0.3)
    draw.via("via4", x_bottom, y_m)
    draw.square("metal4", x_bottom, y_m, 0.4)
    draw.via("via3", x_bottom, y_m)
    channel.add(net_m, x_bottom, None)
    draw.box("topmetal1", box.right - 3.0, y_p - 0.9, x_top + 0.9, y_p + 0.9)
    draw.square("topvia1", x_top, y_p, 0.42)
    draw.square("metal5", x_top, y_p, 1.2)
    draw.via("via4", x_top, y_p)
    draw.square("metal4", x_top, y_p, 0.4)
    draw.via("via3", x_top, y_p)
    channel.add(net_p, x_top, None)
    return pya.DBox(box.left - 1, box.bottom - 1, x_top + 1.5, box.top + 1)


def draw_row(draw, top, data, terminals, x0):
    y0 = data["y0"]
    height = data["height"]
    bar = y0 + height + 0.3
    up, down = data["up"], data["down"]
    for g in data["items"]:
        left = x0 + g["start"]
        right = x0 + g["end"]
        mos = g["kind"] in ("nmos", "pmos")

        # well or substrate tie along the group
        tie = g["well"] if g["kind"] == "pmos" else "vss"
        draw.box("activ", left - 1.5, y0 - 1.6, right + 0.3, y0 - 1.24)
        draw.box("metal1", left - 1.45, y0 - 1.55, right + 0.25, y0 - 1.29)
        x = left - 1.3
        while x < right + 0.1:
            draw.square("cont", x, y0 - 1.42, 0.16)
            x += 0.6
        draw.box("metal1", left - 1.45, y0 - 1.6, left - 1.15, y0 - 1.24)
        draw.via("via1", left - 1.3, y0 - 1.42)
        down.add(tie, left - 1.3, y0 - 1.42)
        if g["kind"] == "pmos":
            draw.box("nwell", left - 1.9, y0 - 2.0, right + 0.7, bar + 0.9)
            draw.box("psd", left - 0.3, y0 - 0.4, right + 0.3, bar + 0.6)
        else:
            draw.box("psd", left - 1.6, y0 - 1.7, right + 0.4, y0 - 1.14)
        if mos:
            draw.box("tgo", left - 0.7, y0 - 0.62, right + 0.7, bar + 0.8)

        for kind, x, unit in g["units"]:
            x = x0 + x
            if kind == "dummy":
                length = unit.device["l"]
                finger = unit.device["w"] / unit.device["ng"]
                # dummy gate held off by the tie below
                xc = round(x + length / 2, 3)
                draw.box("poly", x, y0 - 1.0, x + length, y0 + finger + 0.18)
                draw.square("cont", xc, y0 - 0.82, 0.16)
                draw.box("metal1", xc - 0.15, y0 - 1.3, xc + 0.15, y0 - 0.65)
                continue
            offset = pya.DVector(x, y0) + unit.origin
            top.insert(pya.DCellInstArray(unit.cell.cell_index(), pya.DTrans(offset) * unit.trans))
            name = unit.device["name"]
            if unit.kind in ("rppd", "rhigh"):
                ends = [end.center() + offset for end in unit.shapes["metal1"]]
                for role, c in zip(("p", "m"), ends):
                    draw.via("via1", c.x, c.y)
                    draw.box("metal1", c.x - 0.15, c.y - 0.2, c.x + 0.15, c.y + 0.2)
                    x = c.x

                    # a bent resistor's far end jogs aside, clear of the near end's stub
                    if any(abs(e.x - c.x) < 1.0 and e.y < c.y for e in ends):
                        x = c.x - 1.0
                        draw.box("metal2", x - WIRE / 2, c.y - WIRE / 2, c.x + WIRE / 2, c.y + WIRE / 2)
                    down.add(terminals[(name, role)], x, c.y)
                continue

            # gate bar with one contact
            fingers = [b.moved(offset) for b in unit.shapes["poly"]]
            for f in fingers:
                draw.box("poly", f.left, f.top - 0.01, f.right, bar)
            gx0, gx1 = fingers[0].left, fingers[-1].right
            draw.box("poly", gx0, bar, gx1, bar + 0.4)
            xc = round((gx0 + gx1) / 2, 3)
            draw.square("cont", xc, bar + 0.2, 0.16)
            draw.box("metal1", xc - 0.15, bar, xc + 0.15, bar + 0.4)
            draw.via("via1", xc, bar + 0.2)
            up.add(terminals[(name, "g")], xc, bar + 0.2)

            # source and drain stripes down to pads
            for i, stripe in enumerate(unit.shapes["metal1"]):
                s = stripe.moved(offset)
                xs = round(s.center().x, 3)
                draw.box("metal1", s.left, y0 - 0.7, s.right, s.bottom + 0.01)
                draw.box("metal1", xs - 0.15, y0 - 0.7, xs + 0.15, y0 - 0.4)
                draw.via("via1", xs, y0 - 0.55)
                down.add(terminals[(name, "s" if i % 2 == 0 else "d")], xs, y0 - 0.55)


def draw_wires(draw, channels, m4_blocked, ports):
    # metal 2 stubs from the pads, metal 3 tracks
    spans = {}
    for channel in channels:
        for net, x, y in channel.stubs:
            yt = channel.y[net]
            if y is not None:
                draw.box("metal2", x - WIRE / 2, min(y, yt) - 0.15, x + WIRE / 2, max(y, yt) + 0.15)
                draw.via("via2", x, yt)
            spans.setdefault((id(channel), net), []).append(x)

    # one metal 4 trunk a net, near the middle of its pads, joins its channels
    used = {}
    for channel in channels:
        for net in channel.nets:
            used.setdefault(net, []).append(channel)
    trunks = []
    for net, chans in sorted(used.items(), key=lambda item: -len(item[1])):
        if len(chans) < 2:
            continue
        xs = sorted(x for c in chans for x in spans.get((id(c), net), []))
        ys = [c.y[net] for c in chans]
        lo, hi = min(ys) - 0.15, max(ys) + 0.15
        pref = round(xs[len(xs) // 2] / PITCH) * PITCH
        for k in range(2000):
            x = pref + (k + 1) // 2 * PITCH * (1 if k % 2 else -1)
            box = pya.DBox(x - WIRE / 2, lo, x + WIRE / 2, hi)
            clear = 0.3 + (PITCH if net in QUIET else 0.0)
            if all(not box.enlarged(clear + PITCH * q, clear).overlaps(b)
                   for b, q in trunks + [(b, False) for b in m4_blocked]):
                break
        else:
            raise SystemExit(f"no room for the trunk of {net}")
        trunks.append((box, net in QUIET))
        draw.box("metal4", box.left, box.bottom, box.right, box.top)
        for c in chans:
            draw.via("via3", x, c.y[net])
            spans.setdefault((id(c), net), []).append(x)

    labelled = set()
    for channel in channels:
        for net in channel.nets:
            xs = spans.get((id(channel), net), [])
            if not xs:
                continue
            yt = channel.y[net]
            x0, x1 = min(xs) - 0.15, max(xs) + 0.15
            if x1 - x0 < 1.0:
                x1 = x0 + 1.0
            draw.box("metal3", x0, yt - WIRE / 2, x1, yt + WIRE / 2)
            if net in ports and net not in labelled:
                labelled.add(net)
                draw.box("metal3_pin", x0, yt - WIRE / 2, x0 + 1.0, yt + WIRE / 2)
                draw.text("metal3_text", net, x0 + 0.5, yt)
    missing = set(ports) - labelled
    if missing:
        raise SystemExit(f"ports with no track: {' '.join(sorted(missing))}")


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 900)


if __name__ == "__main__":
    args = sys.argv[1:]
    if args[:1] == ["--png"]:
        picture(args[2], args[1])
    else:
        target = args[0] if args else "build/layout/core.gds"
        os.makedirs(os.path.dirname(target), exist_ok=True)
        build(target)
