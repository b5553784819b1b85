# Layout check of the LDO: the pass array's rings and the gate net's shield
#
# Reads the regulator's GDS and proves what extraction cannot see:
#   - VG, found from its labels, is exactly one net, and its length in the top cell
#     on met2 and met3 lies within 5% of what ldo.tcl printed when it drew it;
#   - the pass array has as many gate fingers as MP's nf in the schematic, inside a
#     closed n-tap ring on VIN and a closed p-tap ring on GND;
#   - met4 on VIN covers every VG shape on met2 and met3 outside the pass fingers and
#     outside the named exception in ldo_caps;
#   - every met4 shape over VG is on the VIN pin's net, through drawn vias and metal;
#   - every met3 shape of another net between VG's met2 and the shield is listed with
#     its net and overlap, and a net outside ALLOWED_CROSSINGS fails the check.
# It prints what it found and exits 1 on any gap, any count that differs, and any
# file that it cannot read.
#
# usage: layout_check.py GDS SCHEMATIC MAGIC_LOG

import math
import re
import sys

import klayout.db as db

# Layers of the kit's GDS (layer, datatype)
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
          "met4": (71, 5), "met5": (72, 5)}

# The nets whose met3 may cross VG's met2 under the shield, with the reason for each
ALLOWED_CROSSINGS = {
    "VIN": "the shield's own net, which feeds the mirrors beside VG's lane",
    "VO1": "the first stage's output, channel track from the capacitors to the mirrors",
    "ND": "the divider's tap, channel track from the capacitors to the resistors",
}

# The one place where VG lies outside the shield: the top plates of CD and CD2 are
# met4 inside the capacitor cell, so no met4 shield can pass over them there.
EXCEPTION_CELL = "ldo_caps"
EXCEPTION_REASON = "VG on the met4 top plates of CD and CD2"

TOP_CELL = "ldo"
PASS_CELL = "ldo_pass"
PASS_DEVICE = "MP"
LENGTH_TOLERANCE = 0.05


class CheckError(Exception):
    pass


def um(value):
    return f"{value:.3f}"


def box_text(box):
    return f"({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)})"


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"{path}: cannot read the layout: {error}")
    top = layout.cell(TOP_CELL)
    if top is None:
        raise CheckError(f"{path}: no cell {TOP_CELL}")
    if top.bbox().empty():
        raise CheckError(f"{path}: top cell {TOP_CELL} is empty")
    if top.cell_index() not in [cell.cell_index() for cell in layout.top_cells()]:
        raise CheckError(f"{path}: cell {TOP_CELL} is placed inside another cell")
    return layout, top


def read_text(path, what):
    try:
        with open(path) as channel:
            return channel.read()
    except OSError as error:
        raise CheckError(f"{path}: cannot read the {what}: {error}")


def read_fingers(schematic):
    text = read_text(schematic, "schematic")
    match = re.search(r"\{name=" + PASS_DEVICE + r"\n(.*?)\n\}", text, re.S)
    if not match:
        raise CheckError(f"{schematic}: no instance {PASS_DEVICE}")
    nf = re.search(r"^nf=(\d+)$", match.group(1), re.M)
    if not nf:
        raise CheckError(f"{schematic}: instance {PASS_DEVICE} has no nf")
    return int(nf.group(1))


def read_drawn_lengths(log):
    text = read_text(log, "drawing log")
    lengths = {}
    for layer, value in re.findall(r"^ldo: VG drawn on (\S+) over (\S+) um$", text, re.M):
        try:
            lengths[layer] = float(value)
        except ValueError:
            raise CheckError(f"{log}: drawn length '{value}' on {layer} is not a number")
    for layer in ("metal2", "metal3"):
        if layer not in lengths:
            raise CheckError(f"{log}: ldo.tcl printed no drawn length of VG on {layer}")
    return lengths


def centre_line(polygon, dbu):
    # Length in um of the rectangle with the polygon's area and perimeter
    area = polygon.area() * dbu * dbu
    half = polygon.perimeter() * dbu / 2.0
    root = math.sqrt(max(half * half - 4.0 * area, 0.0))
    return (half + root) / 2.0


