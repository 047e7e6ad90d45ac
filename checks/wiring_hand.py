# Hand figure of one net's wiring

import argparse
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# Wiring layers, bottom first
# Each entry is the name, the tech file's GDS layer for the drawing and for
# its labels, and the Magic type that the capacitance table names.
WIRES = [
    ("poly", "POLY", "POLYTXT", "*poly"),
    ("li1", "LI", "LITXT", "allli"),
    ("met1", "MET1", "MET1TXT", "allm1"),
    ("met2", "MET2", "MET2TXT", "allm2"),
    ("met3", "MET3", "MET3TXT", "allm3"),
    ("met4", "MET4", "MET4TXT", "allm4"),
    ("met5", "MET5", "MET5TXT", "allm5"),
]
NAMES = [wire[0] for wire in WIRES]

# Conductors in the order of the tech file's planes, bottom first
# Diffusion and poly share a plane, so neither lies over the other.
CONDUCTORS = ["diff"] + NAMES
SAME_PLANE = {("poly", "diff")}

# Magic types of the conductors below a layer in the table's overlap lines
LOWER_TYPES = {
    "allactivenonfet": "diff",
    "allactive": "diff",
    "allpolynonres": "poly",
    "allli": "li1",
    "allm1": "met1",
    "allm2": "met2",
    "allm3": "met3",
    "allm4": "met4",
}

# Contacts and vias, each with the layers that it joins
CUTS = [
    ("CONT", ["sd", "poly"], "li1"),
    ("MCON", ["li1"], "met1"),
    ("VIA1", ["met1"], "met2"),
    ("VIA2", ["met2"], "met3"),
    ("VIA3", ["met3"], "met4"),
    ("VIA4", ["met4"], "met5"),
]

# Reach of the side-wall coupling (um)
# An edge whose nearest same-layer neighbour is further out than this is
# taken to fringe to substrate instead. At 1 um the side-wall term of li1,
# met1 and met2 is 22, 35 and 38 aF/um, against a fringe of 41, 41 and 38.
REACH = 1.0

# Width of the strip beside an edge that is tested for conductors below (um)
STRIP = 0.005


def fail(message):
    print("FAIL: " + message)
    sys.exit(1)


def section(lines, name, path):
    start = None
    for number, line in enumerate(lines):
        if start is None and line.rstrip() == name:
            start = number + 1
        elif start is not None and line.rstrip() == "end":
            return lines[start:number]
    fail("no section " + name + " in " + path)


def first_style(lines, name, path):
    starts = [number for number, line in enumerate(lines) if re.match(r"\s*style\s", line)]
    if not starts:
        fail("no style in section " + name + " of " + path)
    end = starts[1] if len(starts) > 1 else len(lines)
    return lines[starts[0]:end]


def gds_numbers(lines, path):
    """GDS layer and datatype of each named layer of the first cifinput style"""
    style = first_style(section(lines, "cifinput", path), "cifinput", path)
    numbers = {}
    for line in style:
        words = line.split()
        if len(words) == 4 and words[0] == "calma":
            name = words[1]
            try:
                value = (int(words[2]), int(words[3]))
            except ValueError:
                fail("can't read '" + line.strip() + "' in " + path)
            if name in numbers and numbers[name] != value:
                fail("the first cifinput style of " + path + " gives " + name + " twice")
            numbers[name] = value
    wanted = (["DIFF", "TAP"] + [wire[1] for wire in WIRES] + [wire[2] for wire in WIRES]
              + [cut[0] for cut in CUTS])
    missing = [name for name in wanted if name not in numbers]
    if missing:
        fail("the first cifinput style of " + path + " has no GDS layer for " + " ".join(missing))
    return numbers


def number(word, line, path):
    try:
        value = float(word)
    except ValueError:
        fail("can't read '" + line.strip() + "' in " + path)
    if not 0 <= value < float("inf"):
        fail("can't read '" + line.strip() + "' in " + path)
    return value


