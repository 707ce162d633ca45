# PFD layout

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db

# The kit's PCell library imports pya by name.
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

# layers
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)

# grid, in um
TRACK_PITCH = 0.44
SPINE_PITCH = 0.5
COLUMN_GAP = 0.7
BAR = 0.3
BAR_GAP = 0.15
PAD_CLEAR = 0.55


class Device:
    def __init__(self, name, kind, w, gate, source, drain, ng=1, l=0.13):
        self.name = name
        self.kind = kind
        self.w = w
        self.l = l
        self.ng = ng
        self.gate = gate
        # outer strips take the source, so fingers share it
        self.strips = [source if k % 2 == 0 else drain for k in range(ng + 1)]

    def pitch(self):
        return self.l + 0.38

    def width(self):
        return 0.3 + self.ng * self.pitch()

    def mirrored(self):
        copy = Device(self.name, self.kind, self.w, self.gate, "", "", self.ng, self.l)
        copy.strips = list(reversed(self.strips))
        return copy


def inverter(name, w_p, w_n, gate, out, ng_p=1, ng_n=1):
    return [Device(name + "_p", "p", w_p, gate, "vdd", out, ng_p),
            Device(name + "_n", "n", w_n, gate, "vss", out, ng_n)]


# Columns of the UP half, left to right. The DN half is its mirror.
# Devices wider than 2 um are split into equal fingers of at most 2 um, so that each row has one height.
def half(side):
    s, c, x = ("up", "ref", "u") if side == "up" else ("dn", "fb", "d")
    arm, arm_b, set_b, q, q_b = s + "_arm", s + "_arm_b", s + "_set_b", s + "_q", s + "_q_b"
    clk = c + "_clk"
    inverter_out, gate_out = ("upb", "up_spare") if side == "up" else ("dn_spare", "dn")
    columns = [
        ["tap"],
        inverter("XM%s_in" % c, 1, 0.5, c, c + "_b"),
        inverter("XM%s_out" % c, 2, 1, c + "_b", clk),

        # arm latch
        [Device("XM%sa_p1" % x, "p", 2, clk, "vdd", arm),
         Device("XM%sa_n1" % x, "n", 2, clk, x + "a_x", arm)],
        [Device("XM%sa_p2" % x, "p", 2, arm_b, "vdd", arm),
         Device("XM%sa_n2" % x, "n", 2, arm_b, "vss", x + "a_x")],
        [Device("XM%sb_p2" % x, "p", 2, arm, "vdd", arm_b),
         Device("XM%sb_n2" % x, "n", 2, arm, "vss", x + "b_x")],
        [Device("XM%sb_p1" % x, "p", 2, "reset_b", "vdd", arm_b),
         Device("XM%sb_n1" % x, "n", 2, "reset_b", x + "b_x", arm_b)],
        ["tap"],

        # set gate, NAND3 with 3u NMOS in 1.5u fingers
        [Device("XM%ss_p3" % x, "p", 2, "reset_b", "vdd", set_b),
         Device("XM%ss_n3" % x, "n", 3, "reset_b", "vss", x + "s_y", ng=2)],
        [Device("XM%ss_p2" % x, "p", 2, arm, "vdd", set_b),
         Device("XM%ss_n2" % x, "n", 3, arm, x + "s_x", x + "s_y", ng=2)],
        [Device("XM%ss_p1" % x, "p", 2, clk, "vdd", set_b),
         Device("XM%ss_n1" % x, "n", 3, clk, x + "s_x", set_b, ng=2)],

        # output latch
        [Device("XM%sq_p1" % x, "p", 2, set_b, "vdd", q),
         Device("XM%sq_n1" % x, "n", 2, set_b, x + "q_x", q)],
        [Device("XM%sq_p2" % x, "p", 2, q_b, "vdd", q),
         Device("XM%sq_n2" % x, "n", 2, q_b, "vss", x + "q_x")],
        [Device("XM%sqb_p2" % x, "p", 2, q, "vdd", q_b),
         Device("XM%sqb_n2" % x, "n", 2, q, "vss", x + "qb_x")],
        [Device("XM%sqb_p1" % x, "p", 2, "reset_b", "vdd", q_b),
         Device("XM%sqb_n1" % x, "n", 2, "reset_b", x + "qb_x", q_b)],
        ["tap"],

        # output drive: buffer, inverter and pass-gate paths, cross-coupled pair
        inverter("XM%sbuf" % x, 2, 1, q, s + "_buf"),
        inverter("XM%so1" % x, 2.2, 1.1, s + "_buf", s + "_o1", ng_p=2),
        [Device("XM%sg_p" % x, "p", 2, "vss", s + "_buf", s + "_g"),
         Device("XM%sg_n" % x, "n", 1, "vdd", s + "_buf", s + "_g")],
        inverter("XM%sx1" % x, 1, 0.5, s + "_o1", s + "_g"),
        inverter("XM%sx2" % x, 1, 0.5, s + "_g", s + "_o1"),
        ["tap"],

        # output inverters, the inverter path's first
        inverter("XM%st" % x, 8, 4, s + "_o1", inverter_out, ng_p=4, ng_n=2),
        inverter("XM%sc" % x, 4, 2, s + "_g", gate_out, ng_p=2),
    ]

    # copy of the other switch's gate load on the spare output
    if side == "up":
        columns.append([Device("XMul_p", "p", 4, "up_spare", "vdd", "vdd", ng=2),
                        Device("XMul_n", "n", 10, "up_spare", "vss", "vss", ng=5)])
    else:
        columns.append([Device("XMdl_p", "p", 24, "dn_spare", "vdd", "vdd", ng=12),
                        Device("XMdl_n", "n", 2, "dn_spare", "vss", "vss")])
    return columns


