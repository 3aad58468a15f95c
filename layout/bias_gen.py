# ---------------------------------------------------------------
# bias_gen.py  layout of the beta-multiplier bias
# ---------------------------------------------------------------
import os

import pya

CELL = "bias_gen"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


# ---------------------------------------------------------------
# Devices
# ---------------------------------------------------------------
# MOS rows: name, w, l, drain, gate, source, one finger each. Fingers
# stay at the schematic's 8 um pMOS and 4 um nMOS, because the kit's
# threshold depends on finger width and the macro copies vbp and vbn
# with those fingers. "tie" is a well or substrate tap.
def unit(name, w, l, drain, gate, source):
    return (name, w, l, drain, gate, source)


PMOS = [
    "tie",
    unit("dummy", 8, 2, "vdd", "vdd", "vdd"),
    unit("P5", 8, 2, "nq5", "vbp", "vdd"),
    unit("P1", 8, 2, "vbp", "vbp", "vdd"),
    unit("P2", 8, 2, "nd1", "vbp", "vdd"),
    unit("P4", 8, 2, "np4", "vbp", "vdd"),
    unit("dummy", 8, 2, "vdd", "vdd", "vdd"),
    unit("SC", 2, 2, "kick", "vbp", "vdd"),
    "tie",
    unit("dummy", 8, 0.5, "vdd", "vdd", "vdd"),
    unit("P3", 8, 0.5, "vcp", "vcp", "nc3"),
    unit("P4C", 8, 0.5, "nq4", "vcp", "np4"),
    unit("dummy", 8, 0.5, "vdd", "vdd", "vdd"),
    "tie",
    unit("SE", 1, 0.13, "sup", "enb", "vdd"),
    unit("SI", 0.5, 1, "ng", "kick", "sup"),
    unit("U1", 0.5, 0.5, "vbp", "en", "vdd"),
    unit("U3", 0.5, 0.5, "vcp", "en", "vdd"),
    "tie",
]

# beta-multiplier pair in common centroid: eight N2 fingers around N1,
# with the N3 and N4 copies beside it
N2 = unit("N2", 4, 2, "nd2", "ng", "ns2")
NMOS = (
    ["tie", unit("dummy", 4, 2, "vss", "vss", "vss"), N2, N2, N2, N2, "tie",
     unit("N3", 4, 2, "ne3", "ng", "vss"),
     unit("N1", 4, 2, "ng", "ng", "vss"),
     unit("N4", 4, 2, "vbn", "vbn", "vss"),
     "tie", N2, N2, N2, N2, unit("dummy", 4, 2, "vss", "vss", "vss"), "tie",
     unit("dummy", 4, 0.5, "vss", "vss", "vss"),
     unit("N5", 4, 0.5, "vcn", "vcn", "nc5"),
     unit("N3C", 4, 0.5, "nd3", "vcn", "ne3"),
     unit("dummy", 4, 0.5, "vss", "vss", "vss"), "tie",
     unit("S1", 1, 0.13, "vbp", "en", "nd2"),
     unit("S2", 1, 0.13, "nd1", "en", "ng"),
     unit("S5", 1, 0.13, "nq5", "en", "vcn"),
     unit("S3", 1, 0.13, "vcp", "en", "nd3"),
     unit("S4", 1, 0.13, "nq4", "en", "vbn"),
     unit("SR", 0.5, 1, "kick", "enb", "vss"),
     unit("D1", 0.5, 0.5, "ng", "enb", "vss"),
     unit("D4", 0.5, 0.5, "vbn", "enb", "vss"),
     unit("D5", 0.5, 0.5, "vcn", "enb", "vss"),
     "tie"]
)

# resistors: name, l, lower end, upper end; w = 1 um and ten bends
RESISTORS = [
    ("R1", 26.4, "vss", "ns2"),
    ("R5", 69.0, "vss", "nc5"),
    ("R3", 69.0, "vdd", "nc3"),
]
CAP = ("CK", 8.0, "vss", "kick")

PORTS = ["en", "enb", "vbn", "vbp", "vcn", "vcp", "vdd", "vss"]

