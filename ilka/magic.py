import argparse
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from . import library
from . import rules as kit_rules
from . import sticks
from .sticks import HEIGHT, SITE, StickError

RAIL = 240
NWELL = (1305, 4135)
NWELL_OVERHANG = 190
N_EDGE = 235
P_EDGE = 2485
CUT = 85
NSDM = (-190, 1015)
PSDM_BOTTOM = 1355
KIT_HVTP = (1250, 4190)
HVTP_GROW = 180
LI_REACH = 255

# Magic type of each drawn layer, in the order the file lists them
MAGIC = {
    "nwell": "nwell", "pwell": "pwell", "ntran": "scnmos", "ptran": "scpmos", "ptranhvt": "scpmoshvt",
    "ndiff": "ndiff", "pdiff": "pdiff", "ndiffc": "ndiffc", "pdiffc": "pdiffc", "poly": "poly",
    "polycont": "polycont", "li": "locali", "mcon": "viali", "m1": "metal1",
}
TRANSISTOR = {"nfet_01v8": "ntran", "pfet_01v8": "ptran", "pfet_01v8_hvt": "ptranhvt"}


class LayoutError(Exception):
    pass


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(x, y, half=CUT):
    return db.Box(x - half, y - half, x + half, y + half)


class Drawing:
    """Shapes of a stick by layer, each with its net and the stick line it came from."""

    def __init__(self, stick, table):
        self.stick, self.rules = stick, table
        self.shapes = defaultdict(list)  # layer: [(box, net, line)]
        self.devices = []  # (model, width, length, gate net, half, x)

    def add(self, layer, shape, net, line):
        self.shapes[layer].append((shape, net, line))

    def region(self, *layers, net=None):
        found = db.Region()
        for layer in layers:
            for shape, owner, _ in self.shapes[layer]:
                if net is None or owner == net:
                    found.insert(shape)
        return found.merged()

    def rule(self, name):
        return self.rules[name].nm

    def fail(self, line, text):
        raise LayoutError(f"{line or self.stick.path + ':0'}: {text}")


