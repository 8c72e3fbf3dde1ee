"""Draws the CTLE of circuits/ctle.sp on SG13G2 with the kit's PCells.

Run inside KLayout with the kit's technology:
  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/ctle_layout.py \
      -rd netlist=circuits/ctle.sp -rd out=build/gds/ctle.gds

Every size comes from the netlist by instance name. The rows below say where each instance
goes and which ones are matched; an instance that no row names is placed in the spare row of
its kind, so a resized netlist still draws.
"""

import math
import os
import re

import pya

UM = 1000

# rows from bottom to top: kind, role, groups (a tuple is one matched group). The output
# sinks sit among the loads, inside their substrate ring, to keep the outputs short.
ROWS = [
    ("cap", "capacitors", ["xcs", "xcs2", "xc0n", "xc0p", "xcslow"]),
    ("res", "loads", [("xrcmn", "xrln", "xrlp", "xrcmp"), ("xrl2n", "xrl2p"), ("xnsinkn", "xnsinkp"), "xrs", "xrs2",
                      ("xrparn", "xrparp"), ("xh0n", "xh0p"), "xrb"]),
    ("pmos", "pairs", [("xpinn", "xpinp"), ("xp2n", "xp2p")]),
    ("pmos", "tails", [("xptn", "xptp"), ("xpt2n", "xpt2p")]),
    ("pmos", "bias", ["xpref", "xpwide", ("xpref1", "xpref2"), "xpsu", "xpsubd", "xpinj", "xpsnk",
                      "xtgp", "xinvp1", "xinvpc"]),
    ("nmos", "nmos", [("xnref", "xnmir", "xnmir1", "xnmir2"), "xnsu", "xnkick", "xncm", "xnsnk",
                      "xtgn", "xinvn1", "xs0", "xinvnc", "xseries", "xshunt"]),
    ("res_flat", "shunt", ["xrshunt"]),
]
SPARE_ROW = {"nmos": "nmos", "pmos": "bias", "res": "loads", "cap": "capacitors"}
PORTS = ["in", "vref", "outp", "outn", "pk0", "pk1", "cal", "vdd", "vss"]

# matched units carry about this many fingers each
UNIT_FINGERS = 10

# wiring
WIRE = 300
PITCH = 1000
SPINE_PITCH = 1500
GAP = 1000
RING = 400
RING_SPACE = 1200


def read_netlist(path):
    """Instances of subcircuit ctle as {name: (nodes, model, params)}, and its ports."""
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    devices = {}
    ports = None
    inside = False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == "ctle":
            ports = words[2:]
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = (plain[:-1], plain[-1], params)
    if ports is None:
        raise RuntimeError("no subcircuit ctle in %s" % path)
    return devices, ports


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", value)
    if not match:
        raise RuntimeError("size %r is not understood" % value)
    number = float(match.group(1))
    return number * scale[match.group(2)] if match.group(2) else number * 1e6


def size(value_um):
    return ("%.4f" % value_um).rstrip("0").rstrip(".") + "u"


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("library SG13_dev is missing: set KLAYOUT_PATH to the kit's klayout folder")

    def layer(self, name):
        numbers = {
            "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
            "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
            "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2),
            "Metal4.text": (50, 25), "Metal3.text": (30, 25), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
            "TopMetal1": (126, 0),
        }
        if name not in self.layers:
            number, purpose = numbers[name]
            self.layers[name] = self.layout.layer(number, purpose)
        return self.layers[name]

    def box(self, name, x0, y0, x1, y1):
        box = pya.Box(int(round(min(x0, x1))), int(round(min(y0, y1))),
                      int(round(max(x0, x1))), int(round(max(y0, y1))))
        self.top.shapes(self.layer(name)).insert(box)

    def square(self, name, x, y, side):
        self.box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, net, metal, x, y):
        self.top.shapes(self.layer(metal + ".text")).insert(pya.Text(net, pya.Trans(pya.Point(int(x), int(y)))))

    def pcell(self, kind, params):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("PCell %s refused %r" % (kind, params))
        return cell

    def shapes_of(self, cell, name):
        found = set()
        for shape in cell.shapes(self.layer(name)).each():
            box = shape.bbox()
            found.add((box.left, box.bottom, box.right, box.top))
        return sorted(found)

    def place(self, cell, x, y, rotation=0):
        transform = pya.Trans(rotation, False, pya.Vector(int(x), int(y)))
        self.top.insert(pya.CellInstArray(cell.cell_index(), transform))
        return transform

    # via stacks, each cut with its pads
    def via1(self, x, y):
        self.square("Metal1", x, y, 290)
        self.square("Via1", x, y, 190)
        self.square("Metal2", x, y, 300)

    def via2(self, x, y):
        self.square("Metal2", x, y, 300)
        self.square("Via2", x, y, 190)
        self.square("Metal3", x, y, 300)

    def via3(self, x, y):
        self.square("Metal3", x, y, 300)
        self.square("Via3", x, y, 190)
        self.square("Metal4", x, y, 300)

    def via4(self, x, y):
        self.square("Metal4", x, y, 300)
        self.square("Via4", x, y, 190)
        self.square("Metal5", x, y, 300)


