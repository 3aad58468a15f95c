# ---------------------------------------------------------------
# do_ccii.py  layout of the three conveyor variants
# ---------------------------------------------------------------
import os
import re
import sys

import pya

# ---------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------
# w and l in um as in cells/do_ccii_*.spice, one line per size group
SIZES = {
    "lh": """
        XMsw_t                         2      0.13  1
        XMtail                         6      2     2
        XM1 XM2                        12     2     2
        XM3 XM4                        6      4     1
        XMpsx XMpsp XMpsm XMps7        4      0.13  1
        XMpx XMpp XMpm                 18     2     2
        XMpcx XMpcp XMpcm              36     0.5   5
        XMncx XMncp XMncd              18     0.5   5
        XMnx XMnp                      18     2     5
        XMnsx XMnsp                    2      0.13  1
        XMbx XMbp                      4.95   1     1
        XMbpx XMbpp                    9.9    8     1
        XMd1 XMd2 XMd3 XMd4 XMd5 XMd6 XMd7 XMd8  0.8   6  1
        XM71 XM72 XM73 XM74 XM75 XM76 XM77 XM11  0.8   6  1
        XMnsd                          4      0.13  1
        XMc7                           15.75  0.5   4
        XMns7                          3.5    0.13  1
        XMc1                           2.25   0.5   1
        XMns1                          0.5    0.13  1
        XMp7                           31.5   2     4
        XMpc7                          31.5   0.5   4
        XMps1                          1      0.13  1
        XMp1                           4.5    2     1
        XMpc1                          4.5    0.5   1
        XMoffg XMoffl XMoffd           0.5    0.13  1
        XMoffx XMoffp                  0.5    0.5   1
        XRz                            1      200   1
        XCc                            25.82  25.82 1
    """,
    "b": """
        XMsw_t                         2      0.13  1
        XMtail                         4      2     1
        XM1 XM2                        8      2     1
        XM3 XM4                        4      4     1
        XMpsx XMpsp XMpsm XMps7        4      0.13  1
        XMpx XMpp XMpm                 9.6    2     1
        XMpcx XMpcp XMpcm              19.2   0.5   2
        XMncx XMncp XMncd              9.6    0.5   2
        XMnx XMnp                      9.6    2     2
        XMnsx XMnsp                    2      0.13  1
        XMbx XMbp                      2.64   1     1
        XMbpx XMbpp                    5.28   8     1
        XMd1 XMd2 XMd3 XMd4 XMd5 XMd6 XMd7 XMd8  0.42  6  1
        XM71 XM72 XM73 XM74 XM75 XM76 XM77 XM11  0.42  6  1
        XMnsd                          4      0.13  1
        XMc7                           8.4    0.5   2
        XMns7                          3.5    0.13  1
        XMc1                           1.2    0.5   1
        XMns1                          0.5    0.13  1
        XMp7                           16.8   2     2
        XMpc7                          16.8   0.5   2
        XMps1                          1      0.13  1
        XMp1                           2.4    2     1
        XMpc1                          2.4    0.5   1
        XMoffg XMoffl XMoffd           0.5    0.13  1
        XMoffx XMoffp                  0.5    0.5   1
        XRz                            1      200   1
        XCc                            25.82  25.82 1
    """,
    "s": """
        XMsw_t                         2      0.13  1
        XMtail                         8      2     2
        XM1 XM2                        16     2     2
        XM3 XM4                        8      4     1
        XMpsx XMpsp XMpsm XMps7        4      0.13  1
        XMpx XMpp XMpm                 18     2     2
        XMpcx XMpcp XMpcm              36     0.5   5
        XMncx XMncp XMncd              18     0.5   5
        XMnx XMnp                      18     2     5
        XMnsx XMnsp                    2      0.13  1
        XMbx XMbp                      4.95   1     1
        XMbpx XMbpp                    9.9    8     1
        XMd1 XMd2 XMd3 XMd4 XMd5 XMd6 XMd7 XMd8  0.8   6  1
        XM71 XM72 XM73 XM74 XM75 XM76 XM77 XM11  0.8   6  1
        XMnsd                          4      0.13  1
        XMc7                           15.75  0.5   4
        XMns7                          3.5    0.13  1
        XMc1                           2.25   0.5   1
        XMns1                          0.5    0.13  1
        XMp7                           31.5   2     4
        XMpc7                          31.5   0.5   4
        XMps1                          1      0.13  1
        XMp1                           4.5    2     1
        XMpc1                          4.5    0.5   1
        XMoffg XMoffl XMoffd           0.5    0.13  1
        XMoffx XMoffp                  0.5    0.5   1
        XRz                            1      300   1
        XCc                            48.3   48.3  1
    """,
}

