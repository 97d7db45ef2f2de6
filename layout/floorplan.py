# floorplan of lna_core with its coils and their leads:
# python3 layout/floorplan.py GDS NETLIST PNG LEADS_SPICE LEAD_TABLE
# exits non-zero when a coil's pins are split by another pin, two coil footprints overlap or a
# lead cannot be placed; the picture is still written, with the faults in red, but the lead
# files are left as they were
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lna.straps import METALS, StrapError, bar_inductance  # noqa: E402

MU0 = 4e-7 * math.pi

# modified Wheeler formula for a square spiral (Mohan, del Mar Hershenson, Boyd and Lee,
# "Simple Accurate Expressions for Planar Spiral Inductances", IEEE Journal of Solid-State
# Circuits, 1999, section on the modified Wheeler formula)
K1, K2 = 2.34, 2.75

# coil, instance in design/lna.spice, windings (value parameter, role) in the order of the
# instance's node pairs, core pins
COILS = [
    ("T1", "xt1", (("lp", "primary"), ("lsec", "secondary")), ("b1c", "b1")),
    ("Le", "xle", (("l", "coil"),), ("e1", "e1l")),
    ("T2", "xt2", (("lp", "primary"), ("lsec", "emitter"), ("lter", "base")),
     ("c1", "x", "e2", "b2", "b2c")),
    ("Lc", "xlc", (("l", "coil"),), ("c2", "vcc")),
]

# turns, width and spacing (um) of each coil's largest winding
SPIRAL = {
    "T1": (2, 6.0, 2.0),
    "Le": (1, 6.0, 2.0),
    "T2": (2, 6.0, 2.0),
    "Lc": (2, 6.0, 2.0),
}

EDGE_MARGIN_UM = 3.0
GAP_UM = 30.0
LEAD_METAL = "topmetal2"
LEAD_WIDTH_UM = 6.0
METAL_LAYERS = {8, 10, 30, 50, 67, 126, 134}
LABEL_DATATYPE = 25
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class FloorplanError(Exception):
    pass


def annulus_um(turns, width_um, spacing_um):
    return 2 * turns * width_um + 2 * (turns - 1) * spacing_um


def wheeler_inductance(outer_um, turns, width_um, spacing_um):
    inner_um = outer_um - annulus_um(turns, width_um, spacing_um)
    if inner_um < 0:
        raise FloorplanError(f"{turns} turns of {width_um} um do not fit in {outer_um} um")
    average = (outer_um + inner_um) / 2 * 1e-6
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return K1 * MU0 * turns ** 2 * average / (1 + K2 * fill)


