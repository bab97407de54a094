import math
import os
import sys

import pya

# devices: name, kind, w, l, fingers, placement group
DEVICES = """
XM1         pmos  2u     0.45u  1   plogic
XC1         cmim  57.5u  57.5u  1   filter
XC2         cmim  57.5u  57.5u  1   filter
XC3         cmim  57.5u  57.5u  1   filter
XC4         cmim  57.5u  57.5u  1   filter
XM2         nmos  20u    8u     20  mirror
XM3         nmos  4u     1u     2   loads
XM4         pmos  1u     0.45u  1   plogic
XM5         nmos  2u     8u     2   mirror
XM6         nmos  2u     8u     2   mirror
XM7         nmos  1u     8u     1   mirror
XM8         nmos  0.5u   0.45u  1   nlogic
XM9         nmos  2u     8u     2   mirror
XM10        pmos  0.15u  100u   1   long_p
XM11        pmos  0.5u   0.45u  1   plogic
XM12        nmos  0.5u   0.45u  1   nlogic
XM13        pmos  1u     0.45u  1   plogic
XM14        nmos  0.5u   0.45u  1   nlogic
XM15        pmos  1u     0.45u  1   plogic
XM16        pmos  4u     2u     1   sources
XM17        pmos  1u     0.45u  1   plogic
XM18        nmos  0.5u   0.45u  1   nlogic
XMPREF      pmos  2u     4u     1   sources
XMPIB       pmos  2u     0.45u  1   plogic
XMPOFF      pmos  0.5u   0.45u  1   plogic
XMNIBOFF    nmos  0.5u   0.45u  1   nlogic
XMPEN       pmos  1u     0.45u  1   plogic
XMNEN       nmos  0.5u   0.45u  1   nlogic
XMPTAIL     pmos  8u     4u     4   sources
XMPINR      pmos  16u    2u     1   pair
XMPINT      pmos  16u    2u     1   pair
XMNLDR      nmos  1u     8u     1   loads
XMNLDT      nmos  1u     8u     1   loads
XMNDIOR     nmos  0.3u   40u    1   diodes
XMNDIOT     nmos  0.3u   40u    1   diodes
XMNEQ       nmos  0.5u   0.45u  1   switches
XMNOFF1     nmos  0.5u   0.45u  1   switches
XMNOFF2     nmos  0.5u   0.45u  1   switches
XMPCALB     pmos  1u     0.45u  1   plogic
XMNCALB     nmos  0.5u   0.45u  1   nlogic
XMNTAP      nmos  1u     0.45u  1   nlogic
XMPTAP      pmos  1u     0.45u  1   plogic
XMNCAL      nmos  1u     0.45u  1   nlogic
XMPCAL      pmos  1u     0.45u  1   plogic
XMPLD2      pmos  4u     4u     2   sources
XMNCS2      nmos  1u     8u     1   loads
XMNCS2D     nmos  0.3u   40u    1   diodes
XMNU2ND     nmos  8u     4u     16  sink
XMNOFF3     nmos  0.5u   0.45u  1   nlogic
XMPOUT      pmos  1u     0.45u  1   plogic
XMNOUT      nmos  0.5u   0.45u  1   nlogic
XMPOKa      pmos  2u     0.45u  1   plogic
XMPOKb      pmos  2u     0.45u  1   plogic
XMNOKa      nmos  0.5u   0.45u  1   nlogic
XMNOKb      nmos  0.5u   0.45u  1   nlogic
XMPSTEP     pmos  1u     4u     1   sources
XR1         rppd  0.5u   138u   1   res
XMNSTEP     nmos  1u     8u     1   loads
XMNOFF4     nmos  0.5u   0.45u  1   nlogic
XMPRTAIL    pmos  4u     4u     2   sources
XMPRA       pmos  8u     2u     1   replica
XMPRB       pmos  8u     2u     1   replica
XMNRA       nmos  1u     8u     1   loads
XMNRB       nmos  1u     8u     1   loads
XMNSTEPREF  nmos  18u    4u     36  sink
XMNOFF5     nmos  0.5u   0.45u  1   nlogic
XMNOFF6     nmos  0.5u   0.45u  1   nlogic
XMPT0       pmos  1u     0.45u  1   plogic
XMNT0       nmos  0.5u   0.45u  1   nlogic
XMPT1       pmos  1u     0.45u  1   plogic
XMNT1       nmos  0.5u   0.45u  1   nlogic
XMPT2       pmos  1u     0.45u  1   plogic
XMNT2       nmos  0.5u   0.45u  1   nlogic
XMPT3       pmos  1u     0.45u  1   plogic
XMNT3       nmos  0.5u   0.45u  1   nlogic
XMPT4       pmos  1u     0.45u  1   plogic
XMNT4       nmos  0.5u   0.45u  1   nlogic
XMNU0       nmos  0.5u   4u     1   dac
XMNS0R      nmos  0.5u   0.45u  1   switches
XMNS0T      nmos  0.5u   0.45u  1   switches
XMNU1       nmos  1u     4u     2   dac
XMNS1R      nmos  0.5u   0.45u  1   switches
XMNS1T      nmos  0.5u   0.45u  1   switches
XMNU2       nmos  2u     4u     4   dac
XMNS2R      nmos  0.5u   0.45u  1   switches
XMNS2T      nmos  0.5u   0.45u  1   switches
XMNU3       nmos  4u     4u     8   dac
XMNS3R      nmos  0.5u   0.45u  1   switches
XMNS3T      nmos  0.5u   0.45u  1   switches
XMNU4       nmos  8u     4u     16  dac
XMNS4R      nmos  0.5u   0.45u  1   switches
XMNS4T      nmos  0.5u   0.45u  1   switches
XMNUFIX     nmos  0.5u   4u     1   dac
XMNHYS      nmos  17u    4u     34  sink
XMNHSW      nmos  0.5u   0.45u  1   switches
XMPHAa      pmos  1u     0.45u  1   plogic
XMPHAb      pmos  1u     0.45u  1   plogic
XMNHAa      nmos  1u     0.45u  1   nlogic
XMNHAb      nmos  1u     0.45u  1   nlogic
XMPHBa      pmos  1u     0.45u  1   plogic
XMPHBb      pmos  1u     0.45u  1   plogic
XMNHBa      nmos  1u     0.45u  1   nlogic
XMNHBb      nmos  1u     0.45u  1   nlogic
XMPHON      pmos  1u     0.45u  1   plogic
XMNHON      nmos  0.5u   0.45u  1   nlogic
XMPMON      pmos  8u     4u     4   sources
XMPMSW      pmos  2u     0.45u  1   plogic
XMPMOFF     pmos  0.5u   0.45u  1   plogic
XMPMONB     pmos  1u     0.45u  1   plogic
XMNMONB     nmos  0.5u   0.45u  1   nlogic
XMPBTAIL    pmos  1u     4u     1   sources
XMPBIN      pmos  0.3u   4u     1   bias_in
XMNBD       nmos  1u     8u     1   loads
XMNBM       nmos  1u     8u     1   loads
XMPBHALF    pmos  0.4u   4u     1   sources
XMPBPU      pmos  0.3u   100u   1   long_p
XMNOFF7     nmos  0.5u   0.45u  1   nlogic
XMPBOKa     pmos  2u     0.45u  1   plogic
XMPBOKb     pmos  2u     0.45u  1   plogic
XMNBOKa     nmos  0.5u   0.45u  1   nlogic
XMNBOKb     nmos  0.5u   0.45u  1   nlogic
"""

