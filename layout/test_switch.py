# ---------------------------------------------------------------
# test_switch.py  layout of the test loop changeover
# ---------------------------------------------------------------
import os

import pya

CELL = "test_switch"
DBU = 0.001

layout = pya.Layout()
layout.dbu = DBU
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Via3": (49, 0), "Metal4": (50, 0),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------
# Devices
# ---------------------------------------------------------------
# name, model, w, l, drain, gate, source; one finger each
PMOS = [
    ("dummy",   "pmos", 0.5, 0.13, "vdd",    "vdd",    "vdd"),
    ("Nd_lp",   "pmos", 0.5, 0.13, "loopb",  "loop",   "vdd"),
    ("Nd_ep",   "pmos", 0.5, 0.13, "loopb",  "en",     "vdd"),
    ("Iv_p",    "pmos", 0.5, 0.13, "close",  "loopb",  "vdd"),
    ("Lg_off",  "pmos", 0.5, 0.13, "mdiod",  "close",  "vdd"),
    ("Tbp_p",   "pmos", 2.0, 0.13, "b7",     "close",  "bp"),
    ("Tsm_p",   "pmos", 2.0, 0.13, "b7",     "loopb",  "sum"),
    ("dummy",   "pmos", 2.0, 2.0,  "vdd",    "vdd",    "vdd"),
    ("Lg_pd",   "pmos", 2.0, 2.0,  "mdiod",  "mdiod",  "vdd"),
    ("Lg_pm",   "pmos", 2.0, 2.0,  "sum",    "mdiod",  "vdd"),
    ("dummy",   "pmos", 2.0, 2.0,  "vdd",    "vdd",    "vdd"),
]

# input pair split in two fingers each, ABBA between dummies
NMOS = [
    ("dummy",   "nmos", 0.5,  0.13, "vss",   "vss",    "vss"),
    ("Nd_ln",   "nmos", 0.5,  0.13, "loopb", "loop",   "nd1"),
    ("Nd_en",   "nmos", 0.5,  0.13, "nd1",   "en",     "vss"),
    ("Iv_n",    "nmos", 0.5,  0.13, "close", "loopb",  "vss"),
    ("Tbp_n",   "nmos", 2.0,  0.13, "b7",    "loopb",  "bp"),
    ("Tsm_n",   "nmos", 2.0,  0.13, "b7",    "close",  "sum"),
    ("Lg_sw",   "nmos", 1.0,  0.13, "tail",  "close",  "tsrc"),
    ("Lg_ts",   "nmos", 0.92, 2.0,  "tsrc",  "vbn",    "vss"),
    ("dummy",   "nmos", 2.0,  1.0,  "vss",   "vss",    "vss"),
    ("Lg_in1",  "nmos", 2.0,  1.0,  "sum",   "nodeb",  "tail"),
    ("Lg_in2",  "nmos", 2.0,  1.0,  "mdiod", "vref",   "tail"),
    ("Lg_in2",  "nmos", 2.0,  1.0,  "mdiod", "vref",   "tail"),
    ("Lg_in1",  "nmos", 2.0,  1.0,  "sum",   "nodeb",  "tail"),
    ("dummy",   "nmos", 2.0,  1.0,  "vss",   "vss",    "vss"),
]

PORTS = ["b7", "bp", "sum", "nodeb", "vref", "loop", "close", "en", "vbn", "vdd", "vss"]

# ---------------------------------------------------------------
# Rows and channels
# ---------------------------------------------------------------
# Each terminal is a Metal2 strap to its net's Metal3 track: sources
# and drains go up to the channel above the row, gates down to the
# channel below. Tracks of one net in several channels meet on Metal4.
GAP = 0.9
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
STRAP = 0.145
VIA = 0.095

straps = []          # (x, y_start, channel, net)