def capacitance_table(lines, path):
    """Capacitance values of the wiring layers in aF/um2 and aF/um

    The values are those of the first extract style in its first variant,
    which is the one that Magic uses when no variant is named. Returns a
    dict with area, fringe and sidewall (value and offset) by layer, and
    overlap by upper and lower conductor.
    """
    style = first_style(section(lines, "extract", path), "extract", path)
    variants = re.findall(r"\(([^)]*)\)", style[0])
    if not variants:
        fail("can't read the variants of '" + style[0].strip() + "' in " + path)
    default = "(" + variants[0] + ")"
    layer_of = {wire[3]: wire[0] for wire in WIRES}
    current = ["*"]
    table = {"area": {}, "fringe": {}, "sidewall": {}, "overlap": {}, "sideoverlap": {}}
    keywords = {"defaultareacap": "area", "defaultperimeter": "fringe", "defaultsidewall": "sidewall"}
    for line in style[1:]:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "variants":
            current = "".join(words[1:]).split(",")
            continue
        if "*" not in current and default not in current:
            continue
        if words[0] not in keywords and words[0] not in ("defaultoverlap", "defaultsideoverlap"):
            continue
        if len(words) < 2 or words[1] not in layer_of:
            continue
        layer = layer_of[words[1]]

        # read the line of a wiring layer
        if words[0] in ("defaultoverlap", "defaultsideoverlap"):
            if len(words) != 6:
                fail("can't read '" + line.strip() + "' in " + path)
            if words[3] not in LOWER_TYPES:
                continue
            lower = LOWER_TYPES[words[3]]
            if CONDUCTORS.index(lower) >= CONDUCTORS.index(layer):
                continue
            kind = "overlap" if words[0] == "defaultoverlap" else "sideoverlap"
            key, value = (layer, lower), number(words[5], line, path)
        elif words[0] == "defaultsidewall":
            if len(words) not in (4, 5):
                fail("can't read '" + line.strip() + "' in " + path)
            offset = number(words[4], line, path) if len(words) == 5 else 0.0
            kind, key, value = "sidewall", layer, (number(words[3], line, path), offset)
        else:
            if len(words) != 4:
                fail("can't read '" + line.strip() + "' in " + path)
            kind, key, value = keywords[words[0]], layer, number(words[3], line, path)
        if key in table[kind]:
            fail("the extract style of " + path + " gives a second value in '" + line.strip() + "'")
        table[kind][key] = value

    # check that every value the hand figure can need is there
    type_of = {wire[0]: wire[3] for wire in WIRES}
    type_of["diff"] = "allactivenonfet"
    for name in NAMES:
        for keyword, kind in keywords.items():
            if name not in table[kind]:
                fail("the extract style of " + path + " has no " + keyword + " for " + type_of[name])
        for lower in CONDUCTORS[:CONDUCTORS.index(name)]:
            for kind in ("overlap", "sideoverlap"):
                if (name, lower) not in SAME_PLANE and (name, lower) not in table[kind]:
                    fail("the extract style of " + path + " has no default" + kind + " for " + type_of[name]
                         + " over " + ("allpolynonres" if lower == "poly" else type_of[lower]))
    return table


def read_tech(path):
    if not os.path.isfile(path):
        fail("tech file " + path + " is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    return gds_numbers(lines, path), capacitance_table(lines, path)


def read_layout(gds, cell_name):
    if not os.path.isfile(gds):
        fail("GDS file " + gds + " is missing")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail("can't read " + gds + ": " + str(error).splitlines()[0])
    cell = layout.cell(cell_name)
    if cell is None:
        fail("no cell " + cell_name + " in " + gds)

    # Labels sit in the subcells, so the cell is flattened to name its nets
    cell.flatten(-1, True)
    return layout, cell


def conductors(layout, cell, numbers):
    """Merged shapes of every net on each conductor

    Diffusion is the source and drain diffusion and the taps. Poly keeps the
    gates, because the layers above couple to a gate as to its poly. The
    gates are given on their own as well.
    """
    def drawn(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*numbers[name]))).merged()

    found = {wire[0]: drawn(wire[1]) for wire in WIRES}
    found["gate"] = drawn("DIFF") & found["poly"]
    found["diff"] = ((drawn("DIFF") - found["poly"]) + drawn("TAP")).merged()
    return found