# nets: every terminal but the bulk, which the group's well or the substrate sets
NETS = {
    "x": "XM1.d XC1.p XC2.p XC3.p XC4.p XM2.d XM3.g XM16.d",
    "en_b_mirror": "XM1.g XM4.g XM8.g XM11.g XM12.g XM15.g XM17.d XM18.d",
    "iref": "XM1.s",
    "vss": (
        "XC1.m XC2.m XC3.m XC4.m XM2.s XM5.s XM6.s XM7.s XM8.s XM9.s XM10.g XM12.s XM14.s XM18.s XMNIBOFF.s XMNEN.s "
        "XMNLDR.s XMNLDT.s XMNDIOR.s XMNDIOT.s XMNOFF1.s XMNOFF2.s XMNCALB.s XMNCS2.s XMNCS2D.s "
        "XMNU2ND.s XMNOFF3.s XMNOUT.s XMNOKa.s XMNOKb.s XMNSTEP.s XMNOFF4.s XMNRA.s XMNRB.s "
        "XMNSTEPREF.s XMNOFF5.s XMNOFF6.s XMNT0.s XMNT1.s XMNT2.s XMNT3.s XMNT4.s XMNU0.s XMNU1.s "
        "XMNU2.s XMNU3.s XMNU4.s XMNUFIX.s XMNHYS.s XMNHAb.s XMNHBb.s XMNHON.s XMNMONB.s XMNBD.s "
        "XMNBM.s XMNOFF7.s XMNBOKa.s XMNBOKb.s"
    ),
    "nb": "XM2.g XM3.s XM5.d XM5.g XM6.g XM7.g XM8.d XM9.g",
    "fd": "XM3.d XM4.d",
    "avdd": (
        "XM4.s XM11.s XM13.s XM15.s XM17.s XMPREF.s XMPOFF.s XMPEN.s XMPTAIL.s XMPCALB.s XMPLD2.s "
        "XMPOUT.s XMPOKa.s XMPSTEP.s XMPRTAIL.s XMPT0.s XMPT1.s XMPT2.s XMPT3.s XMPT4.s XMPHAa.s "
        "XMPHAb.s XMPHBa.s XMPHBb.s XMPHON.s XMPMON.s XMPMOFF.s XMPMONB.s XMPBTAIL.s XMPBHALF.s "
        "XMPBPU.s XMPBOKa.s"
    ),
    "ib_cmp": "XM6.d XMPIB.d XMNIBOFF.d",
    "ib_dly": "XM7.d",
    "sense": "XM9.d XM10.d XM12.d XM13.g XM14.g",
    "pu": "XM10.s XM11.d",
    "kick_n": "XM13.d XM14.d XM16.g",
    "ke": "XM15.d XM16.s",
    "en": "XM17.g XM18.g XMPOFF.g XMPEN.g XMNEN.g",
    "pb": (
        "XMPREF.d XMPREF.g XMPIB.s XMPOFF.d XMPTAIL.g XMPLD2.g XMPSTEP.g XMPRTAIL.g XMPMON.g "
        "XMPBTAIL.g XMPBHALF.g"
    ),
    "en_b": (
        "XMPIB.g XMNIBOFF.g XMPEN.d XMNEN.d XMNOFF1.g XMNOFF2.g XMNOFF3.g XMPOKb.g XMNOKb.g "
        "XMNOFF4.g XMNOFF5.g XMNOFF6.g XMNOFF7.g XMPBOKb.g XMNBOKb.g"
    ),
    "tail": "XMPTAIL.d XMPINR.s XMPINT.s",
    "d1": (
        "XMPINR.d XMNLDR.d XMNLDR.g XMNLDT.g XMNDIOR.d XMNDIOR.g XMNEQ.d XMNOFF1.d XMNS0R.d XMNS1R.d "
        "XMNS2R.d XMNS3R.d XMNS4R.d XMNHSW.d"
    ),
    "vref": "XMPINR.g XMNCAL.d XMPCAL.d XMPBIN.g XMPBPU.g",
    "o1": (
        "XMPINT.d XMNLDT.d XMNDIOT.d XMNDIOT.g XMNEQ.s XMNOFF2.d XMNCS2.g XMNCS2D.g XMNS0T.d "
        "XMNS1T.d XMNS2T.d XMNS3T.d XMNS4T.d XMNUFIX.d"
    ),
    "gp": "XMPINT.g XMNTAP.s XMPTAP.s XMNCAL.s XMPCAL.s",
    "eq": "XMNEQ.g",
    "cal_b": "XMPCALB.d XMNCALB.d XMNTAP.g XMPCAL.g",
    "cal": "XMPCALB.g XMNCALB.g XMPTAP.g XMNCAL.g",
    "tap": "XMNTAP.d XMPTAP.d",
    "out2": "XMPLD2.d XMNCS2.d XMNCS2D.d XMNU2ND.d XMNOFF3.d XMPOUT.g XMNOUT.g",
    "cb": (
        "XMNU2ND.g XMPRB.d XMNRB.d XMNSTEPREF.d XMNSTEPREF.g XMNOFF6.d XMNU0.g XMNU1.g XMNU2.g "
        "XMNU3.g XMNU4.g XMNUFIX.g XMNHYS.g"
    ),
    "out2_b": "XMPOUT.d XMNOUT.d XMPOKa.g XMNOKa.g",
    "ok_x": "XMPOKa.d XMPOKb.s",
    "comp_ok": "XMPOKb.d XMNOKa.d XMNOKb.d XMPHAa.g XMNHAa.g",
    "ra": "XMPSTEP.d XR1.p XMPRA.g",
    "rb": "XR1.m XMNSTEP.d XMNSTEP.g XMNOFF4.d XMPRB.g",
    "rt": "XMPRTAIL.d XMPRA.s XMPRB.s",
    "ca": "XMPRA.d XMNRA.d XMNRA.g XMNRB.g XMNOFF5.d",
    "trim0_b": "XMPT0.d XMNT0.d XMNS0T.g",
    "trim0": "XMPT0.g XMNT0.g XMNS0R.g",
    "trim1_b": "XMPT1.d XMNT1.d XMNS1T.g",
    "trim1": "XMPT1.g XMNT1.g XMNS1R.g",
    "trim2_b": "XMPT2.d XMNT2.d XMNS2T.g",
    "trim2": "XMPT2.g XMNT2.g XMNS2R.g",
    "trim3_b": "XMPT3.d XMNT3.d XMNS3T.g",
    "trim3": "XMPT3.g XMNT3.g XMNS3R.g",
    "trim4_b": "XMPT4.d XMNT4.d XMNS4T.g",
    "trim4": "XMPT4.g XMNT4.g XMNS4R.g",
    "k0": "XMNU0.d XMNS0R.s XMNS0T.s",
    "k1": "XMNU1.d XMNS1R.s XMNS1T.s",
    "k2": "XMNU2.d XMNS2R.s XMNS2T.s",
    "k3": "XMNU3.d XMNS3R.s XMNS3T.s",
    "k4": "XMNU4.d XMNS4R.s XMNS4T.s",
    "kh": "XMNHYS.d XMNHSW.s",
    "hon": "XMNHSW.g XMPHON.d XMNHON.d",
    "hg": "XMPHAa.d XMPHAb.d XMNHAa.d XMPHBb.g XMNHBb.g",
    "rel": "XMPHAb.g XMNHAb.g",
    "ha_x": "XMNHAa.s XMNHAb.d",
    "hon_b": "XMPHBa.d XMPHBb.d XMNHBa.d XMPHON.g XMNHON.g",
    "hyst_en": "XMPHBa.g XMNHBa.g",
    "hb_x": "XMNHBa.s XMNHBb.d",
    "km": "XMPMON.d XMPMSW.s XMPMOFF.d",
    "imon": "XMPMSW.d",
    "imon_en_b": "XMPMSW.g XMPMONB.d XMNMONB.d",
    "imon_en": "XMPMOFF.g XMPMONB.g XMNMONB.g",
    "bt": "XMPBTAIL.d XMPBIN.s",
    "bd": "XMPBIN.d XMNBD.d XMNBD.g XMNBM.g XMNOFF7.d",
    "y": "XMNBM.d XMPBHALF.d XMPBPU.d XMPBOKa.g XMNBOKa.g",
    "bok_x": "XMPBOKa.d XMPBOKb.s",
    "bias_ok": "XMPBOKb.d XMNBOKa.d XMNBOKb.d",
}

