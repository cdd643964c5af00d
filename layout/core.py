import math
import os

import pya

KH = 0.57    # fbh detector tap fraction, as kh in cells/divider.sp
CPAR = 80.0  # fF beside the array at fb, as cpar in cells/divider.sp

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


class Stage:
    """A placed pair of rows in a cell of its own, with its tracks still open."""


def stage(name, groups, levels):
    """Two device rows over a channel. Each group of devices starts its nMOS and
    pMOS at one x. levels lists the tracks bottom to top; nets written in one
    entry share a level and must not overlap, and "-" leaves a level empty."""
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

    spans, metal3 = {}, []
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
                metal3.append((column.x, track))
            spans.setdefault(column.net, []).append(column.x)

    part = Stage()
    part.cell, part.level, part.levels, part.spans, part.width = cell, level, levels, spans, width
    part.rails = {net: y for net, y in rails.values()}
    part.metal3 = metal3
    return part


def tracks(part):
    for entry in part.levels:
        shared = sorted((min(part.spans[net]), max(part.spans[net]), net) for net in entry.split() if net in part.spans)
        for (_, right, net), (left, _, other) in zip(shared, shared[1:]):
            assert left - right > PAD + 0.25, f"{net} and {other} overlap on their level"
    for net, xs in part.spans.items():
        # a track of one via still needs the least Metal2 area
        horizontal(part.cell, METAL2, part.level[net], min(xs) - PAD / 2,
                   max(max(xs) + PAD / 2, min(xs) + 0.5), TRACK)


def block(name, groups, levels, ports, extra=None):
    """One stage as a whole block. extra draws what lies left of the rows and
    adds its x to the tracks."""
    part = stage(name, groups, levels)
    cell = part.cell
    if extra:
        extra(cell, part.level, part.spans)
    tracks(part)
    for net in ports:
        if net in part.spans:
            xs = part.spans[net]
            label(cell, METAL2, net, min(xs) - PAD / 2, part.level[net] - TRACK / 2, max(xs) + PAD / 2,
                  part.level[net] + TRACK / 2)
        else:
            label(cell, METAL1, net, -0.5, part.rails[net] - 0.25, part.width + 0.5, part.rails[net] + 0.25)
    return cell