def trace(layout, cell, net_name, numbers):
    """Merged shapes of the named net on each conductor, gates included in its poly"""
    def index(name):
        return layout.layer(*numbers[name])

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, drawing, label, magic_type in WIRES:
        layers[name] = extractor.make_layer(index(drawing), name)
        extractor.connect(layers[name])
        text = extractor.make_text_layer(index(label), name + "_label")
        extractor.connect(layers[name], text)
    diff = extractor.make_layer(index("DIFF"), "diff")
    layers["sd"] = diff - layers["poly"]
    extractor.register(layers["sd"], "sd")
    extractor.connect(layers["sd"])
    for cut_name, below, above in CUTS:
        cut = extractor.make_layer(index(cut_name), cut_name.lower())
        extractor.connect(cut)
        for name in below + [above]:
            extractor.connect(cut, layers[name])
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell.name)
    if circuit is None:
        fail("no circuit " + cell.name + " in the nets traced")
    pieces = [net for net in circuit.each_net()
              if net_name.lower() in [name.strip().lower() for name in net.name.split(",")]]
    if not pieces:
        fail("no net labelled " + net_name + " in " + cell.name)

    shapes = {}
    for name in NAMES + ["sd"]:
        region = db.Region()
        for net in pieces:
            region += extractor.shapes_of_net(net, layers[name], True)
        shapes["diff" if name == "sd" else name] = region.merged()
    return shapes, len(pieces)


def union(regions):
    total = db.Region()
    for region in regions:
        total += region
    return total.merged()


def area_parts(name, wiring, own, every, table, dbu):
    """Area to substrate and overlap to the nearest conductor below, in um2 and aF"""
    remaining = wiring.dup()
    below_area = 0.0
    below_cap = 0.0
    for lower in reversed(CONDUCTORS[:CONDUCTORS.index(name)]):
        if (name, lower) in SAME_PLANE:
            continue
        covered = remaining & every[lower]
        other = (covered - own[lower]).area() * dbu * dbu
        below_area += other
        below_cap += other * table["overlap"][(name, lower)]
        remaining -= every[lower]
    substrate = remaining.area() * dbu * dbu
    return substrate, substrate * table["area"][name], below_area, below_cap


def above_parts(name, region, own, every, table, dbu):
    """Overlap to other nets' conductors above, with nothing between, in um2 and aF"""
    area = 0.0
    cap = 0.0
    start = CONDUCTORS.index(name) + 1
    for position in range(start, len(CONDUCTORS)):
        upper = CONDUCTORS[position]
        if (upper, name) in SAME_PLANE:
            continue
        between = union(every[layer] for layer in CONDUCTORS[start:position] if (layer, name) not in SAME_PLANE)
        covered = ((region & (every[upper] - own[upper])) - between).area() * dbu * dbu
        area += covered
        cap += covered * table["overlap"][(upper, name)]
    return area, cap