# first-stage outputs and the mirror gate, kept a free track away from other wires
QUIET = {"d1", "o1", "nb"}

PORTS = ("iref tap vref hyst_en rel cal eq trim4 trim3 trim2 trim1 trim0 imon_en en ib_dly "
         "comp_ok bias_ok imon avdd vss").split()

# placement: group, row (bottom first), well net of a PMOS group, order of units
# A device named n times in an order is split into n equal units, and "-" is a dummy gate.
GROUPS = [
    ("filter", 0, "", ""),
    ("nlogic", 0, "", ""),
    ("plogic", 0, "avdd", ""),
    ("sources", 1, "avdd", ""),
    ("pair", 1, "tail", "- XMPINR XMPINT XMPINT XMPINR -"),
    ("replica", 1, "rt", "- XMPRA XMPRB XMPRB XMPRA -"),
    ("bias_in", 1, "bt", ""),
    ("res", 2, "", ""),
    ("loads", 3, "", ""),
    ("diodes", 4, "", ""),
    ("dac", 5, "", "- XMNU4 XMNU3 XMNU2 XMNU1 XMNU0 XMNUFIX XMNU1 XMNU2 XMNU3 XMNU4 -"),
    ("switches", 5, "", ""),
    ("sink", 6, "", "- XMNSTEPREF XMNHYS XMNU2ND -"),
    ("sink", 7, "", "- XMNU2ND XMNHYS XMNSTEPREF -"),
    ("mirror", 8, "", "- " + " ".join(
        "XM2 XM2 XM2 XM5 XM2 XM2 XM6 XM2 XM2 XM9 XM2 XM2 XM2".split()
        + ["XM7"]
        + "XM2 XM2 XM2 XM9 XM2 XM2 XM6 XM2 XM2 XM5 XM2 XM2 XM2".split()) + " -"),
    ("long_p", 9, "avdd", ""),
]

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
            params["b"] = "0"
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