def stack(name, parts, ports):
    """Stages stacked bottom to top, every second one mirrored, so that
    neighbours share a rail and a well. A net in two stages climbs from the
    track of one to the track of the next on Metal4, at an x clear of the
    pMOS wires of both."""
    cell = layout.create_cell(name)
    places = []
    for order, part in enumerate(parts):
        mirrored = order % 2 == 1
        offset = 0.0
        if order:
            shared = "vcore" if mirrored else "vss"
            below = places[-1](parts[order - 1].rails[shared])
            offset = below + part.rails[shared] if mirrored else below - part.rails[shared]
        places.append(lambda y, offset=offset, mirrored=mirrored: offset - y if mirrored else offset + y)
        cell.insert(pya.CellInstArray(part.cell.cell_index(), pya.Trans(0, mirrored, 0, dbu(offset))))

    # risers
    risers = []
    for net in sorted({net for part in parts for net in part.spans} - {"vss", "vcore"}):
        holders = [order for order, part in enumerate(parts) if net in part.spans]
        for a, b in zip(holders, holders[1:]):
            spans = parts[a].spans[net], parts[b].spans[net]
            low, high = max(min(xs) for xs in spans), min(max(xs) for xs in spans)
            centre = (low + high) / 2 if low <= high else (low if min(spans[0]) > max(spans[1]) else high)
            # pMOS wires that come down past this track
            blocked = [x for order in (a, b) for x, y in parts[order].metal3
                       if y < parts[order].level[net] + 0.6]
            for step in range(4000):
                x = round(centre + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1), 3)
                if x > 0.5 and all(abs(x - other) >= 0.6 for other in blocked) and all(abs(x - other[0]) >= 1.2 for other in risers):
                    break
            for xs in spans:
                xs.append(x)
            risers.append((x, places[a](parts[a].level[net]), places[b](parts[b].level[net])))
    for part in parts:
        tracks(part)
    for x, y1, y2 in risers:
        via(cell, x, y1, 2, 4)
        via(cell, x, y2, 2, 4)
        vertical(cell, METAL4, x, min(y1, y2), max(y1, y2), 0.3)

    # rails joined at the left edge on Metal2
    for net, x in (("vss", -1.0), ("vcore", -1.8)):
        ys = sorted({round(places[order](part.rails[net]), 3) for order, part in enumerate(parts)})
        if len(ys) == 1:
            continue
        for y in ys:
            horizontal(cell, METAL1, y, x - 0.3, 0.0, 0.5)
            via(cell, x, y, 1, 2)
        vertical(cell, METAL2, x, ys[0], ys[-1], 0.3)

    for net in ports:
        holders = [order for order, part in enumerate(parts) if net in part.spans]
        if holders:
            part, place = parts[holders[0]], places[holders[0]]
            xs, y = part.spans[net], place(part.level[net])
            box(cell, METAL2, min(xs) - PAD / 2, y - TRACK / 2, max(xs) + PAD / 2, y + TRACK / 2)
            label(cell, METAL2, net, min(xs) - PAD / 2, y - TRACK / 2, max(xs) + PAD / 2, y + TRACK / 2)
        else:
            y = places[0](parts[0].rails[net])
            box(cell, METAL1, -0.5, y - 0.25, parts[0].width + 0.5, y + 0.25)
            label(cell, METAL1, net, -0.5, y - 0.25, parts[0].width + 0.5, y + 0.25)
    cell.flatten(1, True)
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
# One stage a phase, the phase 2 stage mirrored over the phase 1 stage about
# their shared vcore rail, so both phases see the same wiring. Each dead-time
# delay sits left of its own NOR, so the cross-coupled f1 and f2 climb
# straight to the other NOR through the gap between the two.
def phase(number, nor, drivers, delay, other, clock):
    p, pb, e, f = f"p{number}", f"p{number}b", f"e{number}", f"f{number}"
    out, k, a, b, c = f"n{number}", f"k{number}", f"a{number}", f"b{number}", f"c{number}"
    return [
        # delay, then a gap for the two risers
        [tap("ptap", "vss"),
         *mos((f"xm{delay}n1", "n", "0.3u", "0.13u", 1, e, p, "vss", "vss"),
              (f"xm{delay}n2", "n", "0.3u", "0.45u", 1, f, e, "vss", "vss")),
         tap("ntap", "vcore"),
         *mos((f"xm{delay}p1", "p", "0.3u", "0.45u", 1, e, p, "vcore", "vcore"),
              (f"xm{delay}p2", "p", "0.6u", "0.13u", 1, f, e, "vcore", "vcore")),
         Device("space", "space", "2.4")],
        # NOR of the clock and the other phase's delay
        [*mos((f"xm{nor}n2", "n", "0.3u", "0.13u", 1, out, other, "vss", "vss"),
              (f"xm{nor}n1", "n", "0.3u", "0.13u", 1, out, clock, "vss", "vss"),
              (f"xm{nor}p1", "p", "1.2u", "0.13u", 1, k, other, "vcore", "vcore"),
              (f"xm{nor}p2", "p", "1.2u", "0.13u", 1, out, clock, k, "vcore"))],
        # driver chains
        [*mos((f"xm{drivers}n1", "n", "0.5u", "0.13u", 1, a, out, "vss", "vss"),
              (f"xm{drivers}n3", "n", "0.3u", "0.13u", 1, b, out, "vss", "vss"),
              (f"xm{drivers}n4", "n", "0.5u", "0.13u", 1, c, b, "vss", "vss"),
              (f"xm{drivers}n5", "n", "2u", "0.13u", 2, pb, c, "vss", "vss"),
              (f"xm{drivers}n2", "n", "2u", "0.13u", 2, p, a, "vss", "vss")),
         tap("ptap", "vss"),
         *mos((f"xm{drivers}p1", "p", "1u", "0.13u", 1, a, out, "vcore", "vcore"),
              (f"xm{drivers}p3", "p", "0.6u", "0.13u", 1, b, out, "vcore", "vcore"),
              (f"xm{drivers}p4", "p", "1u", "0.13u", 1, c, b, "vcore", "vcore"),
              (f"xm{drivers}p5", "p", "4u", "0.13u", 2, pb, c, "vcore", "vcore"),
              (f"xm{drivers}p2", "p", "4u", "0.13u", 2, p, a, "vcore", "vcore")),
         tap("ntap", "vcore")],
    ]