def outer_diameter(inductance_h, turns, width_um, spacing_um):
    """Outer diameter in um of a square spiral of the given inductance."""
    if not (inductance_h > 0 and turns >= 1 and width_um > 0 and spacing_um >= 0):
        raise FloorplanError(f"no spiral for L={inductance_h} H, n={turns}, w={width_um}, s={spacing_um}")
    annulus = annulus_um(turns, width_um, spacing_um) * 1e-6
    # with u = d_out + d_in the formula is quadratic in u: c u^2 - L u - L K2 annulus = 0
    c = K1 * MU0 * turns ** 2 / 2
    total = (inductance_h + math.sqrt(inductance_h ** 2 + 4 * c * inductance_h * K2 * annulus)) / (2 * c)
    if total < annulus:
        raise FloorplanError(f"{turns} turns of {width_um} um give more than {inductance_h} H")
    return (total + annulus) / 2 * 1e6


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise FloorplanError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def instance_lines(netlist):
    """Lines of the netlist with their continuations joined, in lower case."""
    lines = []
    for line in netlist.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_of(lines, coil, instance):
    found = [line for line in lines if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise FloorplanError(f"coil {coil}: expected one instance {instance} in the netlist, found {len(found)}")
    return found[0]


def coil_values(netlist):
    """Largest winding's inductance of each coil, from the top netlist's text."""
    lines = instance_lines(netlist)
    values = {}
    for coil, instance, windings, _ in COILS:
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", instance_of(lines, coil, instance)))
        missing = [parameter for parameter, _ in windings if parameter not in parameters]
        if missing:
            raise FloorplanError(f"coil {coil}: {instance} has no {', '.join(missing)}")
        values[coil] = max(spice_value(parameters[parameter]) for parameter, _ in windings)
    return values


def coil_ends(netlist):
    """Winding ends of each coil that go to one of its core pins, as (pin, winding index, role)."""
    lines = instance_lines(netlist)

    # a winding end reaches its pin directly or through a lead instance (x... PIN END lead_...)
    through_lead = {}
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0].startswith("x") and words[3].startswith("lead_"):
            through_lead[words[2]] = words[1]

    ends = {}
    for coil, instance, windings, pins in COILS:
        words = instance_of(lines, coil, instance).split()
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        if len(nodes) != 2 * len(windings):
            raise FloorplanError(f"coil {coil}: {instance} has {len(nodes)} nodes for "
                                 f"{len(windings)} windings")
        mine = []
        for index, (_, role) in enumerate(windings):
            for node in nodes[2 * index:2 * index + 2]:
                pin = node if node in pins else through_lead.get(node)
                if pin in pins:
                    mine.append((pin, index, role))
        unused = [pin for pin in pins if not any(pin == node for node, _, _ in mine)]
        if unused:
            raise FloorplanError(f"coil {coil}: pin {', '.join(unused)} is on none of the windings of {instance}")
        ends[coil] = mine
    return ends


def edge_labels(labels, box, margin=EDGE_MARGIN_UM):
    """(name, edge, position along the edge) of every label within margin of the core's edge."""
    left, bottom, right, top = box
    found = []
    for name, x, y in labels:
        for edge, distance, position in (("bottom", y - bottom, x), ("top", top - y, x),
                                         ("left", x - left, y), ("right", right - x, y)):
            if 0 <= distance <= margin:
                found.append((name, edge, position))
    return found


def coil_span(pins, edges):
    """Edge and (low, high) span of a coil's pins, or a fault message."""
    mine = [(edge, position) for name, edge, position in edges if name in pins]
    absent = [pin for pin in pins if not any(name == pin for name, _, _ in edges)]
    if absent:
        return None, f"pin {', '.join(absent)} has no label on the core's edge"
    sides = sorted({edge for edge, _ in mine})
    if len(sides) > 1:
        return None, f"pins sit on more than one edge ({', '.join(sides)})"
    positions = [position for _, position in mine]
    return (sides[0], (min(positions), max(positions))), None


def check_adjacent(coils, edges):
    """Faults of coils whose pins are missing from the edge, split over edges, or interleaved."""
    faults = {}
    spans = {}
    for coil, pins in coils.items():
        span, fault = coil_span(pins, edges)
        if fault:
            faults[coil] = fault
            continue
        edge, (low, high) = span
        between = sorted({name for name, side, position in edges
                          if side == edge and name not in pins and low < position < high})
        if between:
            faults[coil] = f"pins {', '.join(pins)} are split by {', '.join(between)}"
        spans[coil] = span
    return spans, faults


def place(spans, sizes, box, gap=GAP_UM):
    """Square footprint (x1, y1, x2, y2) of each coil outside its edge, centred on its pins."""
    left, bottom, right, top = box
    footprints = {}
    for coil, (edge, (low, high)) in spans.items():
        size, middle = sizes[coil], (low + high) / 2
        if edge == "bottom":
            footprints[coil] = (middle - size / 2, bottom - gap - size, middle + size / 2, bottom - gap)
        elif edge == "top":
            footprints[coil] = (middle - size / 2, top + gap, middle + size / 2, top + gap + size)
        elif edge == "left":
            footprints[coil] = (left - gap - size, middle - size / 2, left - gap, middle + size / 2)
        else:
            footprints[coil] = (right + gap, middle - size / 2, right + gap + size, middle + size / 2)
    return footprints


