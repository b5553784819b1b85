# Damaged copies of the regulator's GDS, each of which the layout check must fail
#
# usage: layout_check_plant.py CASE GDS COPY
#
# Each case changes one thing in a copy; the original is only read.
#   vg_label      every text VG removed, in every cell
#   pass_renamed  the pass cell ldo_pass renamed ldo_pass_renamed
#   ring_cut      a 1 um slice cut out of the left side of the pass array's n-tap ring
#   shield_cut    a 2 um slice cut out of the met4 shield across VG's met2 run
#   shield_via    every via3 under the shield's met4 removed, so the shield floats
#   crossing      a met3 track of a new net NEW laid across VG's met2 run under the shield
#   empty_top     every shape and instance of the top cell deleted
#   truncated     the file cut at half its length

import sys

import klayout.db as db

MET2 = (69, 20)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET4 = (71, 20)
VIA3 = (70, 44)
TAP = (65, 44)
NSDM = (93, 44)


def layer(layout, pair):
    return layout.layer(*pair)


def shield_polygon(layout, top):
    # The top cell's met4 polygon that lies over the most of the top cell's met2
    met2 = db.Region(top.shapes(layer(layout, MET2))).merged()
    best, best_area = None, 0
    for polygon in db.Region(top.shapes(layer(layout, MET4))).merged().each():
        area = (db.Region(polygon) & met2).area()
        if area > best_area:
            best, best_area = polygon, area
    if best is None:
        sys.exit("plant: no met4 over met2 in the top cell")
    return best


def replace(shapes, region):
    shapes.clear()
    shapes.insert(region)


def vg_label(layout, top):
    removed = 0
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in list(cell.shapes(index).each()):
                if shape.is_text() and shape.text_string == "VG":
                    cell.shapes(index).erase(shape)
                    removed += 1
    return f"removed {removed} VG texts"


def pass_renamed(layout, top):
    cell = layout.cell("ldo_pass")
    cell.name = "ldo_pass_renamed"
    return "renamed ldo_pass"


def ring_cut(layout, top):
    cell = layout.cell("ldo_pass")
    tap = layer(layout, TAP)
    ntap = (db.Region(cell.shapes(tap)) & db.Region(cell.shapes(layer(layout, NSDM)))).merged()
    box = ntap.bbox()
    middle = (box.bottom + box.top) // 2
    cut = db.Box(box.left - 1000, middle - 500, box.left + 1000, middle + 500)
    replace(cell.shapes(tap), db.Region(cell.shapes(tap)) - db.Region(cut))
    return f"cut the n-tap ring at x {box.left * layout.dbu:.3f} um, y {middle * layout.dbu:.3f} um of the cell's own coordinates"


def shield_cut(layout, top):
    shield = shield_polygon(layout, top)
    met2 = db.Region(top.shapes(layer(layout, MET2))).merged()
    run = max((db.Region(shield) & met2).merged().each(), key=lambda polygon: polygon.bbox().width())
    box = run.bbox()
    middle = (box.left + box.right) // 2
    cut = db.Box(middle - 1000, box.bottom - 2000, middle + 1000, box.top + 2000)
    met4 = layer(layout, MET4)
    replace(top.shapes(met4), db.Region(top.shapes(met4)) - db.Region(cut))
    return f"cut the shield at x {middle * layout.dbu:.3f} um"


def shield_via(layout, top):
    shield = db.Region(shield_polygon(layout, top))
    via3 = layer(layout, VIA3)
    vias = db.Region(top.shapes(via3))
    kept = vias.not_interacting(shield)
    removed = vias.count() - kept.count()
    replace(top.shapes(via3), kept)
    return f"removed {removed} via3 under the shield"


def crossing(layout, top):
    shield = db.Region(shield_polygon(layout, top))
    met2 = db.Region(top.shapes(layer(layout, MET2))).merged()
    met3 = db.Region(top.begin_shapes_rec(layer(layout, MET3))).merged()
    run = max((shield & met2).merged().each(), key=lambda polygon: polygon.bbox().width())
    box = run.bbox()
    step = 500
    for x in range(box.left + 2000, box.right - 2000, step):
        track = db.Box(x - 200, box.bottom - 600, x + 200, box.top + 600)
        if (met3 & db.Region(track.enlarged(400, 400))).is_empty():
            top.shapes(layer(layout, MET3)).insert(track)
            top.shapes(layer(layout, MET3_LABEL)).insert(db.Text("NEW", db.Trans(track.center().x, track.center().y)))
            return f"laid met3 of net NEW across VG at x {x * layout.dbu:.3f} um"
    sys.exit("plant: no free place for a crossing track")


def empty_top(layout, top):
    top.clear_shapes()
    top.clear_insts()
    return "emptied the top cell"


CASES = {name: function for name, function in globals().items()
         if name in ("vg_label", "pass_renamed", "ring_cut", "shield_cut", "shield_via", "crossing", "empty_top")}


def main(argv):
    if len(argv) != 4 or (argv[1] not in CASES and argv[1] != "truncated"):
        sys.exit("usage: layout_check_plant.py {" + "|".join(sorted(CASES) + ["truncated"]) + "} GDS COPY")
    case, source, copy = argv[1:]
    if case == "truncated":
        with open(source, "rb") as channel:
            data = channel.read()
        with open(copy, "wb") as channel:
            channel.write(data[: len(data) // 2])
        print(f"plant: truncated: wrote {len(data) // 2} of {len(data)} bytes")
        return
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    said = CASES[case](layout, top)
    layout.write(copy)
    print(f"plant: {case}: {said}")


if __name__ == "__main__":
    main(sys.argv)