# ---------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------
# Rows from the bottom. NAME/K is one of K equal parts of NAME, dN/dP
# a dummy of that size tied to vss or vdd, and A~B two equal devices
# interleaved finger by finger as ABBA between dummies.
MIRROR = ["XMd1", "XM71", "XMd2", "XM72", "XMd3", "XM73", "XMd4", "XM74", "XM11",
          "XMd5", "XM75", "XMd6", "XM76", "XMd7", "XM77", "XMd8"]
ROWS = [
    ("n", ["dN:XMd1"] + MIRROR + ["dN:XMd1"]),
    ("n", ["XMnsd", "XMns7", "XMns1", "XMncd", "XMc7", "XMc1", "XMoffd", "XMoffx", "XMoffp"]),
    ("n", ["XMnsx", "XMncx", "XMbx", "XMnx~XMnp", "XMbp", "XMncp", "XMnsp"]),
    ("n", ["dN:XM1/2", "XM1/2", "XM2/2", "XM2/2", "XM1/2", "dN:XM1/2", "XMtail", "XMsw_t"]),
    ("p", ["dP:XM3/2", "XM3/2", "XM4/2", "XM4/2", "XM3/2", "dP:XM3/2",
           "XMoffg", "XMoffl", "XMbpx", "XMbpp"]),
    ("p", ["XMpsx", "XMpsp", "XMpsm", "dP:XMpx/2", "XMpx/2", "XMpp/2", "XMpm/2", "XMpm/2",
           "XMpp/2", "XMpx/2", "dP:XMpx/2", "XMps7", "XMp7/2", "XMp1", "XMp7/2", "XMps1"]),
    ("p", ["XMpcx", "XMpcp", "XMpcm", "XMpc7", "XMpc1"]),
]
PORTS = "y x xs zp zm7 zm1 en enb vbn vbp vcn vcp vdd vss".split()
RES_SEGMENT = 50.0      # nulling resistor folded in lengths near this

# ---------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "m3pin": (30, 2),
}
VIA = 0.19
PAD = 0.29             # metal around a via, 0.05 on every side
TRACK_PITCH = 0.52
SPINE_PITCH = 0.62
DEVICE_GAP = 0.8
CHANNEL_MARGIN = 0.5
TAP_HEIGHT = 1.0
WELL_GAP = 3.0         # ptap row to the n-well edge


def snap(value):
    return round(value / 0.005) * 0.005


def fmt(value):
    return ("%.4f" % value).rstrip("0").rstrip(".") + "u"


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, kind, x, y):
        self.square(kind, x, y, VIA / 2)

    def pcell(self, name, params, x, y):
        sub = self.layout.create_cell(name, "SG13_dev", params)
        if sub is None:
            sys.exit("PCell %s not found in SG13_dev" % name)
        self.cell.insert(pya.DCellInstArray(sub.cell_index(), pya.DTrans(snap(x), snap(y))))
        return sub

    def shapes_of(self, sub, layer):
        result = []
        for shape in sub.each_shape(self.layout.layer(*LAYERS[layer])):
            if not shape.is_text():
                result.append(shape.dbbox())
        return result


# ---------------------------------------------------------------
# Schematic and size table
# ---------------------------------------------------------------
def read_schematic(path):
    devices = {}
    order = []
    with open(path) as handle:
        for line in handle:
            if not line.startswith("X"):
                continue
            words = line.split()
            name = words[0]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            devices[name] = {"nets": nets[:-1], "model": nets[-1], "params": params}
            order.append(name)
    return devices, order