def read_tables():
    devices = {}
    for line in DEVICES.strip().splitlines():
        name, kind, w, l, ng, group = line.split()
        devices[name] = {"name": name, "kind": kind, "w": parse_value(w), "l": parse_value(l),
                         "ng": int(ng), "group": group}
    terminals = {}
    for net, text in NETS.items():
        for item in text.split():
            device, role = item.split(".")
            if device not in devices:
                raise SystemExit(f"net {net}: no device {device}")
            if (device, role) in terminals:
                raise SystemExit(f"{item} is on {terminals[(device, role)]} and {net}")
            terminals[(device, role)] = net
    for name, device in devices.items():
        roles = "dgs" if device["kind"] in ("nmos", "pmos") else "pm"
        for role in roles:
            if (name, role) not in terminals:
                raise SystemExit(f"{name}.{role} is on no net")
    return devices, terminals


def expand(devices):
    """Rows of (group, well, names in order), and the number of parts of each device."""
    rows = {}
    placed = {}
    for group, row, well, order in GROUPS:
        names = order.split() if order else [n for n, d in devices.items() if d["group"] == group]
        for name in names:
            if name != "-":
                if devices[name]["group"] != group:
                    raise SystemExit(f"{name} is placed outside its group {devices[name]['group']}")
                placed[name] = placed.get(name, 0) + 1
        rows.setdefault(row, []).append((group, well, names))
    missing = set(devices) - set(placed)
    if missing:
        raise SystemExit(f"not placed: {' '.join(sorted(missing))}")
    for name, count in placed.items():
        ng = devices[name]["ng"]
        if count > 1 and ng % count and ng != 1:
            raise SystemExit(f"{name}: {ng} fingers do not split into {count} units")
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
    """Track slots of a channel, with a free slot on each side of a quiet net."""
    slots = {}
    i = 0
    for k, net in enumerate(nets):
        if k and (net in QUIET or nets[k - 1] in QUIET):
            i += 1
        slots[net] = i
        i += 1
    return slots, i


def build(path):
    load_library()
    devices, terminals = read_tables()
    rows, split = expand(devices)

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
    draw_wires(draw, channels, m4_blocked)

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
                for role, end in zip(("p", "m"), unit.shapes["metal1"]):
                    c = end.center() + offset
                    draw.via("via1", c.x, c.y)
                    draw.box("metal1", c.x - 0.15, c.y - 0.2, c.x + 0.15, c.y + 0.2)
                    down.add(terminals[(name, role)], c.x, c.y)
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


def draw_wires(draw, channels, m4_blocked):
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
            if net in PORTS and net not in labelled:
                labelled.add(net)
                draw.box("metal3_pin", x0, yt - WIRE / 2, x0 + 1.0, yt + WIRE / 2)
                draw.text("metal3_text", net, x0 + 0.5, yt)
    missing = set(PORTS) - labelled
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