def overlaps(footprints):
    """Pairs of coils whose footprints overlap."""
    names = sorted(footprints)
    pairs = []
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            a, b = footprints[first], footprints[second]
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                pairs.append((first, second))
    return pairs


@dataclass(frozen=True)
class Lead:
    """A straight bar from a core pin to one terminal of its coil."""

    name: str
    coil: str
    pin: str
    role: str
    start: tuple
    end: tuple

    @property
    def length_um(self):
        return math.dist(self.start, self.end)

    @property
    def resistance_ohm(self):
        return METALS[LEAD_METAL].sheet_ohm * self.length_um / LEAD_WIDTH_UM

    @property
    def inductance_h(self):
        return bar_inductance(self.length_um, LEAD_WIDTH_UM, METALS[LEAD_METAL].thickness_um)


def pin_point(pin, edge, labels, box, margin=EDGE_MARGIN_UM):
    """Position of the one label of a pin that lies on the given edge of the core."""
    left, bottom, right, top = box
    points = set()
    for name, x, y in labels:
        distance = {"bottom": y - bottom, "top": top - y, "left": x - left, "right": right - x}[edge]
        if name == pin and 0 <= distance <= margin:
            points.add((x, y))
    if not points:
        raise FloorplanError(f"pin {pin} has no label on the core's {edge} edge")
    if len(points) > 1:
        raise FloorplanError(f"pin {pin} has {len(points)} labels on the core's {edge} edge")
    return points.pop()


def terminals(footprint, edge, count, inset=LEAD_WIDTH_UM):
    """Terminal points spread evenly along the side of a footprint that faces the core."""
    x1, y1, x2, y2 = footprint
    low, high = (x1, x2) if edge in ("bottom", "top") else (y1, y2)
    span = high - low - 2 * inset
    if count < 1 or span < 0:
        raise FloorplanError(f"{count} terminals do not fit on a side of {high - low:.1f} um")
    if count == 1:
        positions = [(low + high) / 2]
    else:
        pitch = span / (count - 1)
        if pitch < LEAD_WIDTH_UM:
            raise FloorplanError(f"{count} terminals at a pitch of {pitch:.2f} um overlap")
        positions = [low + inset + index * pitch for index in range(count)]
    side = {"bottom": y2, "top": y1, "left": x2, "right": x1}[edge]
    if edge in ("bottom", "top"):
        return [(position, side) for position in positions]
    return [(side, position) for position in positions]


def coil_leads(coil, pins, ends, span, footprint, labels, box):
    """Leads of one coil in the order of its pins, one per winding end on a pin."""
    if span is None or footprint is None:
        raise FloorplanError("no footprint to lead to")
    edge = span[0]
    along = 0 if edge in ("bottom", "top") else 1
    points = {pin: pin_point(pin, edge, labels, box) for pin, _, _ in ends}

    # terminals in the order of the pins along the edge, so that no two leads cross
    ordered = sorted(ends, key=lambda end: (points[end[0]][along], end[1]))
    shared = {pin for pin, _, _ in ends if [other for other, _, _ in ends].count(pin) > 1}
    leads = []
    for (pin, index, role), end in zip(ordered, terminals(footprint, edge, len(ordered))):
        name = f"{pin}_{role}" if pin in shared else pin
        if any(lead.name == name for _, _, lead in leads):
            raise FloorplanError(f"two leads named {name}")
        lead = Lead(name, coil, pin, role, points[pin], end)
        try:
            lead.inductance_h
        except StrapError as error:
            raise FloorplanError(f"lead {name}: {error}") from error
        leads.append((pins.index(pin), index, lead))
    return [lead for _, _, lead in sorted(leads, key=lambda item: item[:2])]


