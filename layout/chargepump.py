"""Charge pump and bias mirror layout."""

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = os.path.join("build", "gds", "chargepump.gds")
PORTS = ["upb", "dn", "out", "ibias", "vdd", "vss"]

# Devices are listed as (kind, width, length, source, gate, drain, fingers) in um, or a tap.
# With two fingers the outer strips take the source and the middle strip the drain.
MIRROR_N = [4, 2]
MIRROR_P = [8, 1]
CASCODE_N = [8, 0.2]
CASCODE_P = [12, 0.2]


def nmos(source, gate, drain, w, l, ng=1):
    return ("nmos", w, l, source, gate, drain, ng)


def pmos(source, gate, drain, w, l, ng=1):
    return ("pmos", w, l, source, gate, drain, ng)


def dummy_n():
    return nmos("vss", "vss", "vss", *MIRROR_N)


def dummy_p():
    return pmos("vdd", "vdd", "vdd", *MIRROR_P, ng=2)


# NMOS mirror row, common centroid: dn D, ref R, bias B, cascode bias sink S as D R B D R S R D B R D.
# Substrate ties at both ends and on either side of S keep every part of the row's N+ diffusion
# within the latch-up rule's 20 um of a tie.
def dn_unit():
    return nmos("dn_src", "ibias", "dn_casc", *MIRROR_N)


def ref_unit():
    return nmos("ref_src", "ibias", "ref_casc", *MIRROR_N)


def bias_unit():
    return nmos("bias_src", "ibias", "ibias", *MIRROR_N)


def sink_unit():
    return nmos("vpcasc_src", "ibias", "vpcasc", *MIRROR_N)


def up_unit():
    return pmos("up_src", "pgate", "up_casc", *MIRROR_P, ng=2)


def diode_unit():
    return pmos("pref_src", "pgate", "pref_casc", *MIRROR_P, ng=2)


ROW_N_MIRROR = [("ptap", "vss"), dummy_n(), dn_unit(), ref_unit(), bias_unit(), dn_unit(), ref_unit(), ("ptap", "vss"),
                sink_unit(), ("ptap", "vss"), ref_unit(), dn_unit(), bias_unit(), ref_unit(), dn_unit(), dummy_n(),
                ("ptap", "vss")]

# PMOS mirror row, common centroid: up U, diode P as U P P U U P P U, with a well tie at the centre
ROW_P_MIRROR = [("ntap", "vdd"), dummy_p(), up_unit(), diode_unit(), diode_unit(), up_unit(), ("ntap", "vdd"),
                up_unit(), diode_unit(), diode_unit(), up_unit(), dummy_p(), ("ntap", "vdd")]

# NMOS switches, cascodes and biases. The reference and DN paths sit at the right next to the
# spines, drawn like the PMOS paths above them, with the park inverters beside the park switches.
ROW_N_SWITCH = [
    ("ptap", "vss"),
    nmos("vcasc_mid", "vcasc", "vcasc", 1.6, 0.2),
    nmos("vss", "vdd", "vpcasc_src", 2, 0.13),
    nmos("vss", "vdd", "bias_src", 4, 0.13),
    ("ptap", "vss"),
    nmos("vss", "vdd", "ref_src", 8, 0.13),
    nmos("pgate", "vcasc", "ref_casc", *CASCODE_N),
    ("ptap", "vss"),
    nmos("vss", "upb", "up_on", 2, 0.13),
    nmos("vss", "dn", "dn_off", 2, 0.13),
    nmos("vhalf", "dn_off", "dn_src", 4, 0.13),
    nmos("vss", "dn", "dn_src", 8, 0.13),
    nmos("out", "vcasc", "dn_casc", *CASCODE_N),
    ("ptap", "vss"),
]

# PMOS switches, cascodes and biases
ROW_P_SWITCH = [
    ("ntap", "vdd"),
    pmos("vdd", "vpcasc", "vpcasc_mid", 1, 0.5),
    pmos("vpcasc_mid", "vpcasc", "vpcasc", 3, 0.2),
    ("ntap", "vdd"),
    pmos("vdd", "vss", "pref_src", 20, 0.13, ng=4),
    pmos("pgate", "vpcasc", "pref_casc", *CASCODE_P, ng=2),
    ("ntap", "vdd"),
    pmos("vdd", "dn", "dn_off", 4, 0.13),
    pmos("vdd", "upb", "up_on", 4, 0.13),
    pmos("vhalf", "up_on", "up_src", 16, 0.13, ng=2),
    pmos("vdd", "upb", "up_src", 20, 0.13, ng=4),
    pmos("out", "vpcasc", "up_casc", *CASCODE_P, ng=2),
    ("ntap", "vdd"),
]

# Gate tracks from the bottom of each switch row's channel. The drive tracks are kept apart by
# quiet ones, because dn and upb switch at the same instant in opposite directions.
GATE_ORDER_N = ["vdd", "upb", "vcasc", "dn", "dn_off"]
GATE_ORDER_P = ["vss", "dn", "vpcasc", "upb", "up_on"]