def length(devices):
    return sum(device.right - device.left for device in devices) + GAP * (len(devices) - 1)


# input inverter on the phase 1 stage, an equal gap on the phase 2 stage
inverter = [tap("ptap", "vss"), *mos(("xmin0", "n", "0.3u", "0.13u", 1, "gckb", "gck", "vss", "vss")),
            tap("ntap", "vcore"), *mos(("xmip0", "p", "0.6u", "0.13u", 1, "gckb", "gck", "vcore", "vcore"))]
gap = Device("space", "space", str(max(length(inverter[:2]), length(inverter[2:]))))
nonoverlap = stack("nonoverlap", [
    stage("nonoverlap_1", [inverter, *phase(1, "a", "c", "e", "f2", "gckb")],
          ["p1", "gckb a1", "f1 n1", "e1 k1 b1", "f2 c1", "gck p1b"]),
    stage("nonoverlap_2", [[gap], *phase(2, "b", "d", "f", "f1", "gck")],
          ["p2", "gck a2", "f2 n2", "e2 k2 b2", "f1 c2", "p2b"]),
], ["gck", "p1", "p1b", "p2", "p2b", "vcore", "vss"])


# CLOCK GATE
# The sense amplifier's loop and its filter sit in the middle of their group,
# so xn and xp stay short and see the same wiring.
clock_gate = block("clock_gate", [
    [tap("ptap", "vss"),
     *mos(("xmin0", "n", "0.3u", "0.13u", 1, "ckb", "clk", "vss", "vss"),
          ("xmdn1", "n", "0.3u", "0.4u", 1, "c1", "ckb", "vss", "vss"),
          ("xmdn2", "n", "0.3u", "0.8u", 1, "c2", "c1", "vss", "vss"),
          ("xmdn3", "n", "0.3u", "0.13u", 1, "ckd", "c2", "vss", "vss"),
          ("xmdn4", "n", "0.3u", "0.13u", 1, "ckdb", "ckd", "vss", "vss"),
          ("xmhn1", "n", "0.5u", "0.13u", 1, "hold", "ckb", "h1", "vss"),
          ("xmhn2", "n", "0.5u", "0.13u", 1, "h1", "ckdb", "vss", "vss")),
     tap("ntap", "vcore"),
     *mos(("xmip0", "p", "0.6u", "0.13u", 1, "ckb", "clk", "vcore", "vcore"),
          ("xmdp1", "p", "0.6u", "0.4u", 1, "c1", "ckb", "vcore", "vcore"),
          ("xmdp2", "p", "0.6u", "0.8u", 1, "c2", "c1", "vcore", "vcore"),
          ("xmdp3", "p", "0.6u", "0.13u", 1, "ckd", "c2", "vcore", "vcore"),
          ("xmdp4", "p", "0.6u", "0.13u", 1, "ckdb", "ckd", "vcore", "vcore"),
          ("xmhp1", "p", "1.6u", "0.13u", 1, "hold", "ckb", "vcore", "vcore"),
          ("xmhp2", "p", "0.5u", "0.13u", 1, "hold", "ckdb", "vcore", "vcore"))],
    [tap("ptap", "vss"),
     *mos(("xman3", "n", "1.2u", "0.13u", 1, "a2", "bias_ok", "vss", "vss"),
          ("xman2", "n", "1.2u", "0.13u", 1, "a1", "en", "a2", "vss"),
          ("xman1", "n", "1.2u", "0.13u", 1, "nd", "pass", "a1", "vss"),
          ("xmwn1", "n", "0.6u", "0.13u", 1, "dd", "nd", "vss", "vss")),
     tap("ntap", "vcore"),
     *mos(("xmap3", "p", "0.8u", "0.13u", 1, "nd", "bias_ok", "vcore", "vcore"),
          ("xmap2", "p", "0.8u", "0.13u", 1, "nd", "en", "vcore", "vcore"),
          ("xmap1", "p", "0.8u", "0.13u", 1, "nd", "pass", "vcore", "vcore"),
          ("xmwp1", "p", "1.2u", "0.13u", 1, "dd", "nd", "vcore", "vcore"))],
    [tap("ptap", "vss"),
     *mos(("xmst", "n", "1u", "0.13u", 1, "t", "hold", "vss", "vss"),
          ("xmsi1", "n", "0.6u", "0.13u", 1, "sa", "dd", "t", "vss"),
          ("xmsg1", "n", "1u", "0.13u", 1, "sa", "c1", "vss", "vss"),
          ("xmsn1", "n", "2.4u", "0.2u", 1, "xn", "xp", "sa", "vss"),
          ("xmfn1", "n", "0.3u", "0.13u", 1, "q", "xn", "vss", "vss"),
          ("xmsn2", "n", "2.4u", "0.2u", 1, "xp", "xn", "sb", "vss"),
          ("xmsg2", "n", "1u", "0.13u", 1, "sb", "c1", "vss", "vss"),
          ("xmsi2", "n", "0.6u", "0.13u", 1, "sb", "nd", "t", "vss")),
     tap("ntap", "vcore"),
     *mos(("xmsr3", "p", "0.3u", "0.13u", 1, "sa", "hold", "vcore", "vcore"),
          ("xmsr1", "p", "0.3u", "0.13u", 1, "xn", "hold", "vcore", "vcore"),
          ("xmsp1", "p", "4.8u", "0.2u", 1, "xn", "xp", "vcore", "vcore"),
          ("xmfp1", "p", "0.6u", "0.13u", 1, "q", "xn", "xp", "vcore"),
          ("xmsp2", "p", "4.8u", "0.2u", 1, "xp", "xn", "vcore", "vcore"),
          ("xmsr2", "p", "0.3u", "0.13u", 1, "xp", "hold", "vcore", "vcore"),
          ("xmsr4", "p", "0.3u", "0.13u", 1, "sb", "hold", "vcore", "vcore"))],
    [tap("ptap", "vss"),
     *mos(("xmgn2", "n", "0.6u", "0.13u", 1, "g1", "q", "vss", "vss"),
          ("xmgn1", "n", "0.6u", "0.13u", 1, "gb", "ckd", "g1", "vss"),
          ("xmgn3", "n", "0.6u", "0.13u", 1, "gck", "gb", "vss", "vss")),
     tap("ptap", "vss"),
     tap("ntap", "vcore"),
     *mos(("xmgp2", "p", "0.6u", "0.13u", 1, "gb", "q", "vcore", "vcore"),
          ("xmgp1", "p", "0.6u", "0.13u", 1, "gb", "ckd", "vcore", "vcore"),
          ("xmgp3", "p", "1.2u", "0.13u", 1, "gck", "gb", "vcore", "vcore")),
     tap("ntap", "vcore")],
], ["clk c2 ckdb bias_ok en pass dd", "ckb a2 sa sb g1", "h1 a1 t gck", "xn", "c1 gb", "xp", "ckd", "hold",
    "nd", "q"],
    ["clk", "pass", "en", "bias_ok", "gck", "vcore", "vss"])


