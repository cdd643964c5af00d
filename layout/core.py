import math
import os

import pya

KH = 0.57    # fbh detector tap fraction, as kh in cells/divider.sp
CPAR = 44.0  # fF beside the array at fb, as cpar in cells/divider.sp

OUT = "build/gds"
PLOTS = "doc"
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL = (125, 0), (126, 0), (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# RULES IN UM
VIA = 0.19
PAD = 0.29      # via with 0.05 of metal all round
COLUMN = 0.56   # closest pitch of two via columns
TRACK = 0.31    # Metal2 track width
PITCH = 0.56    # track pitch
GAP = 0.35      # between the outlines of two neighbours in a row

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
kit = pya.Library.library_by_name("SG13_dev", "sg13g2")


def dbu(value):
    return int(round(value * 1000))


def box(cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(
        pya.Box(dbu(min(left, right)), dbu(min(bottom, top)), dbu(max(left, right)), dbu(max(bottom, top))))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def vertical(cell, layer, x, y1, y2, width):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(cell, layer, y, x1, x2, width):
    box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def via(cell, x, y, lower, upper):
    """Stack of vias from Metal lower to Metal upper (1 to 5), with pads."""
    cuts = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
    for level in range(lower, upper):
        square(cell, cuts[level], x, y, VIA)
    for level in range(lower, upper + 1):
        square(cell, metals[level], x, y, PAD)
        if lower < level < upper:
            # a lone pad is under the minimum Metal area
            box(cell, metals[level], x - PAD / 2, y - 0.28, x + PAD / 2, y + 0.28)


def label(cell, layer, text, left, bottom, right, top):
    box(cell, PIN[layer], left, bottom, right, top)
    cell.shapes(layout.layer(*TEXT[layer])).insert(
        pya.Text(text, pya.Trans(dbu((left + right) / 2), dbu((bottom + top) / 2))))


def pcell(name, **params):
    """One variant of a kit PCell, with its shapes per layer in um."""
    declaration = kit.layout().pcell_declaration(name)
    index = layout.add_pcell_variant(kit, declaration.id(), {key: str(value) for key, value in params.items()})
    cell = layout.cell(index)
    shapes = {}
    for layer in (ACTIV, GATPOLY, METAL1):
        found = set()
        iterator = cell.begin_shapes_rec(layout.layer(*layer))
        while not iterator.at_end():
            b = iterator.shape().bbox().transformed(iterator.trans())
            found.add((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
            iterator.next()
        shapes[layer] = sorted(found)
    bbox = cell.bbox()
    return index, shapes, (bbox.left / 1000, bbox.bottom / 1000, bbox.right / 1000, bbox.top / 1000)


# DEVICE ROWS
# A block is a row of nMOS at the bottom and a row of pMOS at the top, placed
# left to right in the order of its table, with a channel between them. Each
# net has a horizontal Metal2 track in the channel. nMOS terminals reach their
# tracks by straight Metal1 wires and pMOS terminals by straight Metal3 wires,
# so the two never meet. vss and vcore run as Metal1 rails outside the rows.
class Device:
    """A MOS, tap or dummy in a row: its terminals become via columns."""

    def __init__(self, name, kind, w="", l="", ng=1, d="", g="", s="", b=""):
        self.name, self.kind, self.body = name, kind, b
        if kind == "space":
            self.index, self.height, self.columns, self.left, self.right = None, 0.0, [], 0.0, float(w)
        elif kind in ("n", "p"):
            model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
            self.index, shapes, outline = pcell("nmos" if kind == "n" else "pmos", model=model, w=w, l=l, ng=ng)
            self.height = max(shape[3] for shape in shapes[ACTIV])
            strips = [shape for shape in shapes[METAL1] if shape[1] <= 0.05 and shape[3] >= self.height / 2]
            self.fingers = [shape for shape in shapes[GATPOLY]]
            # outer strips are the source, as in the schematic's as and ad
            self.columns = [((left + right) / 2, s if order % 2 == 0 else d, "sd")
                            for order, (left, _, right, _) in enumerate(strips)]
            self.gate = self.columns[0][0] - COLUMN
            self.columns.append((self.gate, g, "g"))
            self.left = min(self.gate - 0.15, outline[0] if kind == "n" else -0.18)
            implant = 0.18 if kind == "p" else 0.0
            self.right = max(self.columns[-2][0] + PAD / 2, max(shape[2] for shape in shapes[ACTIV]) + implant)
        else:
            # well or substrate tie, its net given as d
            self.index, shapes, outline = pcell("ntap1" if kind == "ntap" else "ptap1",
                                               w="1u" if kind == "ntap" else "0.78u", l="0.78u")
            self.height = 0.78
            self.strip = shapes[METAL1][0]
            self.columns = [((self.strip[0] + self.strip[2]) / 2, d, "tap")]
            self.left, self.right = outline[0] - 0.3, outline[2] + 0.3
            self.body = d


class Column:
    """A terminal of a placed device: its x, net, kind, device and the y of its
    ends towards the channel and away from it."""

    def __init__(self, x, net, kind, device, near, far):
        self.x, self.net, self.kind, self.device, self.near, self.far = x, net, kind, device, near, far


def place_row(cell, devices, y, upside, x_start=0.0):
    """Place a row left to right; returns its columns and where it ends."""
    columns = []
    x = x_start
    for device in devices:
        origin = x - device.left
        device.x = origin
        if device.index is None:
            x = origin + device.right + GAP
            continue
        cell.insert(pya.CellInstArray(device.index, pya.Trans(pya.Point(dbu(origin), dbu(y)))))
        if device.kind in ("n", "p"):
            # gate bar beyond the active, contacted at the gate column
            top = y + device.height
            bar = (top + 0.2, top + 0.5) if not upside else (y - 0.5, y - 0.2)
            for left, _, right, _ in device.fingers:
                if upside:
                    box(cell, GATPOLY, origin + left, bar[0], origin + right, y)
                else:
                    box(cell, GATPOLY, origin + left, top, origin + right, bar[1])
            gate = origin + device.gate
            box(cell, GATPOLY, gate - 0.15, bar[0], origin + device.fingers[-1][2], bar[1])
            middle = (bar[0] + bar[1]) / 2
            square(cell, CONT, gate, middle, 0.16)
            square(cell, METAL1, gate, middle, PAD)
            for offset, net, kind in device.columns:
                near = middle if kind == "g" else (top - 0.1 if not upside else y + 0.1)
                far = near if kind == "g" else (y + 0.1 if not upside else top - 0.1)
                columns.append(Column(origin + offset, net, kind, device.name, near, far))
        else:
            strip = device.strip
            near, far = y + strip[3] - 0.1, y + strip[1] + 0.1
            columns.append(Column(origin + device.columns[0][0], device.body, "tap", device.name,
                                  *((near, far) if not upside else (far, near))))
        x = origin + device.right + GAP
    return columns, x - GAP


def wells(cell, devices, bottom, top):
    """One n-well over each run of pMOS and taps that share a body net."""
    runs = []
    for device in devices:
        if device.kind == "space":
            runs.append((None, []))
        elif runs and runs[-1][0] == device.body:
            runs[-1][1].append(device)
        else:
            runs.append((device.body, [device]))
    for _, run in runs:
        if not run:
            continue
        box(cell, NWELL, run[0].x + run[0].left + 0.05, bottom, run[-1].x + run[-1].right - 0.05, top)


def block(name, groups, levels, ports, extra=None):
    """Two device rows over a channel. Each group of devices starts its nMOS and
    pMOS at one x. levels lists the tracks bottom to top; nets written in one
    entry share a level and must not overlap, and "-" leaves a level empty.
    extra draws what lies left of the rows and adds its x to the tracks."""
    cell = layout.create_cell(name)
    lower = [[device for device in group if device.kind in ("n", "ptap")] for group in groups]
    upper = [[device for device in group if device.kind in ("p", "ntap", "space")] for group in groups]

    lowest = max(device.height for group in lower for device in group)
    highest = max(device.height for group in upper for device in group)
    first = lowest + 2.2
    level = {net: first + order * PITCH for order, entry in enumerate(levels) for net in entry.split()}
    last = first + (len(levels) - 1) * PITCH
    row = last + 0.7 + 0.7 + 0.9
    straps = {False: (lowest + 0.9, lowest + 1.6), True: (row - 0.9, row - 1.6)}
    rails = {False: ("vss", -0.9), True: ("vcore", row + highest + 0.9)}

    columns, x = {False: [], True: []}, 0.0
    for group_lower, group_upper in zip(lower, upper):
        ends = [x]
        for upside, group in ((False, group_lower), (True, group_upper)):
            if group:
                placed, end = place_row(cell, group, row if upside else 0.0, upside, x)
                columns[upside] += placed
                ends.append(end)
        x = max(ends) + GAP
    width = x - GAP
    wells(cell, [device for group in upper for device in group], row - 1.0, row + highest + 0.5)

    spans = {}
    for upside in (False, True):
        rail, rail_y = rails[upside]
        horizontal(cell, METAL1, rail_y, -0.5, width + 0.5, 0.5)
        # source and drain strips of one net in one device are strapped, so only one wire goes down
        strapped = {}
        for column in columns[upside]:
            if column.kind == "sd" and column.net != rail:
                strapped.setdefault((column.device, column.net), []).append(column)
        chosen = set()
        for (device, net), group in strapped.items():
            if len(group) > 1:
                order = sorted({key[1] for key in strapped if key[0] == device and len(strapped[key]) > 1}).index(net)
                y = straps[upside][order]
                horizontal(cell, METAL2, y, group[0].x - PAD / 2, group[-1].x + PAD / 2, PAD)
                for column in group:
                    vertical(cell, METAL1, column.x, min(y, column.near), max(y, column.near), 0.16)
                    via(cell, column.x, y, 1, 2)
                pick = group[len(group) // 2]
                chosen.add(id(pick))
                pick.strap = y
        for column in columns[upside]:
            if column.net == rail and column.kind != "g":
                vertical(cell, METAL1, column.x, min(rail_y, column.far), max(rail_y, column.far), 0.16)
                if rail not in level or column.kind == "sd":
                    continue
            if column.kind == "sd" and (column.device, column.net) in strapped \
                    and len(strapped[column.device, column.net]) > 1 and id(column) not in chosen:
                continue
            track = level[column.net]
            start = getattr(column, "strap", column.near)
            if not upside:
                vertical(cell, METAL1, column.x, start, track + PAD / 2, 0.16)
                via(cell, column.x, track, 1, 2)
            else:
                if not hasattr(column, "strap"):
                    vertical(cell, METAL1, column.x, straps[True][0] - PAD / 2, start, 0.16)
                    start = straps[True][0]
                via(cell, column.x, start, 1 if start == straps[True][0] else 2, 3)
                vertical(cell, METAL3, column.x, track, start, 0.2)
                via(cell, column.x, track, 2, 3)
            spans.setdefault(column.net, []).append(column.x)

    if extra:
        extra(cell, level, spans)
    for entry in levels:
        shared = sorted((min(spans[net]), max(spans[net]), net) for net in entry.split() if net in spans)
        for (_, right, net), (left, _, other) in zip(shared, shared[1:]):
            assert left - right > PAD + 0.25, f"{net} and {other} overlap on their level"
    for net, xs in spans.items():
        # a track of one via still needs the least Metal2 area
        horizontal(cell, METAL2, level[net], min(xs) - PAD / 2, max(max(xs) + PAD / 2, min(xs) + 0.5), TRACK)
    for net in ports:
        if net in spans:
            xs = spans[net]
            label(cell, METAL2, net, min(xs) - PAD / 2, level[net] - TRACK / 2, max(xs) + PAD / 2,
                  level[net] + TRACK / 2)
        else:
            rail_y = [y for rail, y in rails.values() if rail == net][0]
            label(cell, METAL1, net, -0.5, rail_y - 0.25, width + 0.5, rail_y + 0.25)
    return cell


def mos(*rows):
    return [Device(*row) for row in rows]


def tap(kind, net):
    return Device(kind + net, kind, d=net)


# OUTPUT
# The GDS files and the plots doc/layout_<block>.png are generated here and
# never edited by hand.
def write(cell):
    os.makedirs(OUT, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(OUT, cell.name + ".gds"), options)
    view = pya.LayoutView()
    view.load_layout(os.path.join(OUT, cell.name + ".gds"), "sg13g2")
    view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    bbox = cell.bbox()
    width = 900
    height = max(120, int(width * bbox.height() / max(bbox.width(), 1)))
    view.save_image(os.path.join(PLOTS, f"layout_{cell.name}.png"), width, height)


# NON-OVERLAP GENERATOR
# The phase 2 half is the mirror image of the phase 1 half about the input
# inverter, so both phases see the same wiring. Each dead-time delay sits
# next to the centre, beside the NOR of the other phase that it blocks.
nonoverlap = block("nonoverlap", [[
    tap("ptap", "vss"),
    *mos(
        ("xmcn5", "n", "2u", "0.13u", 2, "p1b", "c1", "vss", "vss"),
        ("xmcn4", "n", "0.5u", "0.13u", 1, "c1", "b1", "vss", "vss"),
        ("xmcn3", "n", "0.3u", "0.13u", 1, "b1", "n1", "vss", "vss"),
        ("xmcn2", "n", "2u", "0.13u", 2, "p1", "a1", "vss", "vss"),
        ("xmcn1", "n", "0.5u", "0.13u", 1, "a1", "n1", "vss", "vss"),
        ("xman1", "n", "0.3u", "0.13u", 1, "n1", "gckb", "vss", "vss"),
        ("xman2", "n", "0.3u", "0.13u", 1, "n1", "f2", "vss", "vss"),
        ("xmen1", "n", "0.3u", "0.13u", 1, "e1", "p1", "vss", "vss"),
        ("xmen2", "n", "0.3u", "0.7u", 1, "f1", "e1", "vss", "vss"),
        ("xmin0", "n", "0.3u", "0.13u", 1, "gckb", "gck", "vss", "vss"),
        ("xmfn2", "n", "0.3u", "0.7u", 1, "f2", "e2", "vss", "vss"),
        ("xmfn1", "n", "0.3u", "0.13u", 1, "e2", "p2", "vss", "vss"),
        ("xmbn2", "n", "0.3u", "0.13u", 1, "n2", "f1", "vss", "vss"),
        ("xmbn1", "n", "0.3u", "0.13u", 1, "n2", "gck", "vss", "vss"),
        ("xmdn1", "n", "0.5u", "0.13u", 1, "a2", "n2", "vss", "vss"),
        ("xmdn2", "n", "2u", "0.13u", 2, "p2", "a2", "vss", "vss"),
        ("xmdn3", "n", "0.3u", "0.13u", 1, "b2", "n2", "vss", "vss"),
        ("xmdn4", "n", "0.5u", "0.13u", 1, "c2", "b2", "vss", "vss"),
        ("xmdn5", "n", "2u", "0.13u", 2, "p2b", "c2", "vss", "vss"),
    ),
    tap("ptap", "vss"),
    tap("ntap", "vcore"),
    *mos(
        ("xmcp5", "p", "4u", "0.13u", 2, "p1b", "c1", "vcore", "vcore"),
        ("xmcp4", "p", "1u", "0.13u", 1, "c1", "b1", "vcore", "vcore"),
        ("xmcp3", "p", "0.6u", "0.13u", 1, "b1", "n1", "vcore", "vcore"),
        ("xmcp2", "p", "4u", "0.13u", 2, "p1", "a1", "vcore", "vcore"),
        ("xmcp1", "p", "1u", "0.13u", 1, "a1", "n1", "vcore", "vcore"),
        ("xmap2", "p", "1.2u", "0.13u", 1, "n1", "gckb", "k1", "vcore"),
        ("xmap1", "p", "1.2u", "0.13u", 1, "k1", "f2", "vcore", "vcore"),
        ("xmep1", "p", "0.3u", "0.7u", 1, "e1", "p1", "vcore", "vcore"),
        ("xmep2", "p", "0.6u", "0.13u", 1, "f1", "e1", "vcore", "vcore"),
    ),
    tap("ntap", "vcore"),
    *mos(
        ("xmip0", "p", "0.6u", "0.13u", 1, "gckb", "gck", "vcore", "vcore"),
        ("xmfp2", "p", "0.6u", "0.13u", 1, "f2", "e2", "vcore", "vcore"),
        ("xmfp1", "p", "0.3u", "0.7u", 1, "e2", "p2", "vcore", "vcore"),
        ("xmbp1", "p", "1.2u", "0.13u", 1, "k2", "f1", "vcore", "vcore"),
        ("xmbp2", "p", "1.2u", "0.13u", 1, "n2", "gck", "k2", "vcore"),
        ("xmdp1", "p", "1u", "0.13u", 1, "a2", "n2", "vcore", "vcore"),
        ("xmdp2", "p", "4u", "0.13u", 2, "p2", "a2", "vcore", "vcore"),
        ("xmdp3", "p", "0.6u", "0.13u", 1, "b2", "n2", "vcore", "vcore"),
        ("xmdp4", "p", "1u", "0.13u", 1, "c2", "b2", "vcore", "vcore"),
        ("xmdp5", "p", "4u", "0.13u", 2, "p2b", "c2", "vcore", "vcore"),
    ),
    tap("ntap", "vcore"),
]], ["p1b p2b", "c1 c2", "b1 b2", "a1 a2", "n1 n2", "p1 p2", "e1 e2", "gckb", "f1", "f2", "gck", "k1 k2"],
    ["gck", "p1", "p1b", "p2", "p2b", "vcore", "vss"])


# CLOCK GATE
# The two latch inverters and their write gates sit side by side, so x and xb
# see the same wiring.
clock_gate = block("clock_gate", [[
    tap("ptap", "vss"),
    *mos(
        ("xmin0", "n", "0.3u", "0.13u", 1, "ckb", "clk", "vss", "vss"),
        ("xmdn1", "n", "0.3u", "0.4u", 1, "c1", "ckb", "vss", "vss"),
        ("xmdn2", "n", "0.3u", "0.8u", 1, "c2", "c1", "vss", "vss"),
        ("xmdn3", "n", "0.3u", "0.13u", 1, "ckd", "c2", "vss", "vss"),
        ("xmdn4", "n", "0.3u", "0.13u", 1, "ckdb", "ckd", "vss", "vss"),
        ("xmhn1", "n", "0.5u", "0.13u", 1, "hold", "ckb", "h1", "vss"),
        ("xmhn2", "n", "0.5u", "0.13u", 1, "h1", "ckdb", "vss", "vss"),
        ("xmhn3", "n", "0.3u", "0.13u", 1, "holdb", "hold", "vss", "vss"),
    ),
    tap("ptap", "vss"),
    *mos(
        ("xman3", "n", "1.2u", "0.13u", 1, "a2", "bias_ok", "vss", "vss"),
        ("xman2", "n", "1.2u", "0.13u", 1, "a1", "en", "a2", "vss"),
        ("xman1", "n", "1.2u", "0.13u", 1, "nd", "pass", "a1", "vss"),
        ("xmwn1", "n", "0.6u", "0.13u", 1, "dd", "nd", "vss", "vss"),
        ("xmtn1", "n", "0.6u", "0.13u", 1, "x", "holdb", "dd", "vss"),
        ("xmln2", "n", "0.4u", "0.25u", 1, "x", "xb", "vss", "vss"),
        ("xmln1", "n", "0.4u", "0.25u", 1, "xb", "x", "vss", "vss"),
        ("xmtn2", "n", "0.6u", "0.13u", 1, "xb", "holdb", "nd", "vss"),
        ("xmfn1", "n", "0.3u", "0.13u", 1, "q", "xb", "vss", "vss"),
        ("xmgn2", "n", "0.6u", "0.13u", 1, "g1", "q", "vss", "vss"),
        ("xmgn1", "n", "0.6u", "0.13u", 1, "gb", "ckd", "g1", "vss"),
        ("xmgn3", "n", "0.6u", "0.13u", 1, "gck", "gb", "vss", "vss"),
    ),
    tap("ptap", "vss"),
    tap("ntap", "vcore"),
    *mos(
        ("xmip0", "p", "0.6u", "0.13u", 1, "ckb", "clk", "vcore", "vcore"),
        ("xmdp1", "p", "0.6u", "0.4u", 1, "c1", "ckb", "vcore", "vcore"),
        ("xmdp2", "p", "0.6u", "0.8u", 1, "c2", "c1", "vcore", "vcore"),
        ("xmdp3", "p", "0.6u", "0.13u", 1, "ckd", "c2", "vcore", "vcore"),
        ("xmdp4", "p", "0.6u", "0.13u", 1, "ckdb", "ckd", "vcore", "vcore"),
        ("xmhp1", "p", "0.8u", "0.13u", 1, "hold", "ckb", "vcore", "vcore"),
        ("xmhp2", "p", "0.5u", "0.13u", 1, "hold", "ckdb", "vcore", "vcore"),
        ("xmhp3", "p", "0.6u", "0.13u", 1, "holdb", "hold", "vcore", "vcore"),
    ),
    tap("ntap", "vcore"),
    *mos(
        ("xmap3", "p", "0.8u", "0.13u", 1, "nd", "bias_ok", "vcore", "vcore"),
        ("xmap2", "p", "0.8u", "0.13u", 1, "nd", "en", "vcore", "vcore"),
        ("xmap1", "p", "0.8u", "0.13u", 1, "nd", "pass", "vcore", "vcore"),
        ("xmwp1", "p", "1.2u", "0.13u", 1, "dd", "nd", "vcore", "vcore"),
        ("xmtp1", "p", "0.6u", "0.13u", 1, "x", "hold", "dd", "vcore"),
        ("xmlp2", "p", "0.8u", "0.25u", 1, "x", "xb", "vcore", "vcore"),
        ("xmlp1", "p", "0.8u", "0.25u", 1, "xb", "x", "vcore", "vcore"),
        ("xmtp2", "p", "0.6u", "0.13u", 1, "xb", "hold", "nd", "vcore"),
        ("xmfp1", "p", "0.6u", "0.13u", 1, "q", "xb", "x", "vcore"),
        ("xmgp2", "p", "0.6u", "0.13u", 1, "gb", "q", "vcore", "vcore"),
        ("xmgp1", "p", "0.6u", "0.13u", 1, "gb", "ckd", "vcore", "vcore"),
        ("xmgp3", "p", "1.2u", "0.13u", 1, "gck", "gb", "vcore", "vcore"),
    ),
    tap("ntap", "vcore"),
]], ["clk", "ckb", "c1", "c2", "ckd", "ckdb", "h1", "hold", "holdb", "bias_ok", "a2", "en", "a1",
    "pass", "nd", "dd", "x", "xb", "q", "g1", "gb", "gck"],
    ["clk", "pass", "en", "bias_ok", "gck", "vcore", "vss"])


# COMPARATOR
# Groups run from the bias and preamplifier through the decision stage and
# buffer to the bias monitor, so most nets stay inside one group. A DC net or
# an empty level lies between the tracks of each differential pair.
# Input pair and its bleed loads: two halves of each device in ABBA order
# with a dummy at each end. Diode loads likewise. The decision pair, its diode
# loads and its cross-coupled pair are each placed as a mirrored pair about
# one centre.
comparator = block("comparator", [
    # bias and preamplifier
    [
        tap("ptap", "vss"),
        *mos(
            ("xmb", "n", "5u", "1u", 5, "ibias", "ibias", "vss", "vss"),
            ("xmr1", "n", "1u", "1u", 1, "rt", "ibias", "vss", "vss"),
            ("xmr2", "n", "2u", "1u", 2, "rd", "vref", "rt", "vss"),
            ("xmt1", "n", "8u", "1u", 8, "tail1", "ibias", "vss", "vss"),
            ("dummy_n1", "n", "4u", "1u", 1, "vss", "vss", "vss", "vss"),
            ("xm1a", "n", "4u", "1u", 1, "pa", "fb", "tail1", "vss"),
            ("xm2a", "n", "4u", "1u", 1, "pb", "vref", "tail1", "vss"),
            ("xm2b", "n", "4u", "1u", 1, "pb", "vref", "tail1", "vss"),
            ("xm1b", "n", "4u", "1u", 1, "pa", "fb", "tail1", "vss"),
            ("dummy_n2", "n", "4u", "1u", 1, "vss", "vss", "vss", "vss"),
        ),
        tap("ntap", "vcore"),
        *mos(
            ("dummy_p1", "p", "0.5u", "1u", 1, "vcore", "vcore", "vcore", "vcore"),
            ("xmc1a", "p", "3u", "1u", 6, "pa", "rd", "vcore", "vcore"),
            ("xmc2a", "p", "3u", "1u", 6, "pb", "rd", "vcore", "vcore"),
        ),
        tap("ntap", "vcore"),
        *mos(
            ("xmc2b", "p", "3u", "1u", 6, "pb", "rd", "vcore", "vcore"),
            ("xmc1b", "p", "3u", "1u", 6, "pa", "rd", "vcore", "vcore"),
            ("dummy_p2", "p", "0.5u", "1u", 1, "vcore", "vcore", "vcore", "vcore"),
        ),
    ],
    # decision stage under the diode loads, tails outside
    [
        tap("ptap", "vss"),
        *mos(
            ("xmt2", "n", "10u", "1u", 10, "tail2", "ibias", "vss", "vss"),
            ("xm7", "n", "1.5u", "0.15u", 1, "la", "pa", "tail2", "vss"),
            ("xm8", "n", "1.5u", "0.15u", 1, "lb", "pb", "tail2", "vss"),
        ),
        tap("ntap", "vcore"),
        *mos(
            ("dummy_p3", "p", "1u", "0.5u", 1, "vcore", "vcore", "vcore", "vcore"),
            ("xm3a", "p", "1u", "0.5u", 1, "pa", "pa", "vcore", "vcore"),
            ("xm4a", "p", "1u", "0.5u", 1, "pb", "pb", "vcore", "vcore"),
            ("xm4b", "p", "1u", "0.5u", 1, "pb", "pb", "vcore", "vcore"),
            ("xm3b", "p", "1u", "0.5u", 1, "pa", "pa", "vcore", "vcore"),
            ("dummy_p4", "p", "1u", "0.5u", 1, "vcore", "vcore", "vcore", "vcore"),
            ("xmf", "p", "0.5u", "0.13u", 1, "la", "bias_ok", "vcore", "vcore"),
            ("xm9", "p", "0.9u", "0.13u", 3, "la", "la", "vcore", "vcore"),
            ("xm11", "p", "1.45u", "0.13u", 5, "la", "lb", "vcore", "vcore"),
            ("xm12", "p", "1.45u", "0.13u", 5, "lb", "la", "vcore", "vcore"),
            ("xm10", "p", "0.9u", "0.13u", 3, "lb", "lb", "vcore", "vcore"),
        ),
    ],
    # output buffer and inverter
    [
        *mos(
            ("xm13", "n", "0.6u", "0.13u", 1, "bd", "la", "tail3", "vss"),
            ("xmt3", "n", "0.3u", "1.3u", 1, "tail3", "bd", "vss", "vss"),
            ("xm14", "n", "0.6u", "0.13u", 1, "bo", "lb", "tail3", "vss"),
            ("xm17", "n", "0.3u", "0.13u", 1, "pass", "bo", "vss", "vss"),
        ),
        tap("ptap", "vss"),
        *mos(
            ("xm15", "p", "0.5u", "0.2u", 1, "bd", "bd", "vcore", "vcore"),
            ("xm16", "p", "0.5u", "0.2u", 1, "bo", "bd", "vcore", "vcore"),
            ("xm18", "p", "0.6u", "0.13u", 1, "pass", "bo", "vcore", "vcore"),
        ),
        tap("ntap", "vcore"),
    ],
    # bias monitor
    [
        tap("ptap", "vss"),
        *mos(
            ("xmi3", "n", "0.3u", "0.13u", 1, "bias_ok", "senseb", "vss", "vss"),
            ("xmi1", "n", "0.3u", "0.13u", 1, "senseb", "sense", "vss", "vss"),
            ("xmr6", "n", "1u", "1u", 1, "od", "od", "ot", "vss"),
            ("xmr5", "n", "0.5u", "4u", 1, "ot", "ibias", "vss", "vss"),
            ("xmw", "n", "0.15u", "14u", 1, "sense", "vref", "vss", "vss"),
        ),
        tap("ntap", "vcore"),
        *mos(
            ("xmi4", "p", "0.6u", "0.13u", 1, "bias_ok", "senseb", "vcore", "vcore"),
            ("xmi2", "p", "0.6u", "0.13u", 1, "senseb", "sense", "vcore", "vcore"),
            ("xmr7", "p", "0.5u", "1u", 1, "od", "od", "vcore", "vcore"),
            ("xmr4", "p", "1.5u", "1u", 3, "sense", "od", "vcore", "vcore"),
            ("xmr3", "p", "2u", "1u", 4, "rd", "rd", "vcore", "vcore"),
        ),
    ],
], ["vss", "tail1 tail2 tail3 ot", "rt sense", "fb senseb", "pa", "ibias", "pb", "bd od", "vref", "bo",
    "la", "-", "lb", "pass", "bias_ok", "rd", "vcore"],
    ["fb", "vref", "ibias", "pass", "bias_ok", "vcore", "vss"])


# DIVIDER
# Piece lengths follow the equations of cells/divider.sp.
RSQ, RHEAD, RTOTAL = 129.18, 35.0, 240e3  # ohm per um at 2 um width, both heads, whole ladder
VBASE, VSTEP = 1.155, 0.006
K = [0.6 / (VBASE + code * VSTEP) for code in range(16)]
LHIGH = ((1 - KH) * RTOTAL / 20 - RHEAD) / RSQ
LMID = ((KH - K[0]) * RTOTAL / 2 - RHEAD) / RSQ
LLOW = (K[15] * RTOTAL / 22 - RHEAD) / RSQ
LTAP = [((K[code] - K[code + 1]) * RTOTAL - RHEAD) / RSQ for code in range(15)]

# body of each piece as in the schematic: o over an n-well tied to vout, s over the substrate
UPPER_WELLS = "oooooo" "s" "oooo" "s" "ooo" "s" "oo" "s" "o" "s" "o"
TAP_WELLS = "osososososososo"
LOWER_WELLS = "sososso" "sso" "ssso" "ssssssss"

# capacitors as sides in um, from the same equations
CUNIT = 1.5 * 1.6 * 1.6 + 0.16 * 1.6
KMID = 0.6 / (VBASE + 7.5 * VSTEP)
KFIT = (K[0] + K[15]) / 4 + KMID / 2
CTOTAL = CUNIT / ((K[0] - K[15]) / 15)
CUP = KFIT * CTOTAL - 7.5 * CUNIT
CDOWN = CTOTAL - CUP - 15 * CUNIT - CPAR
CLADDER, CTAPS = 1000.0, 13.0
CLTOP = (CLADDER + CTAPS) * K[8] / (1 - K[8])


def side(femtofarads):
    return (math.sqrt(0.0256 + 6 * femtofarads) - 0.16) / 3


PIECE = 2.9      # piece pitch
BASE = -9.0      # bottom of every piece
RISER = 0.8      # pitch of the capacitor risers left of the rows
BUSES = ["m0", "m1", "m2", "m3", "vss", "fb", "vout", "t8"]
# Wide spacing keeps fb's share of wire capacitance small, because the
# capacitive ratio at fb counts only on 44 fF beside the comparator input.
BUS_Y = {net: -10.0 + order * 2.0 for order, net in enumerate(BUSES)}
BUS_X = {}       # where each bus is tapped
PLATES = 6.0     # bottom of every MIM
ISLAND = 4.0     # centre of the Metal5 islands under the top plates


def riser(cell, level, spans, net, x, y):
    """A Metal3 wire from a pad at (x, y) to the net's track."""
    vertical(cell, METAL3, x, min(y, level[net]), max(y, level[net]), 0.2)
    via(cell, x, level[net], 2, 3)
    spans.setdefault(net, []).append(x)


def ladder_row(cell, level, spans, left, lengths, wells, nodes):
    """One row of pieces in series. nodes names the nets of junctions: 0 is
    the start, j lies between pieces j and j + 1. Every piece is drawn in one
    orientation, and a dummy of its neighbour's length ends the row on each
    side, so the end pieces see the same surroundings as the inner ones."""
    lengths = [round(length / 0.005) * 0.005 for length in lengths]
    slots = [lengths[0], *lengths, lengths[-1]]
    xs = [left + slot * PIECE for slot in range(len(slots))]
    for x, length in zip(xs, slots):
        index, _, _ = pcell("rppd", w="2u", l=f"{length:.3f}u", b=0)
        cell.insert(pya.CellInstArray(index, pya.Trans(pya.Point(dbu(x), dbu(BASE)))))
    top = [BASE + length for length in slots]
    count = len(lengths)

    # series jumpers, alternately at the top and the bottom
    for junction in range(1, count):
        upper = junction % 2 == 1
        if upper:
            box(cell, METAL1, xs[junction] + 0.02, min(top[junction], top[junction + 1]) + 0.13,
                xs[junction + 1] + 1.98, max(top[junction], top[junction + 1]) + 0.43)
        else:
            box(cell, METAL1, xs[junction] + 0.02, BASE - 0.43, xs[junction + 1] + 1.98, BASE - 0.13)

    # taps, each in the gap right of the first piece of its junction
    for junction, net in nodes.items():
        gap = xs[junction] + 2.0 + (PIECE - 2.0) / 2
        piece = max(junction, 1)
        if junction in (0, count):
            y = top[piece] + 0.28 if junction % 2 else BASE - 0.28
        else:
            y = min(top[junction], top[junction + 1]) + 0.28 if junction % 2 else BASE - 0.28
        box(cell, METAL1, min(gap, xs[piece] + 1.0) - PAD / 2, y - 0.15, max(gap, xs[piece] + 1.0) + PAD / 2, y + 0.15)
        via(cell, gap, y, 1, 3)
        riser(cell, level, spans, net, gap, y)

    # dummies, shorted and tied to vss
    for slot in (0, count + 1):
        middle = xs[slot] + 1.0
        vertical(cell, METAL1, middle, BASE - 0.43, top[slot] + 0.43, 0.5)
        via(cell, middle, BASE - 0.28, 1, 3)
        riser(cell, level, spans, "vss", middle, BASE - 0.28)

    # n-wells tied to vout below the pieces
    slot = 1
    while slot <= count:
        if wells[slot - 1] != "o":
            slot += 1
            continue
        end = slot
        while end + 1 <= count and wells[end] == "o":
            end += 1
        box(cell, NWELL, xs[slot] - 0.4, BASE - 3.4, xs[end] + 2.4, max(top[slot:end + 1]) + 0.6)
        index, _, _ = pcell("ntap1", w="1u", l="0.78u")
        cell.insert(pya.CellInstArray(index, pya.Trans(pya.Point(dbu(xs[slot] + 0.5), dbu(BASE - 2.39)))))
        slot = end + 1
    return xs[-1] + 2.0


def capacitor(cell, x, y, size, top_net, bottom_net, taps):
    """A MIM at (x, y) with its bottom plate and its top plate (through an
    island of Metal5 below it) taken down to their buses."""
    index, _, _ = pcell("cmim", w=f"{size:.3f}u", l=f"{size:.3f}u")
    cell.insert(pya.CellInstArray(index, pya.Trans(pya.Point(dbu(x), dbu(y)))))
    island = x + 1.2
    box(cell, TOPMETAL1, island - 0.82, ISLAND - 0.63, island + 0.82, y + 1.2)
    island_bus(cell, island, top_net)
    for tap_x in taps:
        m5_to_bus(cell, tap_x, y - 0.1, bottom_net)


def island_bus(cell, x, net):
    square(cell, TOPVIA1, x, ISLAND, 0.42)
    square(cell, METAL5, x, ISLAND, 0.62)
    m5_to_bus(cell, x, ISLAND, net)


def m5_to_bus(cell, x, y, net):
    vertical(cell, METAL5, x, BUS_Y[net], y, 0.5)
    square(cell, VIA4, x, BUS_Y[net], VIA)
    square(cell, METAL5, x, BUS_Y[net], 0.5)
    square(cell, METAL4, x, BUS_Y[net], PAD)
    BUS_X.setdefault(net, []).append(x)



def divider_left(cell, level, spans):
    # ladder rows, right to left: the tap chain, the upper and the lower section
    count_tap, count_high = len(LTAP), 22
    right = -(len(BUSES) + 2) * RISER
    left_taps = right - (count_tap + 2) * PIECE
    left_upper = left_taps - 2.0 - (count_high + 2) * PIECE
    left_lower = left_upper - 2.0 - (count_high + 2) * PIECE
    ladder_row(cell, level, spans, left_taps, LTAP, TAP_WELLS,
               {junction: f"t{junction}" for junction in range(16)})
    ladder_row(cell, level, spans, left_upper, [LHIGH] * 20 + [LMID] * 2, UPPER_WELLS,
               {0: "vout", 20: "fbh", 22: "t0"})
    ladder_row(cell, level, spans, left_lower, [LLOW] * 22, LOWER_WELLS, {0: "t15", 22: "vss"})

    # vout bus under every well tap, fed at the ladder's top end
    horizontal(cell, METAL1, BASE - 2.0, left_lower, right - 1.0, 0.6)
    vertical(cell, METAL1, left_upper + 2.0 + (PIECE - 2.0) / 2, BASE - 2.0, BASE - 0.28, 0.2)

    # capacitors over the ladder: the compensation pair, the fb pair, then
    # the trim array in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, which puts the
    # centre of every bit on the centre of the row
    x = left_lower + 2.0
    for femtofarads, top_net, bottom_net in ((CLTOP, "vout", "t8"), (CLADDER, "t8", "vss"),
                                             (CUP, "vout", "fb"), (CDOWN, "fb", "vss")):
        size = round(side(femtofarads) / 0.005) * 0.005
        capacitor(cell, x, PLATES, size, top_net, bottom_net, [x + size - 1.2])
        x += size + 4.0
    units = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
    first = x
    for bit in units:
        index, _, _ = pcell("cmim", w="1.6u", l="1.6u")
        cell.insert(pya.CellInstArray(index, pya.Trans(pya.Point(dbu(x), dbu(PLATES)))))
        m5_to_bus(cell, x + 0.8, PLATES - 0.1, f"m{bit}")
        x += 3.3
    box(cell, TOPMETAL1, first - 2.0, PLATES + 0.8 - 0.82, x - 3.3 + 1.6 + 0.02, PLATES + 0.8 + 0.82)
    box(cell, TOPMETAL1, first - 2.0, ISLAND - 0.63, first - 2.0 + 1.64, PLATES + 0.8)
    island_bus(cell, first - 2.0 + 0.82, "fb")

    # buses to the risers
    for order, net in enumerate(BUSES):
        x_riser = -1.2 - order * RISER
        horizontal(cell, METAL4, BUS_Y[net], min(BUS_X[net]) - 0.25, x_riser + PAD / 2, 0.3)
        via(cell, x_riser, BUS_Y[net], 3, 4)
        riser(cell, level, spans, net, x_riser, BUS_Y[net])


divider = block("divider", [
    # taps 0 to 3 onto grp0, and grp0 onto fb
    [
        tap("ptap", "vss"),
        *mos(
            ("xsw0n", "n", "0.5u", "0.13u", 1, "t0", "a0", "grp0", "vss"),
            ("xsw1n", "n", "0.5u", "0.13u", 1, "t1", "a1", "grp0", "vss"),
            ("xsw2n", "n", "0.5u", "0.13u", 1, "t2", "a2", "grp0", "vss"),
            ("xsw3n", "n", "0.5u", "0.13u", 1, "t3", "a3", "grp0", "vss"),
            ("xsg0n", "n", "0.5u", "0.13u", 1, "grp0", "b0", "fb", "vss"),
        ),
        tap("ntap", "vcore"),
        *mos(
            ("xsw0p", "p", "0.5u", "0.13u", 1, "t0", "a0b", "grp0", "vcore"),
            ("xsw1p", "p", "0.5u", "0.13u", 1, "t1", "a1b", "grp0", "vcore"),
            ("xsw2p", "p", "0.5u", "0.13u", 1, "t2", "a2b", "grp0", "vcore"),
            ("xsw3p", "p", "0.5u", "0.13u", 1, "t3", "a3b", "grp0", "vcore"),
            ("xsg0p", "p", "0.5u", "0.13u", 1, "grp0", "b0b", "fb", "vcore"),
        ),
    ],
    # taps 4 to 7 onto grp1, and grp1 onto fb
    [
        tap("ptap", "vss"),
        *mos(
            ("xsw4n", "n", "0.5u", "0.13u", 1, "t4", "a0", "grp1", "vss"),
            ("xsw5n", "n", "0.5u", "0.13u", 1, "t5", "a1", "grp1", "vss"),
            ("xsw6n", "n", "0.5u", "0.13u", 1, "t6", "a2", "grp1", "vss"),
            ("xsw7n", "n", "0.5u", "0.13u", 1, "t7", "a3", "grp1", "vss"),
            ("xsg1n", "n", "0.5u", "0.13u", 1, "grp1", "b1", "fb", "vss"),
        ),
        tap("ntap", "vcore"),
        *mos(
            ("xsw4p", "p", "0.5u", "0.13u", 1, "t4", "a0b", "grp1", "vcore"),
            ("xsw5p", "p", "0.5u", "0.13u", 1, "t5", "a1b", "grp1", "vcore"),
            ("xsw6p", "p", "0.5u", "0.13u", 1, "t6", "a2b", "grp1", "vcore"),
            ("xsw7p", "p", "0.5u", "0.13u", 1, "t7", "a3b", "grp1", "vcore"),
            ("xsg1p", "p", "0.5u", "0.13u", 1, "grp1", "b1b", "fb", "vcore"),
        ),
    ],
    # taps 8 to 11 onto grp2, and grp2 onto fb
    [
        tap("ptap", "vss"),
        *mos(
            ("xsw8n", "n", "0.5u", "0.13u", 1, "t8", "a0", "grp2", "vss"),
            ("xsw9n", "n", "0.5u", "0.13u", 1, "t9", "a1", "grp2", "vss"),
            ("xsw10n", "n", "0.5u", "0.13u", 1, "t10", "a2", "grp2", "vss"),
            ("xsw11n", "n", "0.5u", "0.13u", 1, "t11", "a3", "grp2", "vss"),
            ("xsg2n", "n", "0.5u", "0.13u", 1, "grp2", "b2", "fb", "vss"),
        ),
        tap("ntap", "vcore"),
        *mos(
            ("xsw8p", "p", "0.5u", "0.13u", 1, "t8", "a0b", "grp2", "vcore"),
            ("xsw9p", "p", "0.5u", "0.13u", 1, "t9", "a1b", "grp2", "vcore"),
            ("xsw10p", "p", "0.5u", "0.13u", 1, "t10", "a2b", "grp2", "vcore"),
            ("xsw11p", "p", "0.5u", "0.13u", 1, "t11", "a3b", "grp2", "vcore"),
            ("xsg2p", "p", "0.5u", "0.13u", 1, "grp2", "b2b", "fb", "vcore"),
        ),
    ],
    # taps 12 to 15 onto grp3, and grp3 onto fb
    [
        tap("ptap", "vss"),
        *mos(
            ("xsw12n", "n", "0.5u", "0.13u", 1, "t12", "a0", "grp3", "vss"),
            ("xsw13n", "n", "0.5u", "0.13u", 1, "t13", "a1", "grp3", "vss"),
            ("xsw14n", "n", "0.5u", "0.13u", 1, "t14", "a2", "grp3", "vss"),
            ("xsw15n", "n", "0.5u", "0.13u", 1, "t15", "a3", "grp3", "vss"),
            ("xsg3n", "n", "0.5u", "0.13u", 1, "grp3", "b3", "fb", "vss"),
        ),
        tap("ntap", "vcore"),
        *mos(
            ("xsw12p", "p", "0.5u", "0.13u", 1, "t12", "a0b", "grp3", "vcore"),
            ("xsw13p", "p", "0.5u", "0.13u", 1, "t13", "a1b", "grp3", "vcore"),
            ("xsw14p", "p", "0.5u", "0.13u", 1, "t14", "a2b", "grp3", "vcore"),
            ("xsw15p", "p", "0.5u", "0.13u", 1, "t15", "a3b", "grp3", "vcore"),
            ("xsg3p", "p", "0.5u", "0.13u", 1, "grp3", "b3b", "fb", "vcore"),
        ),
    ],
    # low-bit predecode
    [
        tap("ptap", "vss"),
        *mos(
            ("xlo0n1", "n", "0.3u", "0.13u", 1, "a0", "trim1", "vss", "vss"),
            ("xlo0n2", "n", "0.3u", "0.13u", 1, "a0", "trim0", "vss", "vss"),
            ("xlob0n", "n", "0.3u", "0.13u", 1, "a0b", "a0", "vss", "vss"),
            ("xlo1n1", "n", "0.3u", "0.13u", 1, "a1", "trim1", "vss", "vss"),
            ("xlo1n2", "n", "0.3u", "0.13u", 1, "a1", "trim0b", "vss", "vss"),
            ("xlob1n", "n", "0.3u", "0.13u", 1, "a1b", "a1", "vss", "vss"),
            ("xlo2n1", "n", "0.3u", "0.13u", 1, "a2", "trim1b", "vss", "vss"),
            ("xlo2n2", "n", "0.3u", "0.13u", 1, "a2", "trim0", "vss", "vss"),
            ("xlob2n", "n", "0.3u", "0.13u", 1, "a2b", "a2", "vss", "vss"),
            ("xlo3n1", "n", "0.3u", "0.13u", 1, "a3", "trim1b", "vss", "vss"),
            ("xlo3n2", "n", "0.3u", "0.13u", 1, "a3", "trim0b", "vss", "vss"),
            ("xlob3n", "n", "0.3u", "0.13u", 1, "a3b", "a3", "vss", "vss"),
        ),
        tap("ntap", "vcore"),
        *mos(
            ("xlo0p1", "p", "0.6u", "0.13u", 1, "a0m", "trim1", "vcore", "vcore"),
            ("xlo0p2", "p", "0.6u", "0.13u", 1, "a0", "trim0", "a0m", "vcore"),
            ("xlob0p", "p", "0.3u", "0.13u", 1, "a0b", "a0", "vcore", "vcore"),
            ("xlo1p1", "p", "0.6u", "0.13u", 1, "a1m", "trim1", "vcore", "vcore"),
            ("xlo1p2", "p", "0.6u", "0.13u", 1, "a1", "trim0b", "a1m", "vcore"),
            ("xlob1p", "p", "0.3u", "0.13u", 1, "a1b", "a1", "vcore", "vcore"),
            ("xlo2p1", "p", "0.6u", "0.13u", 1, "a2m", "trim1b", "vcore", "vcore"),
            ("xlo2p2", "p", "0.6u", "0.13u", 1, "a2", "trim0", "a2m", "vcore"),
            ("xlob2p", "p", "0.3u", "0.13u", 1, "a2b", "a2", "vcore", "vcore"),
            ("xlo3p1", "p", "0.6u", "0.13u", 1, "a3m", "trim1b", "vcore", "vcore"),
            ("xlo3p2", "p", "0.6u", "0.13u", 1, "a3", "trim0b", "a3m", "vcore"),
            ("xlob3p", "p", "0.3u", "0.13u", 1, "a3b", "a3", "vcore", "vcore"),
        ),
    ],
    # high-bit predecode
    [
        tap("ptap", "vss"),
        *mos(
            ("xhi0n1", "n", "0.3u", "0.13u", 1, "b0", "trim3", "vss", "vss"),
            ("xhi0n2", "n", "0.3u", "0.13u", 1, "b0", "trim2", "vss", "vss"),
            ("xhib0n", "n", "0.3u", "0.13u", 1, "b0b", "b0", "vss", "vss"),
            ("xhi1n1", "n", "0.3u", "0.13u", 1, "b1", "trim3", "vss", "vss"),
            ("xhi1n2", "n", "0.3u", "0.13u", 1, "b1", "trim2b", "vss", "vss"),
            ("xhib1n", "n", "0.3u", "0.13u", 1, "b1b", "b1", "vss", "vss"),
            ("xhi2n1", "n", "0.3u", "0.13u", 1, "b2", "trim3b", "vss", "vss"),
            ("xhi2n2", "n", "0.3u", "0.13u", 1, "b2", "trim2", "vss", "vss"),
            ("xhib2n", "n", "0.3u", "0.13u", 1, "b2b", "b2", "vss", "vss"),
            ("xhi3n1", "n", "0.3u", "0.13u", 1, "b3", "trim3b", "vss", "vss"),
            ("xhi3n2", "n", "0.3u", "0.13u", 1, "b3", "trim2b", "vss", "vss"),
            ("xhib3n", "n", "0.3u", "0.13u", 1, "b3b", "b3", "vss", "vss"),
        ),
        tap("ntap", "vcore"),
        *mos(
            ("xhi0p1", "p", "0.6u", "0.13u", 1, "b0m", "trim3", "vcore", "vcore"),
            ("xhi0p2", "p", "0.6u", "0.13u", 1, "b0", "trim2", "b0m", "vcore"),
            ("xhib0p", "p", "0.3u", "0.13u", 1, "b0b", "b0", "vcore", "vcore"),
            ("xhi1p1", "p", "0.6u", "0.13u", 1, "b1m", "trim3", "vcore", "vcore"),
            ("xhi1p2", "p", "0.6u", "0.13u", 1, "b1", "trim2b", "b1m", "vcore"),
            ("xhib1p", "p", "0.3u", "0.13u", 1, "b1b", "b1", "vcore", "vcore"),
            ("xhi2p1", "p", "0.6u", "0.13u", 1, "b2m", "trim3b", "vcore", "vcore"),
            ("xhi2p2", "p", "0.6u", "0.13u", 1, "b2", "trim2", "b2m", "vcore"),
            ("xhib2p", "p", "0.3u", "0.13u", 1, "b2b", "b2", "vcore", "vcore"),
            ("xhi3p1", "p", "0.6u", "0.13u", 1, "b3m", "trim3b", "vcore", "vcore"),
            ("xhi3p2", "p", "0.6u", "0.13u", 1, "b3", "trim2b", "b3m", "vcore"),
            ("xhib3p", "p", "0.3u", "0.13u", 1, "b3b", "b3", "vcore", "vcore"),
        ),
    ],
    # trim inverters
    [
        tap("ptap", "vss"),
        *mos(
            ("xinv0n", "n", "0.3u", "0.13u", 1, "trim0b", "trim0", "vss", "vss"),
            ("xinv1n", "n", "0.3u", "0.13u", 1, "trim1b", "trim1", "vss", "vss"),
            ("xinv2n", "n", "0.3u", "0.13u", 1, "trim2b", "trim2", "vss", "vss"),
            ("xinv3n", "n", "0.3u", "0.13u", 1, "trim3b", "trim3", "vss", "vss"),
        ),
        tap("ntap", "vcore"),
        *mos(
            ("xinv0p", "p", "0.3u", "0.13u", 1, "trim0b", "trim0", "vcore", "vcore"),
            ("xinv1p", "p", "0.3u", "0.13u", 1, "trim1b", "trim1", "vcore", "vcore"),
            ("xinv2p", "p", "0.3u", "0.13u", 1, "trim2b", "trim2", "vcore", "vcore"),
            ("xinv3p", "p", "0.3u", "0.13u", 1, "trim3b", "trim3", "vcore", "vcore"),
        ),
    ],
    # array drivers, their pMOS in an n-well of vout
    [
        tap("ptap", "vss"),
        *mos(
            ("xdrv0n", "n", "1u", "0.13u", 1, "m0", "trim0", "vss", "vss"),
            ("xdrv1n", "n", "1u", "0.13u", 1, "m1", "trim1", "vss", "vss"),
            ("xdrv2n", "n", "1u", "0.13u", 1, "m2", "trim2", "vss", "vss"),
            ("xdrv3n", "n", "1u", "0.13u", 1, "m3", "trim3", "vss", "vss"),
        ),
        Device("space", "space", "1.5"),
        tap("ntap", "vout"),
        *mos(
            ("xdrv0p", "p", "1u", "0.13u", 1, "m0", "trim0", "vout", "vout"),
            ("xdrv1p", "p", "1u", "0.13u", 1, "m1", "trim1", "vout", "vout"),
            ("xdrv2p", "p", "1u", "0.13u", 1, "m2", "trim2", "vout", "vout"),
            ("xdrv3p", "p", "1u", "0.13u", 1, "m3", "trim3", "vout", "vout"),
        ),
        tap("ntap", "vout"),
    ],
], ["vss", "vout", *[f"t{code}" for code in range(16)], "grp0", "grp1", "grp2", "grp3", "-", "fb", "-", "fbh",
    "a0", "a1", "a2", "a3", "a0b", "a1b", "a2b", "a3b", "a0m a1m a2m a3m", "b0", "b1", "b2", "b3",
    "b0b", "b1b", "b2b", "b3b", "b0m b1m b2m b3m", "trim0", "trim1", "trim2", "trim3",
    "trim0b", "trim1b", "trim2b", "trim3b", "m0", "m1", "m2", "m3"],
    ["vout", "fb", "fbh", "trim0", "trim1", "trim2", "trim3", "vcore", "vss"], divider_left)

for top in (divider, nonoverlap, clock_gate, comparator):
    write(top)