def place_leads(ends, spans, footprints, labels, box):
    """Leads of every coil, and a fault for each coil whose leads cannot be placed."""
    leads, faults = [], {}
    for coil, _, _, pins in COILS:
        try:
            if coil not in ends:
                raise FloorplanError("no winding ends")
            leads += coil_leads(coil, pins, ends[coil], spans.get(coil), footprints.get(coil), labels, box)
        except FloorplanError as error:
            faults[coil] = str(error)
    return leads, faults


def point_distance(point, start, end):
    (x, y), (x1, y1), (x2, y2) = point, start, end
    length = math.dist(start, end) ** 2
    share = 0.0 if length == 0 else min(1.0, max(0.0, ((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) / length))
    return math.dist(point, (x1 + share * (x2 - x1), y1 + share * (y2 - y1)))


def segment_distance(first, second):
    (a, b), (c, d) = first, second

    def side(p, q, r):
        return (q[0] - p[0]) * (r[1] - p[1]) - (q[1] - p[1]) * (r[0] - p[0])

    if side(a, b, c) * side(a, b, d) < 0 and side(c, d, a) * side(c, d, b) < 0:
        return 0.0
    return min(point_distance(a, c, d), point_distance(b, c, d), point_distance(c, a, b), point_distance(d, a, b))


def overlapping_leads(leads):
    """Pairs of leads on different pins whose bars touch, with their centre lines' distance."""
    pairs = []
    for index, first in enumerate(leads):
        for second in leads[index + 1:]:
            if first.pin != second.pin:
                distance = segment_distance((first.start, first.end), (second.start, second.end))
                if distance < LEAD_WIDTH_UM:
                    pairs.append((first, second, distance))
    return pairs


def rounded(value, digits=3):
    return format(float(format(value, f".{digits}g")), "g")


def describe(lead):
    if lead.role == "coil":
        return f"pin {lead.pin} to {lead.coil}"
    return f"pin {lead.pin} to the {lead.role} winding of {lead.coil}"


def write_leads(leads, path):
    lines = [
        "* coil leads of lna_core, generated by `make floorplan` from the pins in",
        "* build/gds/lna_core.gds and the coils in design/lna.spice through layout/floorplan.py;",
        "* edits here are overwritten",
        "*",
        f"* each lead is a straight TopMetal2 bar {LEAD_WIDTH_UM:g} um wide from a core pin to its coil's",
        "* terminal: its series resistance at typical and its partial inductance, scaled by the",
        "* global parameter lead_l that the including deck defines",
    ]
    for lead in leads:
        lines += [
            "",
            f"* {lead.name}: {describe(lead)}, {rounded(lead.length_um)} um",
            f".subckt lead_{lead.name} pin coil",
            f"r{lead.name} pin mid {format(lead.resistance_ohm, '.4g')}",
            f"l{lead.name} mid coil {{lead_l*{format(lead.inductance_h, '.4g')}}}",
            f".ends lead_{lead.name}",
        ]
    with open(path, "w", newline="\n") as handle:
        handle.write("\n".join(lines) + "\n")


def table_rows(leads):
    return [(f"lead_{lead.name}", rounded(lead.length_um), rounded(LEAD_WIDTH_UM), rounded(lead.resistance_ohm),
             rounded(lead.inductance_h * 1e12)) for lead in leads]


TABLE_HEADER = ("lead", "length (um)", "width (um)", "R (ohm)", "L (pH)")


def write_table(leads, path):
    lines = [
        ".. generated by `make floorplan` from build/gds/lna_core.gds and design/lna.spice",
        "   through layout/floorplan.py; edits here are overwritten",
        "",
        ".. list-table:: Coil leads of lna_core at typical, TopMetal2 from each core pin to its coil's terminal",
        "   :header-rows: 1",
        "",
    ]
    for row in [TABLE_HEADER] + table_rows(leads):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    with open(path, "w", newline="\n") as handle:
        handle.write("\n".join(lines) + "\n")


def print_table(leads):
    widths = (18, 12, 11, 9, 8)
    for row in [TABLE_HEADER] + table_rows(leads):
        print(row[0].ljust(widths[0]) + "".join(cell.rjust(width) for cell, width in zip(row[1:], widths[1:])))


def read_core(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FloorplanError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    bbox = top.dbbox()
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METAL_LAYERS and info.datatype == LABEL_DATATYPE:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    text = shape.dtext
                    labels.append((text.string, text.x, text.y))
    if not labels:
        raise FloorplanError(f"{path} has no port labels")
    return (bbox.left, bbox.bottom, bbox.right, bbox.top), labels


def draw(path, box, labels, edges, values, sizes, footprints, faults, clashes, leads, lead_faults):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon, Rectangle

    red, blue, grey = "#c0392b", "#2c5f8a", "#555555"
    figure, axes = plt.subplots(figsize=(11, 6.2))
    left, bottom, right, top = box
    axes.add_patch(Rectangle((left, bottom), right - left, top - bottom, fill=False, lw=1.5, color="black"))
    axes.text((left + right) / 2, (bottom + top) / 2, f"lna_core\n{right - left:g} x {top - bottom:g} um",
              ha="center", va="center", fontsize=11)

    coil_of = {pin: coil for coil, _, _, pins in COILS for pin in pins}
    on_edge = {name for name, _, _ in edges}
    for name, x, y in labels:
        if name in coil_of and name not in on_edge:
            axes.plot(x, y, "s", color=red, ms=5, mfc="none")
            axes.text(x, y + 6, f"{name} (inside)", color=red, fontsize=7, ha="center", va="bottom")

    anchors = {}
    for name, edge, position in edges:
        x, y = (position, bottom) if edge == "bottom" else (position, top) if edge == "top" \
            else (left, position) if edge == "left" else (right, position)
        anchors.setdefault(name, []).append((x, y))
        colour = red if coil_of.get(name) in faults else blue if name in coil_of else grey
        axes.plot(x, y, "s", color=colour, ms=4)
        vertical = edge in ("bottom", "top")
        inside = {"bottom": (0, 6), "top": (0, -6), "left": (6, 0), "right": (-6, 0)}[edge]
        axes.text(x + inside[0], y + inside[1], name, color=colour, fontsize=7,
                  rotation=90 if vertical else 0,
                  ha="center" if vertical else ("left" if edge == "left" else "right"),
                  va=("bottom" if edge == "bottom" else "top") if vertical else "center")

    clashing = {coil for pair in clashes for coil in pair}
    led = {lead.coil for lead in leads}
    for coil, (x1, y1, x2, y2) in footprints.items():
        colour = red if coil in faults or coil in clashing or coil in lead_faults else blue
        axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, lw=1.2, color=colour, alpha=0.9))
        if coil not in led:
            for pin in dict((coil, pins) for coil, _, _, pins in COILS)[coil]:
                for x, y in anchors.get(pin, []):
                    near = (min(max(x, x1), x2), min(max(y, y1), y2))
                    axes.plot([near[0], x], [near[1], y], color=colour, lw=0.6, ls=":")
        axes.text((x1 + x2) / 2, (y1 + y2) / 2, coil, ha="center", va="center", color=colour, fontsize=9)

    # leads at their drawn width
    for lead in leads:
        (x1, y1), (x2, y2) = lead.start, lead.end
        across = (-(y2 - y1) / lead.length_um * LEAD_WIDTH_UM / 2, (x2 - x1) / lead.length_um * LEAD_WIDTH_UM / 2)
        corners = [(x1 + across[0], y1 + across[1]), (x2 + across[0], y2 + across[1]),
                   (x2 - across[0], y2 - across[1]), (x1 - across[0], y1 - across[1])]
        colour = red if lead.coil in faults or lead.coil in clashing else blue
        axes.add_patch(Polygon(corners, closed=True, color=colour, alpha=0.35, lw=0))

    rows = []
    for coil, _, _, pins in COILS:
        turns, width, spacing = SPIRAL[coil]
        rows.append(f"{coil:3} {values[coil] * 1e12:4.0f} pH  n={turns} w={width:g} s={spacing:g}  "
                    f"d_out={sizes[coil]:5.1f} um  ({', '.join(pins)})")
    legend = ("square spirals, outer diameter from the modified Wheeler formula\n"
              "at each coil's largest winding, with the turns n, width w and spacing s (um) below;\n"
              f"leads are straight TopMetal2 bars {LEAD_WIDTH_UM:g} um wide from each pin to its terminal\n"
              + "\n".join(rows))
    axes.text(0.01, 0.99, legend, transform=axes.transAxes, va="top", ha="left", family="monospace", fontsize=7.5)

    messages = [f"{coil}: {fault}" for coil, fault in faults.items()]
    messages += [f"{first} and {second} overlap" for first, second in clashes]
    messages += [f"{coil} leads: {fault}" for coil, fault in lead_faults.items()]
    title = "floorplan of lna_core with its coils and leads"
    if messages:
        title += " (check failed)\n" + "\n".join(messages)
    axes.set_title(title, fontsize=9, color=red if messages else "black", loc="left")

    lowest = min([bottom] + [y1 for _, y1, _, _ in footprints.values()])
    highest = max([top] + [y2 for _, _, _, y2 in footprints.values()])
    leftmost = min([left] + [x1 for x1, _, _, _ in footprints.values()])
    rightmost = max([right] + [x2 for _, _, x2, _ in footprints.values()])
    axes.set_xlim(leftmost - 30, rightmost + 30)
    axes.set_ylim(lowest - 30, highest + 120)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    figure.savefig(path, dpi=150, bbox_inches="tight")
    plt.close(figure)
    return messages