# ---------------------------------------------------------------
# Terminals
# ---------------------------------------------------------------
# Each terminal is a Metal2 strap to its net's Metal3 track: upper
# terminals go to the channel above the row, lower ones and gates to
# the channel below. Tracks of one net in several channels meet on
# Metal4 right of the rows.
GAP = 0.9
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
STRAP = 0.145
VIA = 0.095

straps = []          # x, y, channel, net


def mos_row(devices, kind, y, row, x):
    tie_kind, tie_net = ("ntap1", "vdd") if kind == "pmos" else ("ptap1", "vss")
    tie = pcell(tie_kind, {"w": "1u", "l": "1u"})
    for device in devices:
        if device == "tie":
            top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(x, y)))
            square("Via1", x + 0.5, y + 0.5, VIA)
            straps.append((x + 0.5, y + 0.5, row + "_up", tie_net))
            x += 1.0 + GAP
            continue
        name, w, l, drain, gate, source = device
        cell = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        width = 0.68 + l
        for xc, net in ((x + 0.15, source), (x + width - 0.15, drain)):
            yc = y + w - 0.1
            square("Metal1", xc, yc, STRAP)
            square("Via1", xc, yc, VIA)
            straps.append((xc, yc, row + "_up", net))

        # gate contact below the channel end of the poly
        xg = x + 0.34 + l / 2
        pad = max(l, 0.30) / 2
        box("GatPoly", xg - pad, y - 0.58, xg + pad, y - 0.18)
        yc = y - 0.43
        square("Cont", xg, yc, 0.08)
        box("Metal1", xg - STRAP, yc - 0.18, xg + STRAP, yc + 0.18)
        square("Via1", xg, yc, VIA)
        straps.append((xg, yc, row + "_down", gate))
        x += width + GAP
    return x


def stack(x, y, upto):
    """Vias from Metal2 up to Metal5 (upto 5) at one point."""
    for via, metal in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5"))[:upto - 2]:
        square(via, x, y, VIA)
        square(metal, x, y, 0.2)
    square("Metal2", x, y, 0.2)


def passive_row(y, row):
    x = 0.0
    for name, length, lower, upper in RESISTORS:
        cell = pcell("rppd", {"w": "1u", "l": f"{length}u", "b": 10})
        bottom = cell.dbbox().bottom
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x + 0.2, y - bottom)))
        pins = sorted((shape.dbbox() for shape in cell.shapes(layer["Metal1.pin"]).each()),
                      key=lambda pin: pin.center().y)
        for pin, channel, net in ((pins[0], "_down", lower), (pins[-1], "_up", upper)):
            xc = x + 0.2 + pin.center().x
            yc = y - bottom + pin.center().y
            square("Via1", xc, yc, VIA)
            straps.append((xc, yc, row + channel, net))
        x += cell.dbbox().width() + 1.5
    return x