# COMPARATOR
# One line a schematic device: kind, w and l in um, fingers, drain, gate, source.
COMPARATOR = {
    "xmb": ("n", 5, 5, 5, "ibias", "ibias", "vss"),
    "xmr1": ("n", 7, 5, 7, "rt", "ibias", "vss"),
    "xmr2": ("n", 7.6, 1, 4, "rd", "vref", "rt"),
    "xmr3": ("p", 3.4, 2, 2, "rd", "rd", "vcore"),
    "xmt1": ("n", 15, 5, 15, "tail1", "ibias", "vss"),
    "xm1": ("n", 6, 1, 2, "pa", "fb", "tail1"),
    "xm2": ("n", 6, 1, 2, "pb", "vref", "tail1"),
    "xmc1": ("p", 3.5, 2, 2, "pa", "rd", "vcore"),
    "xmc2": ("p", 3.5, 2, 2, "pb", "rd", "vcore"),
    "xm3": ("p", 2, 0.5, 2, "pa", "pa", "vcore"),
    "xm4": ("p", 2, 0.5, 2, "pb", "pb", "vcore"),
    "xmt2": ("n", 14, 5, 14, "tail2", "ibias", "vss"),
    "xm7": ("n", 3, 0.15, 2, "la", "pa", "tail2"),
    "xm8": ("n", 3, 0.15, 2, "lb", "pb", "tail2"),
    "xm9": ("p", 2.4, 0.13, 8, "la", "la", "vcore"),
    "xm10": ("p", 2.4, 0.13, 8, "lb", "lb", "vcore"),
    "xm11": ("p", 1.2, 0.13, 4, "la", "lb", "vcore"),
    "xm12": ("p", 1.2, 0.13, 4, "lb", "la", "vcore"),
    "xmf": ("p", 0.5, 0.13, 1, "la", "bias_ok", "vcore"),
    "xmt3": ("n", 1.8, 1.3, 2, "tail3", "bd", "vss"),
    "xm13": ("n", 1.2, 0.3, 2, "bd", "la", "tail3"),
    "xm14": ("n", 2.4, 0.3, 4, "bo", "lb", "tail3"),
    "xm15": ("p", 0.5, 0.2, 1, "bd", "bd", "vcore"),
    "xm16": ("p", 1, 0.2, 2, "bo", "bd", "vcore"),
    "xmh": ("n", 0.5, 10.5, 1, "tailh", "ibias", "vss"),
    "xms1": ("n", 0.5, 0.5, 1, "pa", "vref", "tailh"),
    "xms2": ("n", 0.5, 0.5, 1, "pb", "pass", "tailh"),
    "xm17": ("n", 0.45, 0.13, 1, "pass", "bo", "vss"),
    "xm18": ("p", 0.8, 0.13, 1, "pass", "bo", "vcore"),
    "xmr5": ("n", 0.5, 8, 1, "ot", "ibias", "vss"),
    "xmr6": ("n", 1, 1, 1, "od", "od", "ot"),
    "xmr7": ("p", 0.5, 1, 1, "od", "od", "vcore"),
    "xmr4": ("p", 1.5, 1, 3, "sense", "od", "vcore"),
    "xmw": ("n", 0.15, 14, 1, "sense", "vref", "vss"),
    "xmi1": ("n", 0.3, 0.13, 1, "senseb", "sense", "vss"),
    "xmi2": ("p", 0.6, 0.13, 1, "senseb", "sense", "vcore"),
    "xmi3": ("n", 0.3, 0.13, 1, "bias_ok", "senseb", "vss"),
    "xmi4": ("p", 0.6, 0.13, 1, "bias_ok", "senseb", "vcore"),
}