def place_mos(kind, x, y, w, l):
    params = {"w": f"{w}u", "l": f"{l}u", "ng": 1}
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def mos_row(devices, y, up, down, ties):
    net = "vdd" if ties == "ntap1" else "vss"
    tie = layout.create_cell(ties, "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(-1.9, y)))
    square("Via1", -1.4, y + 0.5, VIA)
    straps.append((-1.4, y + 0.5, up, net))
    x = 0.0
    for name, kind, w, l, drain, gate, source in devices:
        place_mos(kind, x, y, w, l)
        width = 0.68 + l
        for xc, net in ((x + 0.15, source), (x + width - 0.15, drain)):
            yc = y + w - 0.1
            square("Metal1", xc, yc, STRAP)
            square("Via1", xc, yc, VIA)
            straps.append((xc, yc, up, net))
        xg = x + 0.34 + l / 2
        pad = max(l, 0.30) / 2
        box("GatPoly", xg - pad, y - 0.58, xg + pad, y - 0.18)
        yc = y - 0.43
        square("Cont", xg, yc, 0.08)
        box("Metal1", xg - STRAP, yc - 0.18, xg + STRAP, yc + 0.18)
        square("Via1", xg, yc, VIA)
        straps.append((xg, yc, down, gate))
        x += width + GAP
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(x, y)))
    square("Via1", x + 0.5, y + 0.5, VIA)
    straps.append((x + 0.5, y + 0.5, up, net))
    return x + 1.0


# ---------------------------------------------------------------
# Placement
# ---------------------------------------------------------------
NMOS_Y = 0.0
nmos_end = mos_row(NMOS, NMOS_Y, up="n_up", down="n_down", ties="ptap1")

channels = {}


def channel_nets(channel):
    order = []
    for _, _, name, net in straps:
        if name == channel and net not in order:
            order.append(net)
    return order


n_up_nets = channel_nets("n_up")
pmos_gates = len({device[5] for device in PMOS})
PMOS_Y = NMOS_Y + 4.6 + TRACK_PITCH * (len(n_up_nets) + pmos_gates) + 1.5
pmos_end = mos_row(PMOS, PMOS_Y, up="p_up", down="p_down", ties="ntap1")
box("NWell", -2.4, PMOS_Y - 0.9, pmos_end + 0.5, PMOS_Y + 2.0 + 0.5)

# channel track heights
n_down = channel_nets("n_down")
p_down = channel_nets("p_down")
p_up = channel_nets("p_up")
for index, net in enumerate(n_down):
    channels[("n_down", net)] = NMOS_Y - 1.3 - index * TRACK_PITCH
for index, net in enumerate(n_up_nets):
    channels[("n_up", net)] = NMOS_Y + 4.0 + 0.6 + index * TRACK_PITCH
for index, net in enumerate(p_down):
    channels[("p_down", net)] = PMOS_Y - 1.3 - index * TRACK_PITCH
for index, net in enumerate(p_up):
    channels[("p_up", net)] = PMOS_Y + 2.0 + 0.6 + index * TRACK_PITCH

# ---------------------------------------------------------------
# Straps, tracks and joins
# ---------------------------------------------------------------
right = max(nmos_end, pmos_end) + 1.0
nets = []
for _, _, _, net in straps:
    if net not in nets:
        nets.append(net)
join_x = {}
for net in nets:
    used = [key for key in channels if key[1] == net]
    if len(used) > 1:
        join_x[net] = right + len(join_x) * TRACK_PITCH

for (channel, net), y in channels.items():
    xs = [x for x, _, name, strap_net in straps if name == channel and strap_net == net]
    x1 = min(xs) - 0.2
    x2 = max(xs) + 0.2
    if net in join_x:
        x2 = join_x[net] + 0.2
        square("Via3", join_x[net], y, VIA)
    if net in PORTS:
        x2 = max(x2, right + TRACK_PITCH * len(nets) + 1.0)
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
label_x = right + TRACK_PITCH * len(nets) + 0.5
for net in PORTS:
    y = max(y for (channel, strap_net), y in channels.items() if strap_net == net)
    box("Metal3.pin", label_x - 0.4, y - TRACK_WIDTH / 2, label_x + 0.4, y + TRACK_WIDTH / 2)
    top.shapes(layer["Metal3.pin"]).insert(pya.DText(net, label_x, y))

os.makedirs("build/gds", exist_ok=True)
layout.write(f"build/gds/{CELL}.gds")