class Terminal:
    """Where a net leaves a device: a pad on layer metal at (x, y), wired upward."""

    def __init__(self, net, x, y, metal):
        self.net, self.x, self.y, self.metal = net, x, y, metal


class Placed:
    def __init__(self, left, bottom, right, top, terminals):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top
        self.terminals = terminals


def draw_mos(drawing, kind, w_um, l_um, fingers, nets, x, y):
    """One MOS unit with its gates joined and its strips brought to three pads above it."""
    drain, gate, source = nets
    cell = drawing.pcell(kind, {"w": size(w_um), "l": size(l_um), "ng": str(fingers)})
    height = max(b[3] for b in drawing.shapes_of(cell, "Activ"))
    strips = sorted({b for b in drawing.shapes_of(cell, "Metal1") if b[1] <= 20 and b[3] >= height - 20},
                    key=lambda b: b[0])
    gates = sorted(drawing.shapes_of(cell, "GatPoly"), key=lambda b: b[0])
    if len(strips) != fingers + 1 or len(gates) < fingers:
        raise RuntimeError("%s w=%s ng=%d: %d strips, %d gates" % (kind, w_um, fingers, len(strips), len(gates)))
    origin_x = x + 800
    drawing.place(cell, origin_x, y)

    def at(value):
        return origin_x + value

    # gates joined above the active area, contacted at the left
    poly_bottom, poly_top = y + height + 80, y + height + 400
    drawing.box("GatPoly", at(-800), poly_bottom, at(gates[-1][2]), poly_top)
    gate_x, gate_y = at(-620), y + height + 250
    drawing.square("Cont", gate_x, gate_y, 160)
    drawing.square("Metal1", gate_x, gate_y, 360)
    drawing.via1(gate_x, gate_y)

    # drains on the odd strips, joined by a bar above the gate bar
    odd = strips[1::2]
    bar_bottom, bar_top = y + height + 600, y + height + 900
    for strip in odd:
        drawing.box("Metal1", at(strip[0]), y + height - 100, at(strip[2]), bar_top)
    middle = odd[len(odd) // 2]
    drain_x = at((middle[0] + middle[2]) / 2)
    drawing.box("Metal1", min(at(odd[0][0]), drain_x - 145), bar_bottom,
                max(at(odd[-1][2]), drain_x + 145), bar_top)
    drawing.via1(drain_x, (bar_bottom + bar_top) / 2)

    # sources on the even strips, joined below and brought up beside the device
    even = strips[0::2]
    source_x = at(strips[-1][2]) + 700
    for strip in even:
        drawing.box("Metal1", at(strip[0]), y - 900, at(strip[2]), y + 100)
    drawing.box("Metal1", at(even[0][0]), y - 900, source_x + 145, y - 600)
    drawing.via1(source_x, y - 750)

    terminals = [Terminal(gate, gate_x, gate_y, "Metal2"),
                 Terminal(drain, drain_x, (bar_bottom + bar_top) / 2, "Metal2"),
                 Terminal(source, source_x, y - 750, "Metal2")]
    return Placed(x, y - 900, source_x + 150, bar_top, terminals)


def draw_resistor(drawing, w_um, l_um, bends, nets, x, y, flat):
    cell = drawing.pcell("rppd", {"w": size(w_um), "l": size(l_um), "b": str(bends)})
    probe = cell.bbox()
    rotation = 1 if flat else 0
    if flat:
        # turned a quarter, so the body lies along x
        origin = (x + 800 + probe.top, y + 800 - probe.left)
    else:
        origin = (x + 800 - probe.left, y - probe.bottom)
    transform = drawing.place(cell, origin[0], origin[1], rotation)
    ends = [transform * pya.Box(*b) for b in drawing.shapes_of(cell, "Metal1")]
    if len(ends) != 2:
        raise RuntimeError("rppd w=%s l=%s b=%s: %d ends" % (w_um, l_um, bends, len(ends)))
    body = transform * probe
    terminals = []
    left, right = body.left, body.right
    for index, (end, net) in enumerate(zip(ends, nets)):
        other = ends[1 - index]
        shadowed = other.bottom > end.top and other.left < end.right and other.right > end.left
        if shadowed:
            # the other end lies above, so this one is brought out to the side first
            if end.center().x <= other.center().x:
                pad_x = body.left - 500
                drawing.box("Metal1", pad_x - 145, end.bottom, end.right, end.top)
            else:
                pad_x = body.right + 500
                drawing.box("Metal1", end.left, end.bottom, pad_x + 145, end.top)
            pad_y = end.center().y
            left, right = min(left, pad_x - 150), max(right, pad_x + 150)
        else:
            pad_x, pad_y = end.center().x, end.center().y
        drawing.via1(pad_x, pad_y)
        terminals.append(Terminal(net, pad_x, pad_y, "Metal2"))
    return Placed(min(x, left), body.bottom, right, body.top, terminals)


def draw_capacitor(drawing, w_um, l_um, nets, x, y):
    """A MIM capacitor with the top plate (first node) and bottom plate brought to Metal4."""
    top_net, bottom_net = nets
    cell = drawing.pcell("cmim", {"w": size(w_um), "l": size(l_um)})
    width, length = int(round(w_um * UM)), int(round(l_um * UM))
    origin_x = x + 2200
    drawing.place(cell, origin_x, y + 600)
    mim_top = y + 600 + length

    # bottom plate: a Metal5 tab at the upper left
    drawing.box("Metal5", origin_x - 1700, mim_top - 300, origin_x - 500, mim_top + 600)
    bottom_x, bottom_y = origin_x - 1300, mim_top + 300
    drawing.via4(bottom_x, bottom_y)

    # top plate: a TopMetal1 tab up to a Metal5 island clear of the plate
    top_x = origin_x + width / 2
    island_y = mim_top + 600 + 1100
    drawing.box("TopMetal1", top_x - 820, mim_top - 1200, top_x + 820, island_y + 700)
    drawing.square("TopVia1", top_x, island_y, 420)
    drawing.square("Metal5", top_x, island_y, 640)
    drawing.via4(top_x, island_y)

    terminals = [Terminal(top_net, top_x, island_y, "Metal4"),
                 Terminal(bottom_net, bottom_x, bottom_y, "Metal4")]
    return Placed(x, y, origin_x + width + 600, island_y + 700, terminals)


def units_of(params, count):
    """Splits a MOS into count equal parallel units, or returns None when it does not divide."""
    fingers = int(params.get("ng", "1"))
    if count <= 1 or fingers % count:
        return None
    return fingers // count


def unit_plan(devices, group):
    """Interleaving of a matched MOS group: a list of instance names, one for each unit."""
    sizes = {(devices[name][2].get("w"), devices[name][2].get("l"), devices[name][2].get("ng", "1"))
             for name in group}
    fingers = int(devices[group[0]][2].get("ng", "1"))
    if len(sizes) != 1:
        return [(name, fingers) for name in group]
    count = max(1, round(fingers / UNIT_FINGERS))
    while count > 1 and fingers % count:
        count -= 1
    if count % 2 and count > 1:
        count -= 1
        while count > 1 and fingers % count:
            count -= 1
    per_unit = fingers // count
    if count == 1:
        # one unit each: a mirrored sequence, A B C C B A, needs two fingers a device
        if fingers % 2 == 0 and fingers >= 2:
            return [(name, fingers // 2) for name in group] + [(name, fingers // 2) for name in reversed(group)]
        return [(name, fingers) for name in group]
    # common centroid in one line: A B B A repeated
    order = []
    for repeat in range(count // 2):
        order += [(name, per_unit) for name in group]
        order += [(name, per_unit) for name in reversed(group)]
    if count % 2:
        order += [(name, per_unit) for name in group]
    return order


def main():
    netlist = globals().get("netlist", "circuits/ctle.sp")
    out = globals().get("out", "build/gds/ctle.gds")
    if os.path.exists(out):
        os.remove(out)
    devices, ports = read_netlist(netlist)
    for port in PORTS:
        if port not in ports:
            raise RuntimeError("port %s is missing from subcircuit ctle" % port)

    # every instance in exactly one row
    kinds = {}
    for name, (nodes, model, params) in devices.items():
        if model == "cparasitic":
            continue
        kinds[name] = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "res",
                       "cap_cmim": "cap"}.get(model)
        if kinds[name] is None:
            raise RuntimeError("%s: model %s is not drawn here" % (name, model))
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            body = nodes[3]
            if body != ("vss" if model == "sg13_lv_nmos" else "vdd"):
                raise RuntimeError("%s: body on %s, but the wells here are tied to the rails" % (name, body))
        if model == "rppd" and nodes[2] != "vss":
            raise RuntimeError("%s: rppd body on %s, not the substrate" % (name, nodes[2]))
        if "m" in params and params["m"] != "1":
            raise RuntimeError("%s: m=%s is not drawn" % (name, params["m"]))
    rows = []
    named = set()
    for kind, role, groups in ROWS:
        present = []
        for group in groups:
            members = tuple(n for n in (group if isinstance(group, tuple) else (group,)) if n in kinds)
            if members:
                present.append(members)
                named.update(members)
        rows.append([kind, role, present])
    for name in sorted(set(kinds) - named):
        role = SPARE_ROW[kinds[name]]
        for row in rows:
            if row[1] == role:
                row[2].append((name,))

    drawing = Drawing("ctle")
    channels = []
    y = 0
    right_edge = 0
    for kind, role, groups in rows:
        if not groups:
            continue
        ring = kind in ("nmos", "pmos", "res", "res_flat")
        x = RING_SPACE + RING if ring else 0
        row_bottom = y + (RING_SPACE + RING + 900 if ring else 0)
        placed = []
        for group in groups:
            drawn = kinds[group[0]]
            if drawn == "pmos" and kind != "pmos" or drawn != "pmos" and kind == "pmos":
                raise RuntimeError("%s is a %s and cannot sit in the %s row" % (group[0], drawn, role))
            if drawn == "cap" and kind != "cap" or drawn != "cap" and kind == "cap":
                raise RuntimeError("%s is a %s and cannot sit in the %s row" % (group[0], drawn, role))
            if drawn in ("nmos", "pmos"):
                if len(group) > 1:
                    plan = unit_plan(devices, group)
                else:
                    plan = [(group[0], int(devices[group[0]][2].get("ng", "1")))]
                for name, fingers in plan:
                    nodes, model, params = devices[name]
                    total = int(params.get("ng", "1"))
                    w_um = microns(params["w"]) * fingers / total
                    unit = draw_mos(drawing, drawn, w_um, microns(params["l"]), fingers, nodes[:3], x, row_bottom)
                    placed.append(unit)
                    x = unit.right + GAP
            elif drawn == "res":
                for name in group:
                    nodes, model, params = devices[name]
                    unit = draw_resistor(drawing, microns(params["w"]), microns(params["l"]),
                                         int(params.get("b", "0")), nodes[:2], x, row_bottom,
                                         kind == "res_flat")
                    placed.append(unit)
                    x = unit.right + GAP
            else:
                for name in group:
                    nodes, model, params = devices[name]
                    unit = draw_capacitor(drawing, microns(params["w"]), microns(params["l"]),
                                          nodes[:2], x, row_bottom)
                    placed.append(unit)
                    x = unit.right + GAP + 1000
            x += GAP
        left = min(p.left for p in placed)
        bottom = min(p.bottom for p in placed)
        right = max(p.right for p in placed)
        top = max(p.top for p in placed)
        terminals = [t for p in placed for t in p.terminals]

        if ring:
            # guard ring, a substrate tie on vss or a well tie on vdd
            outer = (left - RING_SPACE - RING, bottom - RING_SPACE - RING, right + RING_SPACE + RING,
                     top + RING_SPACE + RING)
            well = kind == "pmos"
            draw_ring(drawing, outer, well)
            rail = "vdd" if well else "vss"
            tie_x, tie_y = outer[0] + 600, outer[3] - RING / 2
            drawing.via1(tie_x, tie_y)
            terminals.append(Terminal(rail, tie_x, tie_y, "Metal2"))
            top_of_row = outer[3] + (400 if well else 0)
            right_edge = max(right_edge, outer[2] + (400 if well else 0))
        else:
            top_of_row = top
            right_edge = max(right_edge, right)
        channels.append((top_of_row + 1000, terminals))
        nets = {t.net for t in terminals}
        y = top_of_row + 1000 + len(nets) * PITCH + 1000

    # channels: one Metal3 track a net above each row
    appearances = {}
    for _, terminals in channels:
        for net in {t.net for t in terminals}:
            appearances[net] = appearances.get(net, 0) + 1
    spine_nets = sorted(net for net in appearances if appearances[net] > 1 or net in PORTS)
    spine_x = place_spines(spine_nets, channels)
    reach = {}
    named = set()
    for base, terminals in channels:
        for index, net in enumerate(track_order(terminals)):
            track_y = base + index * PITCH + WIRE / 2
            xs = [t.x for t in terminals if t.net == net]
            for terminal in terminals:
                if terminal.net != net:
                    continue
                drawing.box(terminal.metal, terminal.x - WIRE / 2, terminal.y, terminal.x + WIRE / 2, track_y + WIRE / 2)
                if terminal.metal == "Metal2":
                    drawing.via2(terminal.x, track_y)
                else:
                    drawing.via3(terminal.x, track_y)
            if net in spine_x:
                xs.append(spine_x[net])
            # a track of one pad is stretched to the layer's least area
            reach_left, reach_right = min(xs) - WIRE / 2, max(xs) + WIRE / 2
            if reach_right - reach_left < 600:
                reach_right = reach_left + 600
            drawing.box("Metal3", reach_left, track_y - WIRE / 2, reach_right, track_y + WIRE / 2)
            if net not in PORTS and net not in named:
                # inner nets keep their names in an extraction that does not match, as under a fault
                drawing.label(net, "Metal3", reach_left + WIRE / 2, track_y)
                named.add(net)
            if net in spine_x:
                drawing.via3(spine_x[net], track_y)
                low, high = reach.get(net, (track_y, track_y))
                reach[net] = (min(low, track_y), max(high, track_y))

    # spines on Metal4, ports labelled on them
    for net, x in spine_x.items():
        low, high = reach[net]
        drawing.box("Metal4", x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2 + (2000 if net in PORTS else 0))
        if net in PORTS:
            drawing.box("Metal4.pin", x - WIRE / 2, high + 1000, x + WIRE / 2, high + 2000)
            drawing.label(net, "Metal4", x, high + 1500)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    drawing.layout.write(out)
    box = drawing.top.dbbox()
    print("ctle: %.1f x %.1f um, %.0f um2, written to %s" % (box.width(), box.height(), box.area(), out))


def track_order(terminals):
    """Nets of a channel from the bottom track up, the n and p halves of a pair apart."""
    nets = sorted({t.net for t in terminals})
    return [n for n in nets if not n.endswith("p")] + [n for n in nets if n.endswith("p")]


def place_spines(nets, channels):
    """A Metal4 column for each net that leaves its channel, near the middle of its pads."""
    taken = [t.x for _, terminals in channels for t in terminals if t.metal == "Metal4"]
    columns = {}
    for net in sorted(nets, key=lambda n: -sum(t.net == n for _, ts in channels for t in ts)):
        xs = sorted(t.x for _, ts in channels for t in ts if t.net == net)
        wanted = xs[len(xs) // 2]
        for step in range(400):
            offset = (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
            x = wanted + offset
            if x > 0 and all(abs(x - other) >= SPINE_PITCH for other in taken):
                break
        else:
            raise RuntimeError("no column left for net %s" % net)
        columns[net] = x
        taken.append(x)
    return columns


def draw_ring(drawing, outer, well):
    x0, y0, x1, y1 = (int(round(value)) for value in outer)
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for side in sides:
        drawing.box("Activ", *side)
        drawing.box("Metal1", *side)
    if well:
        drawing.box("NWell", x0 - 400, y0 - 400, x1 + 400, y1 + 400)
    else:
        drawing.box("pSD", x0 - 100, y0 - 100, x1 + 100, y0 + RING + 100)
        drawing.box("pSD", x0 - 100, y1 - RING - 100, x1 + 100, y1 + 100)
        drawing.box("pSD", x0 - 100, y0 - 100, x0 + RING + 100, y1 + 100)
        drawing.box("pSD", x1 - RING - 100, y0 - 100, x1 + 100, y1 + 100)
    # contacts every 0.5 um along each side, clear of the corners
    middle = RING / 2
    for cx in range(x0 + 500, x1 - 500, 500):
        drawing.square("Cont", cx, y0 + middle, 160)
        drawing.square("Cont", cx, y1 - middle, 160)
    for cy in range(y0 + 500, y1 - 500, 500):
        drawing.square("Cont", x0 + middle, cy, 160)
        drawing.square("Cont", x1 - middle, cy, 160)


main()