def value_um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    if not match:
        sys.exit("unreadable size %s" % text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def size_table(text):
    table = {}
    for line in text.strip().splitlines():
        words = line.split()
        w, l, ng = float(words[-3]), float(words[-2]), int(words[-1])
        for name in words[:-3]:
            table[name] = (w, l, ng)
    return table


def check_sizes(table, devices):
    wrong = []
    for name, device in devices.items():
        if name not in table:
            wrong.append("%s missing from the size table" % name)
            continue
        params = device["params"]
        drawn = (value_um(params["w"]), value_um(params["l"]), int(params.get("ng", "1")))
        if any(abs(a - b) > 1e-6 for a, b in zip(drawn, table[name])):
            wrong.append("%s: schematic %s, table %s" % (name, drawn, table[name]))
    for name in table:
        if name not in devices:
            wrong.append("%s in the size table but not in the schematic" % name)
    if wrong:
        sys.exit("size table disagrees with the schematic:\n  " + "\n  ".join(wrong))


# ---------------------------------------------------------------
# Rows of transistors
# ---------------------------------------------------------------
def expand(kind, tokens, table):
    result = []
    for token in tokens:
        if "~" not in token:
            result.append(token)
            continue
        first, second = token.split("~")
        count = table[first][2]
        dummy = "d%s:%s/%d" % (kind.upper(), first, count)
        order = [first if letter == "A" else second for letter in ("ABBA" * count)[:2 * count]]
        result += [dummy] + ["%s/%d" % (name, count) for name in order] + [dummy]
    return result


def unit_of(token, table, devices):
    dummy = token.startswith("dN:") or token.startswith("dP:")
    name = token[3:] if dummy else token
    parts = 1
    if "/" in name:
        name, count = name.split("/")
        parts = int(count)
    w, l, ng = table[name]
    if ng % parts == 0:
        ng_unit = ng // parts
    elif ng == 1:
        ng_unit = 1
    else:
        sys.exit("%s cannot be split in %d" % (token, parts))
    if dummy:
        rail = "vss" if token.startswith("dN") else "vdd"
        nets = [rail] * 4
    else:
        nets = devices[name]["nets"]
    return {"name": name, "w": w / parts, "l": l, "ng": ng_unit, "nets": nets}


def place_row(draw, kind, units, x0, y0):
    """Places a row with its active bottom at y0; returns connection points."""
    model = "nmos" if kind == "n" else "pmos"
    x = x0
    sd_points, gate_points = [], []
    for unit in units:
        params = {"model": "sg13_lv_" + model, "w": fmt(unit["w"]), "l": fmt(unit["l"]),
                  "ng": unit["ng"]}
        probe = draw.layout.create_cell(model, "SG13_dev", params)
        left = min(b.left for b in draw.shapes_of(probe, "activ"))
        sub = draw.pcell(model, params, x - left, y0)
        dx = snap(x - left)
        drain, gate, source = unit["nets"][0], unit["nets"][1], unit["nets"][2]

        strips = sorted({(round(b.center().x, 3), b.top) for b in draw.shapes_of(sub, "m1")})
        for index, (cx, top) in enumerate(strips):
            net = source if index % 2 == 0 else drain
            sd_points.append((net, cx + dx, y0 + top))

        fingers = sorted(draw.shapes_of(sub, "poly"), key=lambda b: b.left)
        bar_left = fingers[0].left + dx
        bar_right = fingers[-1].right + dx
        if bar_right - bar_left < 0.30:
            middle = (bar_left + bar_right) / 2
            bar_left, bar_right = middle - 0.15, middle + 0.15
        draw.box("poly", bar_left, y0 - 0.50, bar_right, y0 - 0.18)
        contacts = []
        for finger in fingers:
            if finger.width() >= 0.30 - 1e-6:
                contacts.append(finger.center().x + dx)
        if not contacts:
            contacts.append((bar_left + bar_right) / 2)
        for cx in contacts:
            draw.square("cont", cx, y0 - 0.35, 0.08)
        draw.box("m1", contacts[0] - 0.13, y0 - 0.48, contacts[-1] + 0.13, y0 - 0.22)
        middle = contacts[len(contacts) // 2]
        gate_points.append((gate, middle, y0 - 0.48))

        right = max(b.right for b in draw.shapes_of(sub, "activ")) + dx
        x = right + DEVICE_GAP
    return sd_points, gate_points, x - DEVICE_GAP


def pack_tracks(spans):
    """Left-edge packing of (net, x1, x2) spans into tracks."""
    tracks = []
    assignment = {}
    for net, x1, x2 in sorted(spans, key=lambda span: span[1]):
        for index, last in enumerate(tracks):
            if x1 - last >= SPINE_PITCH:
                tracks[index] = x2
                assignment[net] = index
                break
        else:
            tracks.append(x2)
            assignment[net] = len(tracks) - 1
    return assignment, len(tracks)


# ---------------------------------------------------------------
# Cell
# ---------------------------------------------------------------
def build(variant, root):
    table = size_table(SIZES[variant])
    cell_name = "do_ccii_" + variant
    devices, _ = read_schematic(os.path.join(root, "cells", cell_name + ".spice"))
    check_sizes(table, devices)

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(cell_name)
    draw = Drawing(layout, top)

    used = set()
    for kind, tokens in ROWS:
        for token in expand(kind, tokens, table):
            if not token.startswith("d"):
                used.add(token.split("/")[0])
    missing = [name for name in devices if name.startswith("XM") and name not in used]
    if missing:
        sys.exit("devices not placed: " + " ".join(missing))

    # rows, channels and taps from the bottom
    channels = []      # (y_first_track, direction, points)
    taps = []          # (kind, y_center)
    right_of = {"n": 0.0, "p": 0.0}
    y = 0.0
    rows_drawn = []
    previous_kind = None
    for kind, tokens in ROWS:
        if previous_kind == "n" and kind == "p":
            y += WELL_GAP
            well_base = y
        tap_kind = "p" if kind == "n" else "n"
        taps.append((tap_kind, y + TAP_HEIGHT / 2))
        y += TAP_HEIGHT
        units = [unit_of(token, table, devices) for token in expand(kind, tokens, table)]
        gate_nets = {unit["nets"][1] for unit in units}
        gate_height = 2 * CHANNEL_MARGIN + len(gate_nets) * TRACK_PITCH
        gate_base = y
        y_row = snap(y + gate_height + 0.5)
        sd_points, gate_points, right = place_row(draw, kind, units, 0.0, y_row)
        right_of[kind] = max(right_of[kind], snap(right))
        row_top = max(point[2] for point in sd_points)
        sd_nets = {point[0] for point in sd_points}
        sd_base = row_top + CHANNEL_MARGIN
        y = sd_base + 2 * CHANNEL_MARGIN + len(sd_nets) * TRACK_PITCH
        channels.append({"base": gate_base + CHANNEL_MARGIN, "down": True, "points": gate_points})
        channels.append({"base": sd_base + CHANNEL_MARGIN, "down": False, "points": sd_points})
        rows_drawn.append((kind, y_row, row_top))
        previous_kind = kind
    taps.append(("n", y + TAP_HEIGHT / 2))
    y += TAP_HEIGHT
    rows_top = y
    rows_right = max(right_of.values())

    # resistor and capacitor beside the pMOS rows, above the wider nMOS rows
    w_res, l_res, _ = table["XRz"]
    segments = max(2, 2 * round(l_res / RES_SEGMENT / 2))
    seg = l_res / segments
    res_x0 = right_of["p"] + 0.6 + WELL_GAP
    res_y0 = well_base + 1.0
    res_pitch = w_res + 1.2
    ends = []
    for index in range(segments):
        xr = res_x0 + index * res_pitch
        draw.pcell("rppd", {"w": fmt(w_res), "l": fmt(seg), "b": 0}, xr, res_y0)
        ends.append(xr + w_res / 2)
    for index in range(segments - 1):
        xa = res_x0 + index * res_pitch
        xb = xa + res_pitch
        if index % 2 == 0:
            draw.box("m1", xa + 0.02, res_y0 + seg + 0.13, xb + w_res - 0.02, res_y0 + seg + 0.43)
        else:
            draw.box("m1", xa + 0.02, res_y0 - 0.43, xb + w_res - 0.02, res_y0 - 0.13)
    res_term_y = res_y0 - 0.28
    res_nets = devices["XRz"]["nets"]
    fixed = {res_nets[0]: ends[0], res_nets[1]: ends[-1]}
    specials = {res_nets[0]: [res_term_y], res_nets[1]: [res_term_y]}
    for x_end, net in ((ends[0], res_nets[0]), (ends[-1], res_nets[1])):
        draw.via("via1", x_end, res_term_y)
        draw.box("m2", x_end - PAD / 2, res_term_y - 0.3, x_end + PAD / 2, res_term_y + 0.3)
        draw.via("via2", x_end, res_term_y)

    top_net, bottom_net = devices["XCc"]["nets"][0], devices["XCc"]["nets"][1]
    if top_net != res_nets[1]:
        sys.exit("the Miller capacitor's top plate must meet the resistor")
    cap_size = table["XCc"][0]
    cap_x = ends[-1] + 2.1
    cap_y = res_y0
    draw.pcell("cmim", {"w": fmt(cap_size), "l": fmt(cap_size)}, cap_x, cap_y)
    # top plate out to a Metal5 island left of the plate
    land_y = cap_y + cap_size / 2
    land_x = ends[-1]
    draw.box("tm1", land_x - 0.9, land_y - 0.9, cap_x + 1.5, land_y + 0.9)
    draw.square("m5", land_x, land_y, 0.5)
    draw.square("topvia1", land_x, land_y, 0.21)
    draw.via("via4", land_x, land_y)
    draw.square("m4", land_x, land_y, 0.3)
    draw.via("via3", land_x, land_y)
    specials[top_net].append(land_y)
    # bottom plate down to Metal3 below the plate
    plate_x = cap_x + 1.0
    plate_y = cap_y - 1.6
    draw.box("m5", cap_x - 0.6, cap_y - 2.2, cap_x + 2.0, cap_y - 0.6)
    draw.via("via4", plate_x, plate_y)
    draw.square("m4", plate_x, plate_y, 0.3)
    draw.via("via3", plate_x, plate_y)
    fixed[bottom_net] = plate_x
    specials.setdefault(bottom_net, []).append(plate_y)
    cell_right = cap_x + cap_size + 0.6

    # spines, one Metal3 column for every net that leaves its channel
    net_channels = {}
    for index, channel in enumerate(channels):
        for net, x, _ in channel["points"]:
            net_channels.setdefault(net, set()).add(index)
    spine_nets = [net for net, used_in in net_channels.items()
                  if len(used_in) > 1 or net in PORTS or net in fixed or net in specials]
    for net in list(fixed) + list(specials) + ["vss", "vdd"]:
        if net not in spine_nets:
            spine_nets.append(net)
    spine_x = dict(fixed)
    taken = sorted(fixed.values())
    wanted = []
    for net in spine_nets:
        if net in fixed:
            continue
        xs = sorted(x for channel in channels for n, x, _ in channel["points"] if n == net)
        wanted.append((xs[len(xs) // 2] if xs else rows_right / 2, net))
    for target, net in sorted(wanted):
        x = snap(target)
        step = 0
        while any(abs(x - other) < SPINE_PITCH for other in taken):
            step += 1
            x = snap(target + (step // 2 + 1) * SPINE_PITCH * (1 if step % 2 else -1) / 2)
        spine_x[net] = x
        taken.append(x)

    # tracks in every channel
    spine_y = {net: list(specials.get(net, [])) for net in spine_nets}
    for channel in channels:
        by_net = {}
        for net, x, y_end in channel["points"]:
            by_net.setdefault(net, []).append((x, y_end))
        spans = []
        for net, points in by_net.items():
            xs = [x for x, _ in points]
            if net in spine_x:
                xs.append(spine_x[net])
            x1, x2 = min(xs), max(xs)
            if x2 - x1 < 0.3:
                middle = (x1 + x2) / 2
                x1, x2 = middle - 0.15, middle + 0.15
            spans.append((net, x1, x2))
        assignment, count = pack_tracks(spans)
        channel["count"] = count
        for net, x1, x2 in spans:
            track_y = channel["base"] + assignment[net] * TRACK_PITCH
            if channel["down"]:
                track_y = channel["base"] + (count - 1 - assignment[net]) * TRACK_PITCH
            draw.box("m2", x1 - PAD / 2, track_y - PAD / 2, x2 + PAD / 2, track_y + PAD / 2)
            for x, y_end in by_net[net]:
                if channel["down"]:
                    draw.box("m1", x - PAD / 2, track_y - PAD / 2, x + PAD / 2, y_end)
                else:
                    draw.box("m1", x - 0.08, y_end, x + 0.08, track_y)
                    draw.square("m1", x, track_y, PAD / 2)
                draw.via("via1", x, track_y)
            if net in spine_x:
                draw.via("via2", spine_x[net], track_y)
                spine_y[net].append(track_y)

    # taps and wells
    for kind, y_center in taps:
        name = "ptap1" if kind == "p" else "ntap1"
        width = right_of["n" if kind == "p" else "p"]
        draw.pcell(name, {"w": fmt(width), "l": fmt(TAP_HEIGHT)}, 0.0, y_center - TAP_HEIGHT / 2)
        net = "vss" if kind == "p" else "vdd"
        x = spine_x[net]
        draw.via("via1", x, y_center)
        draw.box("m2", x - PAD / 2, y_center - 0.3, x + PAD / 2, y_center + 0.3)
        draw.via("via2", x, y_center)
        spine_y[net].append(y_center)
    p_rows = [row for row in rows_drawn if row[0] == "p"]
    n_taps = [y_center for kind, y_center in taps if kind == "n"]
    well_bottom = min(n_taps) - TAP_HEIGHT / 2 - 0.6
    draw.box("nwell", -0.6, well_bottom, right_of["p"] + 0.6, rows_top + 0.6)
    for kind, y_row, row_top in p_rows:
        draw.box("psd", -0.3, y_row - 0.3, right_of["p"] + 0.3, row_top + 0.3)

    # spines and port labels
    cell_top = max(rows_top, res_y0 + seg + 0.5, cap_y + cap_size + 0.6) + 1.0
    for net in spine_nets:
        ys = spine_y[net]
        if not ys:
            sys.exit("net %s has a spine but no connection" % net)
        y1, y2 = min(ys), max(ys)
        if net in PORTS:
            y2 = cell_top
        x = spine_x[net]
        draw.box("m3", x - PAD / 2, y1 - PAD / 2, x + PAD / 2, y2 + PAD / 2)
        if net in PORTS:
            draw.box("m3pin", x - PAD / 2, y2 - 1.0, x + PAD / 2, y2 + PAD / 2)
            label = pya.DText(net, pya.DTrans(snap(x), snap(y2 - 0.5)))
            top.shapes(draw.index["m3pin"]).insert(label)
    missing_ports = [net for net in PORTS if net not in spine_x]
    if missing_ports:
        sys.exit("ports without a connection: " + " ".join(missing_ports))

    return layout, top, (cell_right, cell_top)


def main():
    root = os.environ.get("PROJECT_ROOT", os.getcwd())
    out = os.path.join(root, "build", "gds")
    os.makedirs(out, exist_ok=True)
    variants = os.environ.get("VARIANTS", "lh b s").split()
    for variant in variants:
        layout, top, size = build(variant, root)
        for index in list(layout.each_top_cell()):
            if index != top.cell_index():
                layout.delete_cell(index)
        path = os.path.join(out, "do_ccii_%s.gds" % variant)
        layout.write(path)
        print("%s  %.1f x %.1f um" % (path, size[0], size[1]))


main()
