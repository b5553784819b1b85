# Resistor sites of the extracted regulator

import os
import re
import sys
from fractions import Fraction

import klayout.db as db

NETS = ("VIN", "GND", "VOUT", "vg")
SUFFIX = re.compile(r"^(.+)\.([tn]\d+)$")
PIECE = re.compile(r"^(.+)([tn]\d+)$")
RNODE = re.compile(r'^rnode\s+"([^"]+)"\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$')
RESIST = re.compile(r'^resist\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)\s*$')


class SitesError(Exception):
    pass


# Print one line of progress or table
def say(text=""):
    print(text, flush=True)


# Read a number, or None
def number(text):
    try:
        return float(text)
    except ValueError:
        return None


# Read a text file as lines
def read_lines(path, what):
    if not os.path.isfile(path):
        raise SitesError(f"{path}: {what} not found")
    with open(path) as handle:
        return handle.read().split("\n")


# Read the top cell's instance boxes
def read_layout(path):
    if not os.path.isfile(path):
        raise SitesError(f"{path}: layout not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise SitesError(f"{path}: layout cannot be read ({problem})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SitesError(f"{path}: {len(tops)} top cells, where one is needed")
    top = tops[0]

    # Hold boxes in nanometres as fractions, so that a node on an edge compares exactly
    scale = Fraction(str(layout.dbu)) * 1000
    boxes = []
    for instance in top.each_inst():
        box = instance.bbox()
        if box.empty():
            raise SitesError(f"{path}: instance of {instance.cell.name} has an empty bounding box")
        boxes.append((instance.cell.name, box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
    if not boxes:
        raise SitesError(f"{path}: top cell {top.name} has no instances")
    box = top.bbox()
    outline = (box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)
    return top.name, boxes, outline


# Read the rnode and resist lines of a .res.ext
def read_extraction(path):
    lines = read_lines(path, "resistance extraction")

    # Take a coordinate unit of lscale / 100000 nm, 5 nm for 500000
    #   ext(5) reads lscale as centimicrons a unit, which would make the block
    #   kilometres wide: the sky130A extract style sets lambda to 1E6 so that
    #   SPICE lengths come out in microns. The rule is held by requiring every
    #   rnode to lie inside the layout, so a unit that does not fit fails.
    words = lines[0].split()
    if len(words) != 4 or words[0] != "scale":
        raise SitesError(f"{path}: line 1 '{lines[0]}' is not a scale line")
    try:
        lscale = Fraction(words[3])
    except ValueError:
        raise SitesError(f"{path}: line 1 '{lines[0]}' has no number for lscale")
    if lscale <= 0:
        raise SitesError(f"{path}: line 1 '{lines[0]}' has lscale of zero or less")
    unit = lscale / 100000

    nodes = {}
    resists = []
    for index, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        keyword = line.split()[0]
        if keyword in ("killnode", "device"):
            continue
        if keyword == "rnode":
            match = RNODE.match(line)
            if not match or number(match.group(2)) is None or number(match.group(3)) is None \
                    or not re.fullmatch(r"-?\d+", match.group(4)) or not re.fullmatch(r"-?\d+", match.group(5)):
                raise SitesError(f"{path}: line {index} rnode '{line}' cannot be read")
            name = match.group(1)
            if name in nodes:
                raise SitesError(f"{path}: line {index} gives rnode {name} a second time")
            nodes[name] = (int(match.group(4)) * unit, int(match.group(5)) * unit)
        elif keyword == "resist":
            match = RESIST.match(line)
            if not match or number(match.group(3)) is None:
                raise SitesError(f"{path}: line {index} resist '{line}' cannot be read")
            resists.append((index, match.group(1), match.group(2)))
        else:
            raise SitesError(f"{path}: line {index} '{line}' has a keyword this script does not read")
    if not nodes:
        raise SitesError(f"{path}: no rnode line")
    if not resists:
        raise SitesError(f"{path}: no resist line")
    return unit, nodes, resists


# Read the resistor lines of the extracted netlist
def read_resistors(path):
    resistors = []
    for index, line in enumerate(read_lines(path, "extracted netlist"), start=1):
        if line[:1] not in ("R", "r"):
            continue
        words = line.split()
        if len(words) != 4 or number(words[3]) is None:
            raise SitesError(f"{path}: line {index} resistor '{line}' cannot be read")
        resistors.append((index, line, words[0], words[1:3]))
    if not resistors:
        raise SitesError(f"{path}: no resistor line")
    return resistors


# Split a netlist node NET__EXTNODE{t,n}N into its net and rnode name
def split_node(node):
    net, separator, piece = node.partition("__")
    if not separator or not net:
        return None, None
    match = PIECE.match(piece)
    if not match:
        return net, None
    return net, f"{match.group(1)}.{match.group(2)}"


# Strip the t or n suffix from an rnode name
def ext_node(rnode):
    match = SUFFIX.match(rnode)
    return match.group(1) if match else rnode


# Name the column of a net
def net_column(net):
    for name in NETS:
        if net.lower() == name.lower():
            return name
    return "other"


# Find the cell whose box holds a point
def site(boxes, point, what):
    # Count a node on a box's edge as inside it; refuse one in two cells' boxes
    x, y = point
    cells = sorted({name for name, left, bottom, right, top in boxes if left <= x <= right and bottom <= y <= top})
    if len(cells) > 1:
        raise SitesError(f"{what} at ({float(x) / 1000:g}, {float(y) / 1000:g}) um lies in the boxes of {' and '.join(cells)}")
    return cells[0] if cells else "top"


# Print counts by site and column, largest site first
def print_table(title, counts, sites, columns, headings):
    say()
    say(title)
    say()
    say("| Site | Resistors | " + " | ".join(headings) + " |")
    say("|---" * (len(columns) + 2) + "|")
    rows = [(sum(counts.get((name, column), 0) for column in columns), name) for name in sites]
    for total, name in sorted(rows, key=lambda row: (-row[0], row[1])):
        cells = [str(counts.get((name, column), 0)) for column in columns]
        say(f"| {name} | {total} | " + " | ".join(cells) + " |")
    cells = [str(sum(counts.get((name, column), 0) for name in sites)) for column in columns]
    say(f"| total | {sum(row[0] for row in rows)} | " + " | ".join(cells) + " |")
    return sum(row[0] for row in rows)


# Place every resistor and print both tables
def main(layout_path, extraction_path, netlist_path):
    top, boxes, outline = read_layout(layout_path)
    say(f"resistor_sites: {layout_path}, top cell {top}, {len(boxes)} instances")
    unit, nodes, resists = read_extraction(extraction_path)
    say(f"resistor_sites: {extraction_path}, {len(nodes)} rnodes, {len(resists)} resist lines, {float(unit) / 1000:g} um a unit")
    resistors = read_resistors(netlist_path)
    say(f"resistor_sites: {netlist_path}, {len(resistors)} resistors")

    # Hold every rnode inside the layout
    left, bottom, right, upper = outline
    for name, (x, y) in nodes.items():
        if not (left <= x <= right and bottom <= y <= upper):
            raise SitesError(f"{extraction_path}: rnode {name} at ({float(x) / 1000:g}, {float(y) / 1000:g}) um lies outside "
                             f"the layout ({float(left) / 1000:g}, {float(bottom) / 1000:g}; {float(right) / 1000:g}, {float(upper) / 1000:g}) um, "
                             "so the unit of the scale line does not fit it")

    # Place each resistor at its first node that names an rnode
    sites = [name for name, *_ in boxes]
    sites = sorted(set(sites)) + ["top"]
    counts = {}
    nets_of = {}
    for index, line, name, ends in resistors:
        placed = None
        for node in ends:
            net, rnode = split_node(node)
            if rnode is None:
                continue
            piece = ext_node(rnode)
            if nets_of.setdefault(piece, net) != net:
                raise SitesError(f"{netlist_path}: line {index} puts ext node {piece} on net {net}, elsewhere on {nets_of[piece]}")
            if placed is None and rnode in nodes:
                placed = (site(boxes, nodes[rnode], f"{netlist_path}: line {index} {name}"), net_column(net))
        if placed is None:
            raise SitesError(f"{netlist_path}: line {index} '{line}' has no node that names an rnode of {extraction_path}")
        counts[placed] = counts.get(placed, 0) + 1

    total = print_table("Resistors of the extracted netlist by site and net", counts, sites, NETS + ("other",), NETS + ("other",))
    if total != len(resistors):
        raise SitesError(f"{total} resistors placed of {len(resistors)} resistor lines")

    # Place each resist line at its first node, under the net of its ext node
    counts = {}
    for index, first, second in resists:
        if first not in nodes:
            raise SitesError(f"{extraction_path}: line {index} resist names {first}, which has no rnode line")
        piece = ext_node(first)
        column = net_column(nets_of.get(piece, ""))
        where = site(boxes, nodes[first], f"{extraction_path}: line {index} resist")
        counts[(where, column)] = counts.get((where, column), 0) + 1
    headings = []
    for net in NETS:
        pieces = sorted(piece for piece, owner in nets_of.items() if net_column(owner) == net)
        headings.append(f"{net} ({', '.join(pieces) if pieces else 'none'})")
    total = print_table("Resist lines of the extraction, before reduction, by site and ext node",
                        counts, sites, NETS + ("other",), headings + ["other"])
    if total != len(resists):
        raise SitesError(f"{total} resist lines placed of {len(resists)}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: resistor_sites.py GDS RES_EXT NETLIST", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except SitesError as problem:
        print(f"resistor_sites: {problem}", file=sys.stderr)
        sys.exit(1)