class Extraction:
    """Connectivity of the flattened layout, with net names from the labels"""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        raw = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            raw[name] = region.merged()
        # Conductors: diffusion only outside the gates, poly outside resistor bodies,
        # via3 onto met3 only outside the MIM top plates
        self.regions = {
            "tap": raw["tap"], "sd": raw["diff"] - raw["poly"], "poly": raw["poly"] - raw["polyres"],
            "licon": raw["licon"], "li": raw["li"], "mcon": raw["mcon"], "met1": raw["met1"],
            "via": raw["via"], "met2": raw["met2"], "via2": raw["via2"], "met3": raw["met3"],
            "via3": raw["via3"] - raw["capm"], "capvia": raw["via3"] & raw["capm"],
            "capm": raw["capm"], "met4": raw["met4"], "via4": raw["via4"], "met5": raw["met5"],
        }
        self.raw = raw
        for name, region in self.regions.items():
            self.l2n.register(region, name)
        self.texts = {}
        for name, (number, datatype) in LABELS.items():
            index = layout.find_layer(number, datatype)
            texts = db.Texts() if index is None else db.Texts(top.begin_shapes_rec(index))
            self.texts[name] = texts
            self.l2n.register(texts, name + "_label")
        chain = [("tap", "licon"), ("sd", "licon"), ("poly", "licon"), ("licon", "li"),
                 ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                 ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
                 ("capm", "capvia"), ("capvia", "met4"), ("met4", "via4"), ("via4", "met5")]
        for name, region in self.regions.items():
            self.l2n.connect(region)
        for a, b in chain:
            self.l2n.connect(self.regions[a], self.regions[b])
        for name, texts in self.texts.items():
            self.l2n.connect(self.regions[name], texts)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise CheckError(f"the extraction made no circuit for {top.name}")
        self.names = {}
        self.label_nets = {}
        for layer, texts in self.texts.items():
            for text in texts.each():
                point = db.DPoint(text.x * layout.dbu, text.y * layout.dbu)
                net = self.l2n.probe_net(self.regions[layer], point)
                if net is None:
                    continue
                self.names.setdefault(net.cluster_id, set()).add(text.string)
                self.label_nets.setdefault(text.string, set()).add(net.cluster_id)

    def net_name(self, net):
        names = self.names.get(net.cluster_id)
        if not names:
            return "unnamed"
        return ",".join(sorted(names))

    def net_at(self, layer, box):
        point = db.DPoint((box.left + box.right) / 2.0 * self.layout.dbu,
                          (box.bottom + box.top) / 2.0 * self.layout.dbu)
        return self.l2n.probe_net(self.regions[layer], point)

    def net_of_polygon(self, layer, polygon):
        # Probe a point that lies inside the polygon
        for box in db.Region(polygon).decompose_trapezoids_to_region().each():
            net = self.net_at(layer, box.bbox())
            if net is not None:
                return net
        return None

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.regions[layer], True)

    def top_pin_net(self, name):
        # The net of the top cell's own label NAME
        for layer, (number, datatype) in LABELS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text_string == name:
                    point = db.DPoint(shape.text_pos.x * self.layout.dbu, shape.text_pos.y * self.layout.dbu)
                    net = self.l2n.probe_net(self.regions[layer], point)
                    if net is None:
                        raise CheckError(f"the top cell's {name} label lies on no {layer} shape")
                    return net
        raise CheckError(f"the top cell has no pin label {name}")


def top_region(layout, top, layer):
    number, datatype = LAYERS[layer]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.shapes(index)).merged()


def instance_of(top, cell):
    found = [inst for inst in top.each_inst() if inst.cell.name == cell]
    if len(found) != 1:
        raise CheckError(f"the top cell holds {len(found)} instances of {cell}, expected one")
    return found[0].bbox()


def check_ring(extraction, gates, kind, implant, inside, net_name, failures):
    dbu = extraction.layout.dbu
    taps = (extraction.raw["tap"] & extraction.raw[implant] & db.Region(inside)).merged()
    if taps.is_empty():
        failures.append(f"no {kind}-tap ring in the pass cell")
        return None
    hull = gates.bbox()
    ring = None
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole)))
            if inner.bbox().contains(hull.p1) and inner.bbox().contains(hull.p2):
                ring = polygon
    if ring is None:
        # Report where the ring is broken: the frame of its extent less what is drawn
        extent = taps.bbox()
        # a strip of width w has an area of w times half its perimeter
        width = max(1, round(2.0 * taps.area() / taps.perimeter()))
        frame = db.Region(extent) - db.Region(extent.enlarged(-width, -width))
        gaps = (frame - taps).merged()
        where = "; ".join(box_text(gap.bbox().to_dtype(dbu)) for gap in gaps.each()) or "no gap in its frame"
        failures.append(f"{kind}-tap ring around the pass fingers is not closed: gap at {where} um")
        return None
    net = extraction.net_of_polygon("tap", ring)
    if net is None or net.cluster_id != extraction.top_pin_net(net_name).cluster_id:
        failures.append(f"{kind}-tap ring is on net {extraction.net_name(net) if net else 'none'}, not on the {net_name} pin")
    perimeter = db.Polygon(list(ring.each_point_hull())).perimeter() * dbu
    print(f"layout check: {kind}-tap ring closed around the fingers, outer perimeter {perimeter:.2f} um, "
          f"on {extraction.net_name(net) if net else 'no net'}")
    return ring