def edge_parts(name, wiring, own, every, table, dbu):
    """Fringe to substrate and side-wall coupling along the edges, in um and aF

    Each part of an edge is taken against the nearest same-layer shape that
    faces it within REACH. Another net's shape there couples through the
    side wall as value x length / (spacing + offset), the sidewall edge
    (spacing) enlargement of the tech file. The net's own shape there takes
    nothing. An edge part with no shape within REACH fringes to substrate
    where no conductor lies below the strip just outside it, and to the
    nearest conductor below where one does, as the side overlap value of the
    tech file times the length; over the net's own conductor it takes nothing.
    """
    reach = int(round(REACH / dbu))
    strip = int(round(STRIP / dbu))
    value, offset = table["sidewall"][name]
    lowers = [layer for layer in reversed(CONDUCTORS[:CONDUCTORS.index(name)]) if (name, layer) not in SAME_PLANE]
    below = union(every[layer] for layer in lowers)
    others = every[name] - own[name]
    fringe = 0.0
    left_out = 0.0
    side_length = 0.0
    side_cap = 0.0
    over_length = 0.0
    over_cap = 0.0
    for polygon in wiring.each():
        for edge in polygon.each_edge():
            if edge.dx() != 0 and edge.dy() != 0:
                fail("%s has an edge at an angle on %s, which the hand figure does not take" % (edge, name))
            horizontal = edge.dy() == 0
            low = min(edge.p1.x, edge.p2.x) if horizontal else min(edge.p1.y, edge.p2.y)
            high = max(edge.p1.x, edge.p2.x) if horizontal else max(edge.p1.y, edge.p2.y)
            line = edge.p1.y if horizontal else edge.p1.x

            # find the side away from the shape
            middle = (low + high) // 2
            probe = db.Point(middle, line + 1) if horizontal else db.Point(line + 1, middle)
            side = -1 if polygon.inside(probe) else 1

            def band(start, end, depth):
                if horizontal:
                    return db.Region(db.Box(start, line, end, line + side * depth))
                return db.Region(db.Box(line, start, line + side * depth, end))

            # list the shapes facing the edge, each with its span along the edge and its spacing
            facing = []
            for kind, region in (("own", own[name]), ("other", others)):
                for piece in (region & band(low, high, reach)).each():
                    for part in piece.decompose_trapezoids():
                        box = part.bbox()
                        if part.area() != box.area():
                            fail("a shape at an angle faces %s on %s" % (edge, name))
                        span = (box.left, box.right) if horizontal else (box.bottom, box.top)
                        near = (box.bottom, box.top) if horizontal else (box.left, box.right)
                        spacing = near[0] - line if side > 0 else line - near[1]
                        facing.append((max(span[0], low), min(span[1], high), spacing, kind))

            # take each stretch of the edge against its nearest facing shape
            stops = sorted({low, high} | {end for piece in facing for end in piece[:2]})
            for start, end in zip(stops, stops[1:]):
                covering = [(spacing, kind == "other") for first, last, spacing, kind in facing
                            if first <= start and last >= end]
                length = (end - start) * dbu
                if not covering:
                    strip_region = band(start, end, strip)
                    free = (strip_region - below).area() / float(strip) * dbu
                    fringe += free
                    covered = strip_region & below
                    for lower in lowers:
                        part = covered & every[lower]
                        other = (part - own[lower]).area() / float(strip) * dbu
                        over_length += other
                        over_cap += other * table["sideoverlap"][(name, lower)]
                        left_out += (part & own[lower]).area() / float(strip) * dbu
                        covered -= every[lower]
                    continue
                spacing, other = min(covering)
                if not other:
                    continue
                if spacing <= 0:
                    fail("%s on %s touches a shape of another net" % (edge, name))
                side_length += length
                side_cap += value * length / (spacing * dbu + offset)
    return fringe, fringe * table["fringe"][name], side_length, side_cap, left_out, over_length, over_cap


def hand_figure(shapes, every, table, dbu):
    """Parts of the hand figure by conductor, each a dict of areas (um2), lengths (um) and aF

    Diffusion is not wiring (the device model holds its junction), and the
    poly over diffusion is the gate, so neither has area, fringe or side
    wall here. Layers above still couple to both.
    """
    rows = []
    for name in CONDUCTORS:
        row = dict.fromkeys(["substrate_um2", "substrate", "fringe_um", "fringe", "below_um2", "below",
                             "edge_below_um", "edge_below", "above_um2", "above", "sidewall_um", "sidewall",
                             "left_out_um"], 0.0)
        row["name"] = name
        if name != "diff":
            wiring = shapes[name] - every["gate"] if name == "poly" else shapes[name]
            (row["substrate_um2"], row["substrate"],
             row["below_um2"], row["below"]) = area_parts(name, wiring, shapes, every, table, dbu)
            (row["fringe_um"], row["fringe"], row["sidewall_um"], row["sidewall"], row["left_out_um"],
             row["edge_below_um"], row["edge_below"]) = edge_parts(name, wiring, shapes, every, table, dbu)
        row["above_um2"], row["above"] = above_parts(name, shapes[name], shapes, every, table, dbu)
        rows.append(row)
    return rows