# Capacitors as (top plate, bottom plate, side in um), resistors as (bottom end, top end, width, length)
CAPACITORS = [("ibias", "vss", 40), ("vdd", "pgate", 40), ("vcasc", "vss", 30), ("vdd", "vpcasc", 30),
              ("vhalf", "vss", 30)]
RESISTORS = [("vcasc", "vdd", 0.5, 110), ("vss", "vcasc_mid", 0.5, 45), ("vhalf", "vdd", 0.5, 100),
             ("vss", "vhalf", 0.5, 100)]

# Spines from left to right: the park drives nearest the rows, and the supply spines between out
# and the switch drives.
SPINE_ORDER = ["dn_off", "vhalf", "up_on", "dn", "vss", "out", "vdd", "upb", "dn_src", "up_src", "dn_casc", "up_casc",
               "ibias"]

DEVICE_GAP = 1.0
TRACK_PITCH = 0.8
SPINE_PITCH = 1.0
CHANNEL_GAP = 1.2
RESISTOR_PITCH = 3.0
RESISTOR_STAGGER = 1.5

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("chargepump")
LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}.items()}

# points that each net's spine must reach, as (x, y, layer)
pads = {}
cells = {}


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pcell(name, x, y, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", parameters)
    cell = cells[key]
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
    return cell


def via(x, y, bottom, top_layer):
    pcell("via_stack", x, y, vn_columns=1, vn_rows=1, b_layer=bottom, t_layer=top_layer)


def place_row(items, y0):
    """Place a row; return stubs as (net, x, y, side) with side up for S/D and down for gates."""
    x = 0.0
    points = []
    for item in items:
        if item[0] in ("ptap", "ntap"):
            pcell(item[0] + "1", x, y0 + 1.0, w="1u", l="1u")
            via(x + 0.5, y0 + 1.5, "Metal1", "Metal2")
            points.append((item[1], x + 0.5, y0 + 1.5, "up"))
            x += 1.0 + DEVICE_GAP + 0.3
            continue
        kind, w, l, source, gate, drain, ng = item
        cell = pcell(kind, x, y0, w=f"{w}u", l=f"{l}u", ng=ng)
        finger = w / ng

        # S/D strips from the PCell's first metal, sources on the even strips
        metal = sorted({(shape.bbox().left, shape.bbox().right) for shape in cell.each_shape(layout.layer(8, 0))})
        strips = [(left + right) / 2000 + x for left, right in metal]
        for index, strip_x in enumerate(strips):
            net = source if index % 2 == 0 else drain
            via(strip_x, y0 + finger - 0.15, "Metal1", "Metal2")
            points.append((net, strip_x, y0 + finger - 0.15, "up"))

        # one gate contact below the channel, on a poly bar across the fingers
        gate_x = (strips[0] + strips[-1]) / 2
        poly = sorted({(shape.bbox().left, shape.bbox().right) for shape in cell.each_shape(layout.layer(5, 0))})
        box("GatPoly", poly[0][0] / 1000 + x, y0 - 0.18, poly[-1][1] / 1000 + x, y0 - 0.45)
        box("GatPoly", gate_x - 0.18, y0 - 0.45, gate_x + 0.18, y0 - 0.81)
        box("Cont", gate_x - 0.08, y0 - 0.71, gate_x + 0.08, y0 - 0.55)
        box("Metal1", gate_x - 0.18, y0 - 0.78, gate_x + 0.18, y0 - 0.48)
        via(gate_x, y0 - 0.63, "Metal1", "Metal2")
        points.append((gate, gate_x, y0 - 0.63, "down"))
        x = cell.bbox().right / 1000 + x + DEVICE_GAP
    return points, x


def channel_nets(points, side):
    nets = []
    for net, _, _, point_side in points:
        if point_side == side and net not in nets:
            nets.append(net)
    return nets


def route_row(items, y0, well=False, gate_order=()):
    """Place a row between its gate channel below and its S/D channel above; return its top."""
    gate_nets = list(gate_order)
    for item in items:
        if item[0] not in ("ptap", "ntap") and item[4] not in gate_nets:
            gate_nets.append(item[4])
    height = max(item[1] / item[6] for item in items if item[0] not in ("ptap", "ntap"))
    gate_channel = y0
    device_y = gate_channel + len(gate_nets) * TRACK_PITCH + CHANNEL_GAP + 0.8
    points, right = place_row(items, device_y)
    sd_nets = channel_nets(points, "up")
    sd_channel = device_y + height + CHANNEL_GAP
    tracks = {}
    for index, net in enumerate(gate_nets):
        tracks[(net, "down")] = gate_channel + index * TRACK_PITCH
    for index, net in enumerate(sd_nets):
        tracks[(net, "up")] = sd_channel + index * TRACK_PITCH
    for net, x, y, side in points:
        track_y = tracks[(net, side)]
        box("Metal2", x - 0.1, y, x + 0.1, track_y)
        via(x, track_y, "Metal2", "Metal3")
        pads.setdefault(net, []).append((x, track_y, "Metal3"))
    if well:
        box("NWell", -0.6, device_y - 0.6, right - DEVICE_GAP + 0.6, device_y + height + 0.6)
    return sd_channel + len(sd_nets) * TRACK_PITCH + 1.0, right


# rows from the bottom: NMOS mirror, NMOS switches, PMOS switches, PMOS mirror
y = 0.0
rows_right = 0.0
for items, well, order in ((ROW_N_MIRROR, False, ()), (ROW_N_SWITCH, False, GATE_ORDER_N),
                           (ROW_P_SWITCH, True, GATE_ORDER_P), (ROW_P_MIRROR, True, ())):
    y, right = route_row(items, y, well, order)
    rows_right = max(rows_right, right)
    y += 1.5 if not well else 2.5

# capacitors stacked above the rows, with the resistors beside them
cap_points = []
cap_y = y + 2.0
for top_net, bottom_net, side in CAPACITORS:
    pcell("cmim", 0.6, cap_y, w=f"{side}u", l=f"{side}u")
    cap_points.append((top_net, bottom_net, side, cap_y))
    cap_y += side + 4.0

# resistors side by side, staggered so that no end track passes over another end
resistor_ends = []
resistor_x = 46.0
for index, (bottom_net, top_net, width, length) in enumerate(RESISTORS):
    x = resistor_x + index * RESISTOR_PITCH
    base = y + 3.0 + index * RESISTOR_STAGGER
    pcell("rppd", x, base, w=f"{width}u", l=f"{length}u")
    resistor_ends += [(bottom_net, x + width / 2, base - 0.28), (top_net, x + width / 2, base + length + 0.28)]
area_right = max(rows_right, resistor_x + len(RESISTORS) * RESISTOR_PITCH)

# one Metal4 spine a net, right of everything
nets = []
for net in SPINE_ORDER + PORTS + sorted(pads):
    if net not in nets:
        nets.append(net)
spine_x = {net: area_right + 2.0 + index * SPINE_PITCH for index, net in enumerate(nets)}

# tracks to the spines
for net, points in pads.items():
    for x, track_y, _ in points:
        box("Metal3", x, track_y - 0.1, spine_x[net], track_y + 0.1)
    for track_y in sorted({point[1] for point in points}):
        via(spine_x[net], track_y, "Metal3", "Metal4")

# resistor ends on Metal3 to the spines
for net, x, end_y in resistor_ends:
    via(x, end_y, "Metal1", "Metal3")
    box("Metal2", x - 0.2, end_y - 0.2, x + 0.2, end_y + 0.2)
    box("Metal3", x, end_y - 0.1, spine_x[net], end_y + 0.1)
    via(spine_x[net], end_y, "Metal3", "Metal4")
    pads.setdefault(net, []).append((spine_x[net], end_y, "Metal3"))

# capacitor plates: Metal5 bottom, TopMetal1 top
for top_net, bottom_net, side, cap_y in cap_points:
    right = 0.6 + side
    bottom_y = cap_y + side * 0.25
    top_y = cap_y + side * 0.75
    box("Metal5", right, bottom_y - 0.5, spine_x[bottom_net] + 0.3, bottom_y + 0.5)
    via(spine_x[bottom_net], bottom_y, "Metal4", "Metal5")
    pads.setdefault(bottom_net, []).append((spine_x[bottom_net], bottom_y, "Metal5"))
    box("TopMetal1", right - 2.0, top_y - 1.0, spine_x[top_net] + 0.82, top_y + 1.0)
    via(spine_x[top_net], top_y, "Metal4", "TopMetal1")
    pads.setdefault(top_net, []).append((spine_x[top_net], top_y, "TopMetal1"))

# Each spine spans only its own pads, so that the short out, upb and dn spines run beside few others.
spans = {}
for net in nets:
    ys = [point[1] for point in pads.get(net, [])]
    if not ys:
        continue
    spans[net] = (min(ys) - 0.5, max(ys) + 0.5)
    box("Metal4", spine_x[net] - 0.1, spans[net][0], spine_x[net] + 0.1, spans[net][1])

# port labels at the top of each port spine
for net in PORTS:
    x = spine_x[net]
    high = spans[net][1]
    box("Metal4.pin", x - 0.1, high - 1.0, x + 0.1, high)
    for layer in ("Metal4.pin", "Metal4.text"):
        top.shapes(LAYERS[layer]).insert(pya.Text(net, pya.Trans(um(x), um(high - 0.5))))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
top.flatten(True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um")

# optional picture for the docs
if len(sys.argv) > 1:
    view = pya.LayoutView()
    view.load_layout(OUTPUT)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[1], 480, 1600)
    print(f"wrote {sys.argv[1]}")