def part(name, suffix="", share=1):
    kind, width, length, fingers, drain, gate, source = COMPARATOR[name]
    assert share == 1 or fingers % share == 0 or fingers == 1, f"{name} does not split"
    return Device(name + suffix, kind, f"{width / share:g}u", f"{length:g}u", max(fingers // share, 1),
                  drain, gate, source, "vss" if kind == "n" else "vcore")


def halves(name):
    """Two parts of name's fingers; an odd count puts the extra finger in the first."""
    kind, width, length, fingers, drain, gate, source = COMPARATOR[name]
    if fingers % 2 == 0:
        return part(name, "a", 2), part(name, "b", 2)
    finger = width / fingers
    first, second = fingers - fingers // 2, fingers // 2
    body = "vss" if kind == "n" else "vcore"
    return (Device(name + "a", kind, f"{finger * first:g}u", f"{length:g}u", first, drain, gate, source, body),
            Device(name + "b", kind, f"{finger * second:g}u", f"{length:g}u", second, drain, gate, source, body))


def dummy(name, order):
    """One finger of name's halves, every terminal on its rail."""
    kind, width, length, fingers, *_ = COMPARATOR[name]
    rail = "vss" if kind == "n" else "vcore"
    finger = width / max(fingers, 2) if fingers > 1 else width / 2
    return Device(f"dummy_{name}_{order}", kind, f"{finger:g}u", f"{length:g}u", 1, rail, rail, rail, rail)


def pieces(name, *counts):
    """name's fingers as parallel devices of the given finger counts."""
    kind, width, length, fingers, drain, gate, source = COMPARATOR[name]
    assert sum(counts) == fingers, f"{name} has {fingers} fingers"
    body = "vss" if kind == "n" else "vcore"
    return [Device(f"{name}_{order}", kind, f"{width / fingers * count:g}u", f"{length:g}u", count,
                   drain, gate, source, body) for order, count in enumerate(counts)]


# Six stages stacked, each mirrored over its neighbour. The signal path
# takes the first two: the preamplifier, then the decision stage with the
# buffer and inverter beside it, so la, lb, bd and bo never leave one
# channel. The input pair and the diode loads are split into halves in ABBA
# order with dummies at the ends, and the bleed loads are interdigitated
# ABAB about the diodes, so pa and pb run the same length. The cross pair
# and the diode loads of the decision stage are mirrored about its centre.
# The long bias mirrors are cut into parts of at most five 5 um fingers,
# each between two substrate taps (LU.b), and fill the rows left over.
xm1a, xm1b = halves("xm1")
xm2a, xm2b = halves("xm2")
xmc1a, xmc1b = halves("xmc1")
xmc2a, xmc2b = halves("xmc2")
xm3a, xm3b = halves("xm3")
xm4a, xm4b = halves("xm4")
xm11a, xm11b = halves("xm11")
xm12a, xm12b = halves("xm12")
xmt1 = pieces("xmt1", 5, 5, 5)
xmt2 = pieces("xmt2", 4, 5, 5)
xmr1 = pieces("xmr1", 4, 3)
comparator = stack("comparator", [
    stage("comparator_preamplifier", [
        [tap("ptap", "vss"), part("xmr2"), tap("ptap", "vss"), dummy("xm1", 1), xm1a, xm2a, xm2b, xm1b,
         dummy("xm1", 2), tap("ptap", "vss"), xmt1[0], tap("ptap", "vss"),
         tap("ntap", "vcore"), xmc1a, xmc2a, dummy("xm3", 1), xm3a, xm4a, tap("ntap", "vcore"), xm4b, xm3b,
         dummy("xm3", 2), xmc1b, xmc2b, tap("ntap", "vcore")],
    ], ["vss", "tail1", "fb", "vref", "ibias", "rt", "rd", "-", "pa", "-", "pb", "-", "vcore"]),
    stage("comparator_decision", [
        [tap("ptap", "vss"), xmt2[0], tap("ntap", "vcore"), part("xmr3")],
        [tap("ptap", "vss"), part("xm7"), part("xm8"), tap("ptap", "vss"), part("xms1"), part("xms2"),
         tap("ptap", "vss"), tap("ntap", "vcore"), part("xmf"), part("xm9"), xm11a, xm12b, xm11b, xm12a, part("xm10")],
        [part("xm13"), part("xmt3"), part("xm14"), part("xm17"), tap("ptap", "vss"), part("xmh"),
         tap("ptap", "vss"),
         part("xm15"), part("xm16"), part("xm18"), tap("ntap", "vcore")],
    ], ["tailh", "vref", "tail2", "ibias", "pa", "tail3", "pb", "bd", "pass", "bo rd", "bias_ok", "la", "-", "lb"]),
    stage("comparator_monitor", [
        [tap("ptap", "vss"), part("xmi3"), part("xmi1"), part("xmr6"), part("xmr5"), part("xmw"),
         tap("ptap", "vss"), tap("ntap", "vcore"), part("xmi4"), part("xmi2"), tap("ntap", "vcore"), part("xmr7"),
         part("xmr4"), tap("ntap", "vcore")],
        [xmt2[1], tap("ptap", "vss")],
    ], ["tail2", "ot", "ibias", "od", "vref", "sense", "senseb", "bias_ok"]),
    stage("comparator_bias_1", [
        [tap("ptap", "vss"), xmt2[2], tap("ptap", "vss"), xmt1[1], tap("ptap", "vss")],
        [tap("ntap", "vcore")],
    ], ["tail2", "ibias", "tail1"]),
    stage("comparator_bias_2", [
        [tap("ptap", "vss"), xmt1[2], tap("ptap", "vss"), xmr1[0], tap("ptap", "vss"), tap("ntap", "vcore")],
    ], ["tail1", "ibias", "rt"]),
    stage("comparator_bias_3", [
        [tap("ptap", "vss"), xmr1[1], tap("ptap", "vss"), part("xmb"), tap("ptap", "vss")],
        [tap("ntap", "vcore")],
    ], ["rt", "ibias"]),
], ["fb", "vref", "ibias", "pass", "bias_ok", "vcore", "vss"])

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
# capacitive ratio at fb counts on only a small cpar beside the comparator input.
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