def draw_band(drawing, band):
    rule = drawing.rule
    kind, half = band.kind, band.half

    def span(width):
        width = round(width * 1000)
        low, high = (N_EDGE, N_EDGE + width) if kind == "n" else (P_EDGE - width, P_EDGE)
        return (low, high) if half == "L" else (HEIGHT - high, HEIGHT - low)

    for gate in band.gates:
        width, length = round(gate.width * 1000), round(gate.length * 1000)
        where = f"gate {gate.net} at x {gate.x}"
        if length < rule("poly.1a"):
            drawing.fail(band.line, f"{where} is {gate.length:g} um long, under poly.1a ({drawing.rules['poly.1a'].value:g} um)")
        if width < rule("difftap.1"):
            drawing.fail(band.line, f"{where} is {gate.width:g} um wide, under difftap.1")
        if kind == "n" and N_EDGE + width > NWELL[0] - rule("difftap.9"):
            drawing.fail(band.line, f"{where} is too wide for the n band (difftap.9)")
        if kind == "p" and P_EDGE - width < NWELL[0] + rule("difftap.8"):
            drawing.fail(band.line, f"{where} is too wide for the p band (difftap.8)")
        low, high = span(gate.width)
        left, right = band.beside(gate)
        x = gate.x
        drawing.add("diff" + kind, box(left.x, low, right.x, high), None, band.line)
        drawing.add(TRANSISTOR[gate.model], box(x - length // 2, low, x + length - length // 2, high), gate.net, band.line)
        drawing.add("gatepoly", box(x - length // 2, low - rule("poly.8"), x + length - length // 2, high + rule("poly.8")), gate.net, band.line)
        drawing.devices.append((gate.model, gate.width, gate.length, gate.net, half, gate.x))
        for neighbour in (left, right):
            gap = abs(neighbour.x - x) - length // 2 - CUT
            if neighbour.rows and gap < rule("licon.11"):
                drawing.fail(band.line, f"contact {neighbour.net} at x {neighbour.x} is {gap} nm from gate {gate.net} (licon.11)")

    for contact in band.contacts:
        beside = band.beside(contact)
        if not beside:
            drawing.fail(band.line, f"the contact {contact.net} at x {contact.x} has no gate beside it")
        widths = {gate.width for gate in beside}
        if len(widths) > 1:
            drawing.fail(band.line, f"the gates beside contact {contact.net} at x {contact.x} differ in width, and a step in width beside a gate breaks poly.7")
        if not contact.rows:
            continue

        # an end contact is enclosed by licon.5a across the band, so licon.5c must hold along it
        low, high = span(widths.pop())
        end = len(beside) == 1
        x = contact.x
        drawing.add("diff" + kind, box(x - CUT - rule("licon.5a"), low, x + CUT + rule("licon.5a"), high), None, band.line)
        for row in contact.rows:
            y = sticks.level_y(half, row)
            enclosure = min(y - CUT - low, high - y - CUT)
            if enclosure < rule("licon.5c" if end else "licon.5a"):
                drawing.fail(band.line, f"the {row} contact of {contact.net} at x {x} is not inside its diffusion ({'licon.5c' if end else 'licon.5a'})")
            drawing.add(kind + "diffc", square(x, y), contact.net, band.line)


def draw_marks(drawing):
    for mark in drawing.stick.marks:
        point = mark.point
        if mark.kind == "pad":
            x = point.x
            drawing.add("polycont", square(x, point.y), mark.net, mark.line)
            drawing.add("poly", box(x - CUT - drawing.rule("licon.8"), point.y - CUT - drawing.rule("licon.8a"),
                                    x + CUT + drawing.rule("licon.8"), point.y + CUT + drawing.rule("licon.8a")), mark.net, mark.line)
            drawing.add("li", box(x - CUT, point.y - CUT - drawing.rule("li.5"), x + CUT, point.y + CUT + drawing.rule("li.5")), mark.net, mark.line)
            for shape, net, _ in drawing.shapes["gatepoly"]:
                if net == mark.net and shape.left <= point.x <= shape.right and (shape.bottom < HEIGHT // 2) == (point.half == "L"):
                    edge = shape.top if point.y > shape.top else shape.bottom if point.y < shape.bottom else point.y
                    drawing.add("poly", box(shape.left, point.y, shape.right, edge), mark.net, mark.line)
        elif mark.kind == "via":
            drawing.add("mcon", square(point.x, point.y), mark.net, mark.line)


def draw_wires(drawing):
    cuts = {(shape.center().x, shape.center().y) for layer in ("ndiffc", "pdiffc", "polycont") for shape, _, _ in drawing.shapes[layer]}
    vias = {(shape.center().x, shape.center().y) for shape, _, _ in drawing.shapes["mcon"]}
    for wire in drawing.stick.wires:
        width = {"li": drawing.rule("li.1"), "m1": 2 * CUT + 2 * drawing.rule("m1.4"), "poly": drawing.rule("poly.1a")}[wire.layer]
        for one, two in zip(wire.points, wire.points[1:]):
            ends = []
            for point, other in ((one, two), (two, one)):
                extension = width // 2
                if wire.layer == "li" and (point.x, point.y) in cuts:
                    extension = CUT + drawing.rule("li.5")
                    if one.x == two.x and not LI_REACH <= point.y + (extension if point.y > other.y else -extension) <= HEIGHT - LI_REACH:
                        extension = CUT
                        drawing.add("li", box(point.x - extension - drawing.rule("li.5"), point.y - CUT, point.x + extension + drawing.rule("li.5"), point.y + CUT), wire.net, wire.line)
                if wire.layer == "m1" and (point.x, point.y) in vias:
                    extension = CUT + drawing.rule("m1.5")
                ends.append(extension)
            if one.y == two.y:
                left, right = sorted([(one.x, ends[0]), (two.x, ends[1])])
                shape = box(left[0] - left[1], one.y - width // 2, right[0] + right[1], one.y + width // 2)
            else:
                low, high = sorted([(one.y, ends[0]), (two.y, ends[1])])
                shape = box(one.x - width // 2, low[0] - low[1], one.x + width // 2, high[0] + high[1])
            drawing.add(wire.layer, shape, wire.net, wire.line)


def draw_frame(drawing):
    width = drawing.stick.width
    for y, net in ((0, "VGND"), (HEIGHT // 2, "VPWR"), (HEIGHT, "VGND")):
        drawing.add("m1", box(0, y - RAIL, width, y + RAIL), net, 0)

    # the outer rails carry li and mcons on the kit's grid, so that kit cells above and below abut cleanly
    for y in (0, HEIGHT):
        drawing.add("li", box(0, y - CUT, width, y + CUT), "VGND", 0)
        for site in range(drawing.stick.sites):
            drawing.add("mcon", square(site * SITE + SITE // 2, y), "VGND", 0)
    drawing.add("nwell", box(-NWELL_OVERHANG, NWELL[0], width + NWELL_OVERHANG, NWELL[1]), "VPB", 0)
    for low, high in ((0, NWELL[0]), (NWELL[1], HEIGHT)):
        drawing.add("pwell", box(0, low, width, high), "VNB", 0)


def check_spacing(drawing, layer, rule, others=()):
    """Different nets on one layer must keep the rule's spacing (euclidean, as the kit's decks measure)."""
    distance = drawing.rule(rule)
    by_net = defaultdict(db.Region)
    for shape, net, line in drawing.shapes[layer]:
        by_net[net].insert(shape)
    for extra in others:
        for shape, net, line in drawing.shapes[extra]:
            by_net[net].insert(shape)
    nets = sorted(by_net, key=str)

    # magic also measures a notch within one net's shape
    for net in nets:
        for pair in by_net[net].merged().space_check(distance, False, db.Metrics.Euclidian).each():
            where = pair.first.bbox().center()
            drawing.fail(line_at(drawing, layer, where),
                         f"{layer} of {net} has a notch of {pair.distance() / 1000:g} um at ({where.x / 1000:g}, {where.y / 1000:g}), under {rule} ({distance / 1000:g} um)")
    for index, one in enumerate(nets):
        for two in nets[index + 1:]:
            touching = by_net[one].merged() & by_net[two].merged()
            if not touching.is_empty():
                where = touching.bbox().center()
                drawing.fail(line_at(drawing, layer, where), f"{layer} of {one} and {two} overlap at ({where.x / 1000:g}, {where.y / 1000:g})")
            pairs = by_net[one].merged().separation_check(by_net[two].merged(), distance, False, db.Metrics.Euclidian)
            for pair in pairs.each():
                where = pair.first.bbox().center()
                drawing.fail(line_at(drawing, layer, where),
                             f"{layer} of {one} and {two} are {pair.distance() / 1000:g} um apart at ({where.x / 1000:g}, {where.y / 1000:g}), under {rule} ({distance / 1000:g} um)")


def line_at(drawing, layer, point):
    for shape, _, line in drawing.shapes[layer]:
        if line and shape.enlarged(300, 300).contains(point):
            return line
    return None


def check(drawing):
    rule = drawing.rule
    check_spacing(drawing, "li", "li.3", ("ndiffc", "pdiffc", "polycont"))
    check_spacing(drawing, "m1", "m1.2")
    check_spacing(drawing, "poly", "poly.2", ("gatepoly",))
    for kind in ("n", "p"):
        for pair in drawing.region("diff" + kind).space_check(rule("difftap.3"), False, db.Metrics.Euclidian).each():
            drawing.fail(line_at(drawing, "diff" + kind, pair.first.bbox().center()), f"two {kind} diffusions are {pair.distance() / 1000:g} um apart (difftap.3)")
    # magic and the kit's klayout deck both miss hvtp.4 on the standard-cell pfet types
    standard = drawing.region("ptran")
    limit = rule("hvtp.4") + HVTP_GROW
    for pair in standard.separation_check(drawing.region("ptranhvt"), limit, False, db.Metrics.Euclidian).each():
        where = pair.first.bbox().center()
        drawing.fail(line_at(drawing, "ptran", where), f"the pfet_01v8 gate at ({where.x / 1000:g}, {where.y / 1000:g}) is {pair.distance() / 1000:g} um from a pfet_01v8_hvt gate, under hvtp.4 ({limit / 1000:g} um, as hvtp grows {HVTP_GROW / 1000:g} um around the hvt gate)")
    sides = drawing.region("hvtp")
    for covered in (standard & sides).each():
        where = covered.bbox().center()
        drawing.fail(line_at(drawing, "ptran", where), f"the pfet_01v8 gate at ({where.x / 1000:g}, {where.y / 1000:g}) lies under the hvtp carried out to the cell side (hvtp.4)")
    for pair in standard.separation_check(sides, rule("hvtp.4"), False, db.Metrics.Euclidian).each():
        where = pair.first.bbox().center()
        drawing.fail(line_at(drawing, "ptran", where), f"the pfet_01v8 gate at ({where.x / 1000:g}, {where.y / 1000:g}) is {pair.distance() / 1000:g} um from the hvtp carried out to the cell side, under hvtp.4")
    diffusion = drawing.region("diffn", "diffp")
    channels = drawing.region("ntran", "ptran", "ptranhvt")
    for shape, net, line in drawing.shapes["poly"]:
        if not ((db.Region(shape) & diffusion) - channels).is_empty():
            drawing.fail(line, f"poly of {net} crosses a diffusion away from a gate")
        if not (db.Region(shape) - channels.sized(0, rule("poly.8"), 2)).separation_check(diffusion - channels, rule("poly.4"), False, db.Metrics.Euclidian).is_empty():
            drawing.fail(line, f"poly of {net} is closer than poly.4 to a diffusion")
    for shape, net, line in drawing.shapes["polycont"]:
        for kind, name in (("n", "licon.14"), ("p", "licon.9")):
            if not db.Region(shape).separation_check(drawing.region("diff" + kind), rule(name), False, db.Metrics.Euclidian).is_empty():
                drawing.fail(line, f"the poly contact of {net} is closer than {name} to a diffusion")
    for cut, cover, enclosure in (("ndiffc", "li", 0), ("pdiffc", "li", 0), ("polycont", "li", 0),
                                  ("mcon", "li", 0), ("mcon", "m1", rule("m1.4"))):
        for shape, net, line in drawing.shapes[cut]:
            if not (db.Region(shape.enlarged(enclosure, enclosure)) - drawing.region(cover, net=net)).is_empty():
                drawing.fail(line, f"the {cut} of {net} at ({shape.center().x / 1000:g}, {shape.center().y / 1000:g}) is not covered by {cover} of its net")
    for cut in ("ndiffc", "pdiffc", "polycont"):
        for shape, net, line in drawing.shapes[cut]:
            cover = drawing.region("li", net=net)
            reach = rule("li.5")
            sides = (shape.enlarged(reach, 0), shape.enlarged(0, reach))
            if all(not (db.Region(side) - cover).is_empty() for side in sides):
                drawing.fail(line, f"li of {net} does not overlap the {cut} at ({shape.center().x / 1000:g}, {shape.center().y / 1000:g}) by li.5 on two opposite sides")
    for shape, net, line in drawing.shapes["mcon"]:
        metal = drawing.region("m1", net=net)
        reach = rule("m1.5")
        if all(not (db.Region(grown) - metal).is_empty() for grown in (shape.enlarged(reach, rule("m1.4")), shape.enlarged(rule("m1.4"), reach))):
            drawing.fail(line, f"metal1 of {net} does not overlap its mcon by m1.5 in one direction")
    for layer, name in (("li", "li.6"), ("m1", "m1.6")):
        least = drawing.rules[name].value * 1e6
        for polygon in drawing.region(layer).each():
            if polygon.area() < least:
                center = polygon.bbox().center()
                drawing.fail(line_at(drawing, layer, center), f"a {layer} piece at ({center.x / 1000:g}, {center.y / 1000:g}) is smaller than {name}")
    width = drawing.stick.width
    signal_li = db.Region()
    for shape, net, _ in drawing.shapes["li"]:
        if net not in ("VGND", "VPWR"):
            signal_li.insert(shape)
    stray = signal_li - db.Region(db.Box(rule("li.3"), LI_REACH, width - rule("li.3"), HEIGHT - LI_REACH))
    if not stray.is_empty():
        drawing.fail(line_at(drawing, "li", stray.bbox().center()), f"li at ({stray.bbox().center().x / 1000:g}, {stray.bbox().center().y / 1000:g}) is within li.3 of a kit neighbour's rail")
    inner = db.Region(db.Box(0, -RAIL, width, HEIGHT + RAIL))
    for layer in ("diffn", "diffp", "poly", "gatepoly", "li"):
        outside = drawing.region(layer) - inner.sized(-rule("difftap.3") // 2 if layer.startswith("diff") else 0)
        if not outside.is_empty():
            drawing.fail(line_at(drawing, layer, outside.bbox().center()), f"{layer} lies too near or beyond the cell's side")


def draw_hvtp_sides(drawing):
    """Carry the hvtp of an hvt gate near a side out to it, as kit cells draw theirs, so that the kit's
    hvtp in the next cell is not within hvtp.2 of it."""
    width, spacing = drawing.stick.width, drawing.rule("hvtp.2")
    for gate in drawing.region("ptranhvt").each():
        grown = gate.bbox().enlarged(HVTP_GROW, HVTP_GROW)
        if grown.left < spacing:
            drawing.add("hvtp", box(0, KIT_HVTP[0], grown.right, KIT_HVTP[1]), None, 0)
        if width - grown.right < spacing:
            drawing.add("hvtp", box(grown.left, KIT_HVTP[0], width, KIT_HVTP[1]), None, 0)


def draw(stick, kit="sky130A"):
    table = kit_rules.table(kit)
    drawing = Drawing(stick, table)
    draw_frame(drawing)
    for band in stick.bands:
        draw_band(drawing, band)
    draw_hvtp_sides(drawing)
    draw_marks(drawing)
    draw_wires(drawing)
    check(drawing)
    return drawing


def rectangles(region):
    found = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        shape = polygon.bbox()
        found.append((shape.left // 5, shape.bottom // 5, shape.right // 5, shape.top // 5))
    return sorted(found, key=lambda rect: (rect[1], rect[0]))


def mag_text(drawing):
    """Tiles of one Magic plane never overlap: residues are drawn where no transistor or contact lies."""
    stick = drawing.stick
    gates = {key: drawing.region(key) for key in ("ntran", "ptran", "ptranhvt")}
    all_gates = gates["ntran"] + gates["ptran"] + gates["ptranhvt"]
    contacts = {key: drawing.region(key) for key in ("ndiffc", "pdiffc", "polycont", "mcon")}
    planes = {
        "nwell": drawing.region("nwell"),
        "pwell": drawing.region("pwell") - drawing.region("nwell"),
        "ntran": gates["ntran"], "ptran": gates["ptran"], "ptranhvt": gates["ptranhvt"],
        "ndiff": drawing.region("diffn") - all_gates - contacts["ndiffc"],
        "pdiff": drawing.region("diffp") - all_gates - contacts["pdiffc"],
        "ndiffc": contacts["ndiffc"], "pdiffc": contacts["pdiffc"],
        "poly": drawing.region("poly", "gatepoly") - all_gates - contacts["polycont"],
        "polycont": contacts["polycont"],
        "li": drawing.region("li") - contacts["ndiffc"] - contacts["pdiffc"] - contacts["polycont"] - contacts["mcon"],
        "mcon": contacts["mcon"],
        "m1": drawing.region("m1") - contacts["mcon"],
    }
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer, region in planes.items():
        shapes = rectangles(region)
        if shapes:
            lines.append(f"<< {MAGIC[layer]} >>")
            lines += [f"rect {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in shapes]
    lines += ["<< labels >>"] + labels(drawing)
    width = stick.width // 5
    lines += ["<< properties >>", f"string FIXED_BBOX 0 0 {width} {HEIGHT // 5}"] + mask_hints(drawing) + ["string LEFclass CORE",
              "string LEFsite ilkadbl", "string LEFsymmetry X Y", "<< end >>"]
    return "\n".join(lines) + "\n"


def mask_hints(drawing):
    """Implants across the whole width, on the kit's heights, so that kit cells and taps abut cleanly."""
    width, top = drawing.stick.width // 5, HEIGHT // 5
    low, high = NSDM
    nsdm = [0, low // 5, width, high // 5, 0, top - high // 5, width, top - low // 5]
    psdm = [0, PSDM_BOTTOM // 5, width, top - PSDM_BOTTOM // 5]
    hints = [f"string MASKHINTS_NSDM {' '.join(map(str, nsdm))}", f"string MASKHINTS_PSDM {' '.join(map(str, psdm))}"]
    hvtp = [value for shape in rectangles(drawing.region("hvtp")) for value in shape]
    if hvtp:
        hints.append(f"string MASKHINTS_HVTP {' '.join(map(str, hvtp))}")
    return hints


PORT_USE = {"VGND": "ground bidirectional", "VPWR": "power bidirectional", "VNB": "ground bidirectional",
            "VPB": "power bidirectional", "X": "signal output"}


def labels(drawing):
    """Port labels in the schematic's order, then the inner nets' labels."""
    stick, found = drawing.stick, []
    order = ports(stick)
    width = stick.width // 5
    for index, net in enumerate(order, 1):
        use = PORT_USE.get(net, "signal input")
        if net == "VGND":
            for y in (0, HEIGHT // 5):
                found += [f"rlabel metal1 s 0 {y - RAIL // 5} {width} {y + RAIL // 5} 1 VGND", f"port {index} nsew {use} abutment"]
        elif net == "VPWR":
            y = HEIGHT // 10
            found += [f"rlabel metal1 s 0 {y - RAIL // 5} {width} {y + RAIL // 5} 1 VPWR", f"port {index} nsew {use} abutment"]
        elif net == "VPB":
            found += [f"flabel nwell s 29 {HEIGHT // 10 - 17} 63 {HEIGHT // 10 + 17} 0 FreeSans 200 0 0 0 VPB", f"port {index} nsew {use}"]
        elif net == "VNB":
            found += [f"flabel pwell s 29 {NWELL[0] // 10 - 17} 63 {NWELL[0] // 10 + 17} 0 FreeSans 200 0 0 0 VNB", f"port {index} nsew {use}"]
        else:
            for mark in (mark for mark in stick.marks if mark.kind == "pin" and mark.net == net):
                x, y = mark.point.x, mark.point.y
                area = box(x - CUT, y - CUT - drawing.rule("li.5"), x + CUT, y + CUT + drawing.rule("li.5"))
                if not (db.Region(area) - drawing.region("li", net=net)).is_empty():
                    drawing.fail(mark.line, f"the pin {net} needs li of its own net over {area.width() / 1000:g} by {area.height() / 1000:g} um")
                x1, y1, x2, y2 = (value // 5 for value in (area.left, area.bottom, area.right, area.top))
                found += [f"flabel locali s {x1} {y1} {x2} {y2} 0 FreeSans 340 0 0 0 {net}", f"port {index} nsew {use}"]
    for mark in (mark for mark in stick.marks if mark.kind == "label"):
        x, y = mark.point.x // 5, mark.point.y // 5
        layer = label_layer(drawing, mark)
        found.append(f"rlabel {MAGIC[layer]} s {x} {y} {x} {y} 0 {mark.net}")
    return found


def label_layer(drawing, mark):
    point = db.Point(mark.point.x, mark.point.y)
    for layer in ("li", "ndiff", "pdiff", "poly"):
        source = {"ndiff": "diffn", "pdiff": "diffp"}.get(layer, layer)
        if any(shape.contains(point) for shape, _, _ in drawing.shapes[source]):
            return layer
    drawing.fail(mark.line, f"the label {mark.net} lies on no li, diffusion or poly")


def ports(stick):
    if stick.cell in library.CELLS:
        return list(library.CELLS[stick.cell].ports)
    inputs = sorted((mark.net for mark in stick.marks if mark.kind == "pin" and mark.net not in ("CLK", "X")), key=port_key)
    return list(dict.fromkeys(inputs)) + ["CLK", *library.SUPPLIES, "X"]


def port_key(name):
    letters = name.rstrip("0123456789")
    return letters, int(name[len(letters):] or 0)


def check_nets(stick):
    """Every net of a stick must be a port or an inner net of its cell in the cell table."""
    if stick.cell not in library.CELLS:
        raise LayoutError(f"{stick.path}:0: {stick.cell} is not in the cell table")
    cell = library.CELLS[stick.cell]
    known = set(cell.ports) | set(cell.nets)
    lines = [(band.line, item.net) for band in stick.bands for item in band.gates + band.contacts]
    lines += [(wire.line, wire.net) for wire in stick.wires] + [(mark.line, mark.net) for mark in stick.marks]
    for line, net in lines:
        if net not in known:
            raise LayoutError(f"{line}: {net} is no net of {stick.cell}")


def write(stick_path, folder, kit="sky130A"):
    stick = sticks.parse(stick_path)
    check_nets(stick)
    drawing = draw(stick, kit)
    for net in ports(stick):
        if net not in library.SUPPLIES and not any(m.kind == "pin" and m.net == net for m in stick.marks):
            raise LayoutError(f"{stick.path}:0: the port {net} has no pin")
    target = Path(folder) / f"{stick.cell}.mag"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(mag_text(drawing))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilka.magic", description="write Magic layouts from stick diagrams")
    parser.add_argument("sticks", nargs="+")
    parser.add_argument("--to", default="build/mag")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)
    try:
        for path in args.sticks:
            print(f"wrote {write(path, args.to, args.kit)}")
    except (StickError, LayoutError, kit_rules.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