# reset logic between the halves, mirror-placed where it can be
center = [
    ["tap"],
    [Device("XMrb_p1", "p", 16, "hold", "vdd", "rb_x", ng=8),
     Device("XMrb_n2", "n", 4, "hold", "vss", "reset_b", ng=2)],
    [Device("XMand_p1", "p", 2, "up_q", "vdd", "both_b"),
     Device("XMand_n1", "n", 2, "up_q", "and_x", "both_b")],
    inverter("XMdel", 2, 2, "both_b", "reset"),
    [Device("XMand_p2", "p", 2, "dn_q", "vdd", "both_b"),
     Device("XMand_n2", "n", 2, "dn_q", "vss", "and_x")],
    [Device("XMrb_p2", "p", 16, "reset", "reset_b", "rb_x", ng=8),
     Device("XMrb_n1", "n", 4, "reset", "vss", "reset_b", ng=2)],
    ["tap"],
]

left = half("up")
right = [[d if d == "tap" else d.mirrored() for d in column] for column in reversed(half("dn"))]
columns = left + center + right

# mirror partner of every UP net
partner = {"ref": "fb", "ref_b": "fb_b", "ref_clk": "fb_clk", "upb": "dn_spare", "up_spare": "dn"}
for suffix in ["_arm", "_arm_b", "_set_b", "_q", "_q_b", "_buf", "_o1", "_g"]:
    partner["up" + suffix] = "dn" + suffix
for node in ["a_x", "b_x", "s_x", "s_y", "q_x", "qb_x"]:
    partner["u" + node] = "d" + node
partner.update({value: key for key, value in list(partner.items())})


def tap_width():
    return 1.0


def column_width(column):
    return max(tap_width() if d == "tap" else d.width() for d in column)


# place columns
centers = []
x = 0.0
for k, column in enumerate(columns):
    width = max(column_width(column), column_width(columns[-1 - k]))
    centers.append(round(x + width / 2, 3))
    x += width + COLUMN_GAP
x_right = x - COLUMN_GAP
x_mid = round(x_right / 2, 3)


def mirror(value):
    return round(2 * x_mid - value, 3)