def place_cap(x0, y0, channel):
    """MIM with both plates strapped down: the bottom plate from a Metal5
    tab, the top plate over TopMetal1 to a Metal5 island."""
    name, size, lower, upper = CAP
    cell = pcell("cmim", {"w": f"{size}u", "l": f"{size}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, y0)))
    xb = x0 + 1.5
    box("Metal5", xb - 0.6, y0 - 0.6, xb + 0.6, y0 - 2.0)
    stack(xb, y0 - 1.5, 5)
    straps.append((xb, y0 - 1.5, channel, lower))
    xt = x0 + size - 1.5
    box("TopMetal1", xt - 1.0, y0 + size - 1.5, xt + 1.0, y0 + size + 3.6)
    box("Metal5", xt - 0.8, y0 + size + 1.5, xt + 0.8, y0 + size + 3.1)
    square("TopVia1", xt, y0 + size + 2.3, 0.21)
    stack(xt, y0 + size + 2.3, 5)
    straps.append((xt, y0 + size + 2.3, channel, upper))
    return y0 + size + 3.6


def nets_of(devices, pick):
    found = []
    for device in devices:
        for net in pick(device):
            if net not in found:
                found.append(net)
    return found


def add_channel(name, nets, y, downward=False):
    nets = list(dict.fromkeys(nets))
    for index, net in enumerate(nets):
        offset = (len(nets) - 1 - index) if downward else index
        channels[(name, net)] = y + offset * TRACK_PITCH
    return y + (len(nets) - 1) * TRACK_PITCH


# ---------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------
# The resistors stand on the left. The nMOS row, the pMOS row and the
# MIM above them are stacked on the right, within the resistors' height.
channels = {}
res_height = max(pcell("rppd", {"w": "1u", "l": f"{length}u", "b": 10}).dbbox().height()
                 for _, length, _, _ in RESISTORS)

y = add_channel("r_down", [lower for _, _, lower, _ in RESISTORS], 0.0, downward=True)
res_y = y + 1.3

n_down = nets_of(NMOS, lambda d: [d[4]] if d != "tie" else [])
n_up = nets_of(NMOS, lambda d: [d[5], d[3]] if d != "tie" else ["vss"])
p_down = nets_of(PMOS, lambda d: [d[4]] if d != "tie" else [])
p_up = nets_of(PMOS, lambda d: [d[5], d[3]] if d != "tie" else ["vdd"]) + [CAP[2], CAP[3]]

y = add_channel("n_down", n_down, res_y, downward=True)
n_y = y + 1.3
y = add_channel("n_up", n_up, n_y + 4.6)
y = add_channel("p_down", p_down, y + 1.0, downward=True)
p_y = y + 1.3
y = add_channel("p_up", p_up, p_y + 8.6)
cap_y = y + 2.5

res_end = passive_row(res_y, "r")
mos_x = res_end + 1.0
n_end = mos_row(NMOS, "nmos", n_y, "n", mos_x)
p_end = mos_row(PMOS, "pmos", p_y, "p", mos_x)
box("NWell", mos_x - 0.6, p_y - 0.9, p_end - GAP + 0.6, p_y + 8.5)
stack_top = place_cap(p_end + 1.0, cap_y, "p_up")

add_channel("r_up", [upper for _, _, _, upper in RESISTORS],
            res_y + max(res_height, stack_top - res_y) + 0.6)
ends = [res_end, n_end, p_end + 10.0]

# ---------------------------------------------------------------
# Straps, tracks and joins
# ---------------------------------------------------------------
right = max(ends) + 1.0
nets = list(dict.fromkeys(net for _, _, _, net in straps))
join_x = {}
for net in nets:
    if sum(1 for key in channels if key[1] == net) > 1:
        join_x[net] = right + len(join_x) * TRACK_PITCH
label_x = right + TRACK_PITCH * len(join_x) + 0.8

for (channel, net), y in channels.items():
    xs = [x for x, _, name, strap_net in straps if name == channel and strap_net == net]
    x1 = min(xs) - 0.2
    x2 = max(xs) + 0.2
    if net in join_x:
        x2 = join_x[net] + 0.2
        square("Via3", join_x[net], y, VIA)
    if net in PORTS:
        x2 = max(x2, label_x + 0.6)
    box("Metal3", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)

for x, y, channel, net in straps:
    yt = channels[(channel, net)]
    box("Metal2", x - STRAP, min(y, yt) - STRAP, x + STRAP, max(y, yt) + STRAP)
    square("Via2", x, yt, VIA)

for net, x in join_x.items():
    ys = [y for (channel, strap_net), y in channels.items() if strap_net == net]
    box("Metal4", x - TRACK_WIDTH / 2, min(ys) - 0.2, x + TRACK_WIDTH / 2, max(ys) + 0.2)

# ---------------------------------------------------------------
# Port labels
# ---------------------------------------------------------------
for net in PORTS:
    y = max(y for (channel, strap_net), y in channels.items() if strap_net == net)
    box("Metal3.pin", label_x - 0.4, y - TRACK_WIDTH / 2, label_x + 0.4, y + TRACK_WIDTH / 2)
    top.shapes(layer["Metal3.pin"]).insert(pya.DText(net, label_x, y))

os.makedirs("build/gds", exist_ok=True)
layout.write(f"build/gds/{CELL}.gds")