def main(arguments):
    if len(arguments) != 5:
        sys.exit("usage: python3 layout/floorplan.py GDS NETLIST PNG LEADS_SPICE LEAD_TABLE")
    gds, netlist, png, lead_spice, lead_table = arguments
    try:
        with open(netlist) as handle:
            text = handle.read()
        values = coil_values(text)
        ends = coil_ends(text)
        box, labels = read_core(gds)
    except (OSError, FloorplanError, RuntimeError) as error:
        sys.exit(f"floorplan: {error}")

    sizes = {coil: outer_diameter(values[coil], *SPIRAL[coil]) for coil in values}
    edges = edge_labels(labels, box)
    spans, faults = check_adjacent({coil: pins for coil, _, _, pins in COILS}, edges)
    footprints = place(spans, sizes, box)
    clashes = overlaps(footprints)
    leads, lead_faults = place_leads(ends, spans, footprints, labels, box)
    messages = draw(png, box, labels, edges, values, sizes, footprints, faults, clashes, leads, lead_faults)

    for coil, _, _, _ in COILS:
        turns, width, spacing = SPIRAL[coil]
        print(f"{coil}: L {values[coil] * 1e12:.0f} pH, n {turns}, w {width:g} um, s {spacing:g} um, "
              f"d_out {sizes[coil]:.1f} um")
    if not leads and not messages:
        messages.append("no leads were placed")
    if messages:
        for message in messages:
            print(f"floorplan: {message}", file=sys.stderr)
        sys.exit(1)

    print()
    print_table(leads)

    # touching leads are noted and not failed, because the values stand for straight bars and
    # the leads themselves are not drawn yet
    for first, second, distance in overlapping_leads(leads):
        print(f"note: leads {first.name} and {second.name} touch (centre lines {distance:.1f} um apart, "
              f"{LEAD_WIDTH_UM:g} um wide)")
    try:
        write_leads(leads, lead_spice)
        write_table(leads, lead_table)
    except OSError as error:
        sys.exit(f"floorplan: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