for k in range(len(columns) // 2):
    assert abs(mirror(centers[k]) - centers[-1 - k]) < 1e-6, "columns are not mirror placed"

# terminals by channel: top (PMOS strips), mid (gates), bottom (NMOS strips)
terminals = {"top": [], "mid": [], "bottom": []}
for column, xc in zip(columns, centers):
    for device in column:
        if device == "tap":
            continue
        x0 = xc - device.width() / 2
        channel = "top" if device.kind == "p" else "bottom"
        for k, net in enumerate(device.strips):
            terminals[channel].append((net, round(x0 + 0.15 + k * device.pitch(), 3), device))
    for device in column:
        if device != "tap":
            terminals["mid"].append((device.gate, xc, device))
    if "tap" in column:
        terminals["top"].append(("vdd", xc, "ntap"))
        terminals["bottom"].append(("vss", xc, "ptap"))

nets = sorted({t[0] for channel in terminals.values() for t in channel})

# spines join one net's channels on Metal4, mirror-placed for the halves
spines = {}
for net in nets:
    if net in spines:
        continue
    xs = {ch: [t[1] for t in terminals[ch] if t[0] == net] for ch in terminals}
    if sum(1 for ch in xs if xs[ch]) < 2:
        continue
    every = sorted(set(xs["top"] + xs["mid"] + xs["bottom"]))
    middle = sum(every) / len(every)
    for candidate in sorted(every, key=lambda value: abs(value - middle)):
        choice = [candidate]
        if net in partner:
            choice.append(mirror(candidate))
        taken = list(spines.values())
        if all(abs(a - b) >= SPINE_PITCH for a in choice for b in taken):
            break
    else:
        raise SystemExit("no spine place for %s" % net)
    spines[net] = choice[0]
    if net in partner:
        spines[partner[net]] = choice[1]

# extent of every net in every channel, the spine included
extent = {}
for channel in terminals:
    for net in nets:
        xs = [t[1] for t in terminals[channel] if t[0] == net]
        if not xs:
            continue
        if net in spines:
            xs.append(spines[net])
        extent[(channel, net)] = [min(xs) - 0.2, max(xs) + 0.2]

# bring the input ports to the cell edges
extent[("mid", "ref")][0] = -0.3
extent[("mid", "fb")][1] = x_right + 0.3


def packed_extent(channel, net):
    low, high = extent[(channel, net)]
    if net in partner:
        other = extent.get((channel, partner[net]))
        if other:
            low, high = min(low, mirror(other[1])), max(high, mirror(other[0]))
        if high > x_mid:
            low, high = mirror(high), mirror(low)
        assert high < x_mid, "%s crosses the centre line" % net
        return low, high
    return min(low, mirror(high)), max(high, mirror(low))


# assign tracks, left edge first, partners on one track
tracks = {}
track_count = {}
for channel in terminals:
    names = sorted({net for (ch, net) in extent if ch == channel})
    forced_low = ["vdd"] if channel == "mid" else []
    forced_high = ["vss"] if channel == "mid" else []
    free = [n for n in names if n not in forced_low + forced_high and not (n in partner and n.startswith(("dn", "fb", "d")) and partner[n] in names)]
    free.sort(key=lambda n: packed_extent(channel, n)[0])
    rows = []
    for net in free:
        low, high = packed_extent(channel, net)
        for index, row in enumerate(rows):
            if row < low - TRACK_PITCH:
                rows[index] = high
                break
        else:
            index = len(rows)
            rows.append(high)
        tracks[(channel, net)] = index + len(forced_low)
    for net in forced_low:
        if (channel, net) in extent:
            tracks[(channel, net)] = 0
    for net in forced_high:
        if (channel, net) in extent:
            tracks[(channel, net)] = len(rows) + len(forced_low)
    for net in names:
        if (channel, net) not in tracks:
            tracks[(channel, net)] = tracks[(channel, partner[net])]
    track_count[channel] = max(i for (ch, _), i in tracks.items() if ch == channel) + 1

# rows and channels, bottom up
w_n = max(d.w / d.ng for column in columns for d in column if d != "tap" and d.kind == "n")
w_p = max(d.w / d.ng for column in columns for d in column if d != "tap" and d.kind == "p")
bottom_y0 = 0.4
y_n = round(bottom_y0 + (track_count["bottom"] - 1) * TRACK_PITCH + PAD_CLEAR + 0.3, 3)
mid_y0 = round(y_n + w_n + BAR_GAP + BAR + PAD_CLEAR, 3)
p_bottom = round(mid_y0 + (track_count["mid"] - 1) * TRACK_PITCH + PAD_CLEAR + BAR + BAR_GAP, 3)
y_p = round(p_bottom + w_p, 3)
top_y0 = round(y_p + PAD_CLEAR + 0.3, 3)
channel_y0 = {"bottom": bottom_y0, "mid": mid_y0, "top": top_y0}


def track_y(channel, net):
    return round(channel_y0[channel] + tracks[(channel, net)] * TRACK_PITCH, 3)


# layout
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pfd")
layer = {spec: layout.layer(*spec) for spec in
         [GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, METAL3_PIN, METAL3_TEXT, VIA3, METAL4, NWELL]}


def snap(value):
    return round(value / 0.005) * 0.005


def box(spec, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layer[spec]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(spec, x, y, size):
    box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(pcell, x, y, **params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


# devices and their strip vias
for column, xc in zip(columns, centers):
    for device in column:
        if device == "tap":
            continue
        x0 = round(xc - device.width() / 2, 3)
        finger = device.w / device.ng
        y0 = y_n if device.kind == "n" else round(y_p - finger, 3)
        place("nmos" if device.kind == "n" else "pmos", x0, y0,
              w="%gu" % device.w, l="%gu" % device.l, ng=device.ng)

        # Via1 at the channel end of every strip
        via_y = y0 + 0.155 if device.kind == "n" else y_p - 0.155
        for k, net in enumerate(device.strips):
            sx = x0 + 0.15 + k * device.pitch()
            box(METAL1, sx - 0.105, via_y - 0.155, sx + 0.105, via_y + 0.155)
            square(VIA1, sx, via_y, 0.19)
            channel = "bottom" if device.kind == "n" else "top"
            ty = track_y(channel, net)
            box(METAL2, sx - 0.1, via_y - 0.15 if device.kind == "p" else via_y + 0.15,
                sx + 0.1, ty + 0.15 if device.kind == "p" else ty - 0.15)
            square(VIA2, sx, ty, 0.19)

        # gate bar across the fingers, on the mid channel side
        first = x0 + 0.34
        last = x0 + 0.34 + (device.ng - 1) * device.pitch() + device.l
        if device.kind == "n":
            box(GATPOLY, min(first, xc - 0.15), y0 + finger + BAR_GAP, max(last, xc + 0.15), y0 + finger + BAR_GAP + BAR)
        else:
            box(GATPOLY, min(first, xc - 0.15), y0 - BAR_GAP - BAR, max(last, xc + 0.15), y0 - BAR_GAP)

    # gate strips and contacts in the mid channel
    gates = [d for d in column if d != "tap"]
    if gates and len({d.gate for d in gates}) == 1:
        p_low = min(y_p - d.w / d.ng for d in gates if d.kind == "p") - BAR_GAP
        n_high = max(y_n + d.w / d.ng for d in gates if d.kind == "n") + BAR_GAP
        box(GATPOLY, xc - 0.15, n_high, xc + 0.15, p_low)
        contacts = [(gates[0].gate, track_y("mid", gates[0].gate))]
    else:
        contacts = []
        for device in gates:
            ty = track_y("mid", device.gate)
            if device.kind == "p":
                box(GATPOLY, xc - 0.15, ty - 0.15, xc + 0.15, y_p - device.w / device.ng - BAR_GAP)
            else:
                box(GATPOLY, xc - 0.15, y_n + device.w / device.ng + BAR_GAP, xc + 0.15, ty + 0.15)
            contacts.append((device.gate, ty))
    for net, ty in contacts:
        square(CONT, xc, ty, 0.16)
        square(METAL1, xc, ty, 0.31)
        square(VIA1, xc, ty, 0.19)
        box(METAL2, xc - 0.15, ty - 0.3, xc + 0.15, ty + 0.3)
        square(VIA2, xc, ty, 0.19)

    # well and substrate taps
    if "tap" in column:
        place("ntap1", xc - 0.5, y_p - 1.0, w="1u", l="1u")
        place("ptap1", xc - 0.5, y_n, w="1u", l="1u")
        for channel, via_y in (("top", y_p - 0.2), ("bottom", y_n + 0.2)):
            net = "vdd" if channel == "top" else "vss"
            ty = track_y(channel, net)
            square(VIA1, xc, via_y, 0.19)
            box(METAL2, xc - 0.1, via_y - 0.15 if channel == "top" else via_y + 0.15,
                xc + 0.1, ty + 0.15 if channel == "top" else ty - 0.15)
            square(VIA2, xc, ty, 0.19)

# tracks on Metal3, partners drawn as exact mirrors
for (channel, net), (low, high) in extent.items():
    if net in partner and (channel, partner[net]) in extent:
        low, high = packed_extent(channel, net)
        if net.startswith(("dn", "fb", "d")):
            low, high = mirror(high), mirror(low)
    elif net not in partner:
        low, high = packed_extent(channel, net)
    if high - low < 0.8:
        low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
    ty = track_y(channel, net)
    box(METAL3, low, ty - 0.1, high, ty + 0.1)

# spines on Metal4
for net, sx in spines.items():
    ys = [track_y(ch, net) for ch in terminals if (ch, net) in extent]
    box(METAL4, sx - 0.1, min(ys) - 0.15, sx + 0.1, max(ys) + 0.15)
    for ty in ys:
        square(VIA3, sx, ty, 0.19)

# n-well over the PMOS row and the well taps
box(NWELL, -0.6, p_bottom - 0.31, x_right + 0.6, y_p + 0.31)

# port labels on Metal3
ports = {"ref": "mid", "fb": "mid", "hold": "mid", "upb": "top", "dn": "top", "vdd": "top", "vss": "bottom"}
for net, channel in ports.items():
    low, high = extent[(channel, net)]
    lx = low + 0.3 if net != "fb" else high - 0.3
    ty = track_y(channel, net)
    box(METAL3_PIN, lx - 0.2, ty - 0.1, lx + 0.2, ty + 0.1)
    top.shapes(layer[METAL3_TEXT]).insert(db.DText(net, db.DTrans(db.DVector(lx, ty))))
    top.shapes(layer[METAL3_PIN]).insert(db.DText(net, db.DTrans(db.DVector(lx, ty))))

# write
target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pfd.gds"
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
bbox = top.dbbox()
print("wrote %s, %.1f x %.1f um, %d columns, tracks %d top, %d mid, %d bottom"
      % (target, bbox.width(), bbox.height(), len(columns), track_count["top"], track_count["mid"], track_count["bottom"]))

# optional picture for the docs
if len(sys.argv) > 2:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(target)
    view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], 1600, 340)
    print("wrote %s" % sys.argv[2])