def check(gds, schematic, log):
    failures = []
    layout, top = read_layout(gds)
    nf = read_fingers(schematic)
    drawn = read_drawn_lengths(log)
    extraction = Extraction(layout, top)
    dbu = layout.dbu

    # VG from its labels
    vg_nets = extraction.label_nets.get("VG", set())
    if len(vg_nets) != 1:
        raise CheckError(f"VG labels lie on {len(vg_nets)} nets, expected exactly one")
    vg = extraction.circuit.net_by_cluster_id(next(iter(vg_nets)))
    print(f"layout check: VG is one net ({extraction.net_name(vg)})")
    vin = extraction.top_pin_net("VIN")
    gnd = extraction.top_pin_net("GND")
    print(f"layout check: VIN pin on net {extraction.net_name(vin)}, GND pin on net {extraction.net_name(gnd)}")

    # VG's length in the top cell against what ldo.tcl drew
    for layer, magic_layer in (("met2", "metal2"), ("met3", "metal3")):
        own = (extraction.shapes(vg, layer) & top_region(layout, top, layer)).merged()
        length = sum(centre_line(polygon, dbu) for polygon in own.each())
        expected = drawn[magic_layer]
        error = abs(length - expected) / expected
        print(f"layout check: VG on {layer} in the top cell {length:.2f} um, ldo.tcl drew {expected:.2f} um "
              f"({100 * error:.1f}%)")
        if error > LENGTH_TOLERANCE:
            failures.append(f"VG on {layer} measures {length:.2f} um against {expected:.2f} um drawn, "
                            f"beyond {100 * LENGTH_TOLERANCE:.0f}%")

    # The pass fingers and their rings
    pass_box = instance_of(top, PASS_CELL)
    gates = (extraction.raw["poly"] & extraction.raw["diff"] & db.Region(pass_box)).merged()
    fingers = gates.count()
    print(f"layout check: {fingers} gate fingers in {PASS_CELL}, {PASS_DEVICE} has nf = {nf}")
    if fingers != nf:
        failures.append(f"{fingers} gate fingers in {PASS_CELL}, but {PASS_DEVICE} has nf = {nf}")
    if fingers > 0:
        check_ring(extraction, gates, "n", "nsdm", pass_box, "VIN", failures)
        check_ring(extraction, gates, "p", "psdm", pass_box, "GND", failures)
        finger_box = gates.bbox()
    else:
        finger_box = db.Box()

    # The exception, named here and not found: the capacitor cell
    caps_box = instance_of(top, EXCEPTION_CELL)
    print(f"layout check: exception {EXCEPTION_CELL} at {box_text(caps_box.to_dtype(dbu))} um: {EXCEPTION_REASON}")
    outside = db.Region(top.bbox()) - db.Region(caps_box) - db.Region(finger_box)

    # Shield coverage by met4 on VIN
    vg_shapes = {layer: (extraction.shapes(vg, layer) & outside).merged() for layer in ("met2", "met3")}
    guarded = (vg_shapes["met2"] + vg_shapes["met3"]).merged()
    shield = extraction.shapes(vin, "met4").merged()
    gaps = (guarded - shield).merged()
    covered = guarded.area() - gaps.area()
    print(f"layout check: met4 on VIN covers {covered * dbu * dbu:.2f} of {guarded.area() * dbu * dbu:.2f} um2 "
          f"of VG on met2 and met3")
    for gap in gaps.each():
        failures.append(f"VG without shield at {box_text(gap.bbox().to_dtype(dbu))} um")

    # Every met4 shape over VG is on the VIN pin's net
    over = extraction.regions["met4"].interacting(guarded)
    for polygon in over.each():
        net = extraction.net_of_polygon("met4", polygon)
        if net is None or net.cluster_id != vin.cluster_id:
            failures.append(f"met4 over VG at {box_text(polygon.bbox().to_dtype(dbu))} um is on net "
                            f"{extraction.net_name(net) if net else 'none'}, not connected to the VIN pin")

    # Other nets between VG's met2 and its shield
    under_shield = (vg_shapes["met2"] & shield).merged()
    crossings = {}
    for polygon in (extraction.regions["met3"] & under_shield).merged().each():
        net = extraction.net_of_polygon("met3", polygon)
        if net is not None and net.cluster_id == vg.cluster_id:
            continue
        name = extraction.net_name(net) if net else "none"
        crossings[name] = crossings.get(name, 0.0) + polygon.area() * dbu * dbu
    for name in sorted(crossings):
        allowed = name in ALLOWED_CROSSINGS
        print(f"layout check: crossing between VG and its shield: {name} on met3, {crossings[name]:.3f} um2"
              f"{' (allowed: ' + ALLOWED_CROSSINGS[name] + ')' if allowed else ' (not allowed)'}")
        if not allowed:
            failures.append(f"net {name} crosses between VG and its shield on met3 ({crossings[name]:.3f} um2), "
                            f"and is not an allowed crossing")
    if not crossings:
        print("layout check: no other net between VG and its shield")
    return failures


def main(argv):
    if len(argv) != 4:
        print("usage: layout_check.py GDS SCHEMATIC MAGIC_LOG", file=sys.stderr)
        return 2
    try:
        failures = check(*argv[1:])
    except CheckError as error:
        print(f"layout check: FAIL: {error}")
        return 1
    for failure in failures:
        print(f"layout check: FAIL: {failure}")
    if failures:
        print(f"layout check: {len(failures)} failures")
        return 1
    print("layout check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