def extracted_wiring(net_name, cell, netlist):
    command = ["tclsh", os.path.join(ROOT, "checks", "wiring.tcl"), "--cell", cell, "--node", net_name]
    if netlist:
        command += ["--netlist", os.path.abspath(netlist)]
    print("running " + " ".join(command))
    sys.stdout.flush()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        fail("checks/wiring.tcl failed: " + (result.stdout + result.stderr).strip())
    found = re.findall(r"^wiring \S+ = (\S+) fF$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        fail("can't find one wiring line in the output of checks/wiring.tcl: " + result.stdout.strip())
    try:
        return float(found[0])
    except ValueError:
        fail("can't read the wiring figure " + found[0] + " of checks/wiring.tcl")


def judge(hand, extracted, factor):
    """Return the ratio of the extracted to the hand figure, or fail outside the factor"""
    if not hand > 0:
        fail("the hand figure is %.5f fF, so nothing can be compared" % hand)
    ratio = extracted / hand
    print("extracted / hand = %.4f, allowed %.4f to %.4f" % (ratio, 1.0 / factor, factor))
    if ratio > factor or ratio < 1.0 / factor:
        fail("the extracted wiring %.3f fF and the hand figure %.3f fF differ by more than a factor of %g"
             % (extracted, hand, factor))
    return ratio


def main():
    parser = argparse.ArgumentParser(description="Compare one net's extracted wiring with a hand figure")
    parser.add_argument("net")
    parser.add_argument("--cell", default="sense_amp")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--netlist", help="netlist for checks/wiring.tcl, default the cell's extracted netlist")
    parser.add_argument("--tech", help="default the sky130A Magic tech file under PDK_ROOT")
    parser.add_argument("--factor", type=float, default=1.5)
    options = parser.parse_args()
    if not options.factor >= 1.0:
        fail("--factor must be at least 1, not %g" % options.factor)

    gds = options.gds or os.path.join(ROOT, "build", "gds", options.cell + ".gds")
    tech = options.tech
    if not tech:
        if not os.environ.get("PDK_ROOT"):
            fail("PDK_ROOT is not set")
        tech = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.tech")

    # Read the layer numbers and the table
    numbers, table = read_tech(tech)
    print("layers and capacitance table from " + tech)

    # Trace the net among the shapes of every net
    print("tracing " + options.net + " in " + options.cell + " of " + gds)
    layout, cell = read_layout(gds, options.cell)
    every = conductors(layout, cell, numbers)
    shapes, pieces = trace(layout, cell, options.net, numbers)
    if pieces > 1:
        print("%s is labelled on %d separate nets, which are summed" % (options.net, pieces))

    # Sum each part on each layer
    print("side-wall coupling to neighbours within %.2f um" % REACH)
    rows = hand_figure(shapes, every, table, layout.dbu)
    columns = [("substrate", "substrate_um2", "um2"), ("fringe", "fringe_um", "um"),
               ("below", "below_um2", "um2"), ("edge_below", "edge_below_um", "um"),
               ("above", "above_um2", "um2"), ("sidewall", "sidewall_um", "um")]
    print("%-6s" % "layer" + "".join("%20s" % ("%s %s, fF" % (part, unit)) for part, size, unit in columns)
          + "%9s" % "fF")
    totals = dict.fromkeys([part for part, size, unit in columns], 0.0)
    for row in rows:
        cells = "".join("%11.3f %8.3f" % (row[size], row[part] / 1000.0) for part, size, unit in columns)
        layer_total = sum(row[part] for part, size, unit in columns) / 1000.0
        print("%-6s%s%9.3f" % (row["name"], cells, layer_total))
        for part in totals:
            totals[part] += row[part] / 1000.0
    hand = sum(totals.values())
    left_out = ["%s %.3f um" % (row["name"], row["left_out_um"]) for row in rows if row["left_out_um"] > 0]
    print("edges over the net's own conductor below, which take nothing: " + (", ".join(left_out) or "none"))
    print("parts: " + ", ".join("%s %.5f fF" % (part, totals[part]) for part, size, unit in columns))
    print("hand figure %s = %.5f fF" % (options.net, hand))

    # Compare with the extracted netlist
    extracted = extracted_wiring(options.net, options.cell, options.netlist)
    print("extracted wiring %s = %.5f fF" % (options.net, extracted))
    judge(hand, extracted, options.factor)
    print("wiring hand comparison %s: PASS" % options.net)


if __name__ == "__main__":
    main()
