# draws lna_core into build/gds/lna_core.gds and writes the RF straps' values; run with
# klayout -zz -r from the repository root (see the Makefile)
import os
import sys
from contextlib import contextmanager

import klayout.db as db

sys.path.insert(0, os.getcwd())
from lna import straps as strapcalc  # noqa: E402

UM = 1000  # database units per um

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]

# via size, spacing, and enclosure by the metal below and above (um)
VIA_RULE = {
    "via1": (0.19, 0.29, 0.05, 0.05), "via2": (0.19, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.29, 0.05, 0.05), "via4": (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.1, 0.42), "topvia2": (0.9, 1.06, 0.5, 0.5),
}
# label datatype of each metal for port text
LABEL = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25),
         "metal5": (67, 25), "topmetal1": (126, 25), "topmetal2": (134, 25)}

ly = db.Layout()
ly.dbu = 1.0 / UM
ly.technology_name = "sg13g2"
top = ly.create_cell("lna_core")
kit = db.Library.library_by_name("SG13_dev", "sg13g2")

# placement of the group being drawn; a group drawn in a mirrored frame keeps its own coordinates
FRAME = [db.DCplxTrans()]


@contextmanager
def frame(transform):
    FRAME.append(FRAME[-1] * transform)
    try:
        yield
    finally:
        FRAME.pop()


def mirrored_about(x):
    """Mirror about the vertical line at x."""
    return db.DCplxTrans(1, 180, True, 2 * x, 0)


def layer(name):
    return ly.layer(*LAYER[name]) if name in LAYER else ly.layer(*name)


def box(name, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer(name)).insert(shape.transformed(FRAME[-1]))


def wire(name, width, *points):
    """A path of the given width through the points, square ends."""
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    top.shapes(layer(name)).insert(path.transformed(FRAME[-1]))


def device(kind, x, y, rotation=0, mirror=False, **params):
    """Places one of the kit's PCells with its origin at (x, y) and returns the placed bbox."""
    declaration = kit.layout().pcell_declaration(kind)
    variant = ly.add_pcell_variant(kit, declaration.id(), {k: str(v) if not isinstance(v, int) else v for k, v in params.items()})
    transform = FRAME[-1] * db.DCplxTrans(1, rotation, mirror, x, y)
    top.insert(db.DCellInstArray(variant, transform))
    return ly.cell(variant).dbbox().transformed(transform)


def vias(name, x1, y1, x2, y2, margin=None):
    """Fills the box with an array of one via layer, inside the enclosure of both metals, and
    returns the number of cuts."""
    size, space, below, above = VIA_RULE[name]
    if margin is None:
        margin = max(below, above)
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin + space) // pitch))
    rows = max(1, int((y2 - y1 - 2 * margin + space) // pitch))
    x0 = round((x1 + x2 - columns * pitch + space) / 2 / 0.005) * 0.005
    y0 = round((y1 + y2 - rows * pitch + space) / 2 / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            box(name, x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + size, y0 + row * pitch + size)
    return columns * rows


def stack(bottom, upper, x1, y1, x2, y2):
    """Metal and via arrays from one metal up to another over the same box; returns the cuts
    of each via level as (layer, cuts)."""
    first, last = METALS.index(bottom), METALS.index(upper)
    count = []
    for level in range(first, last + 1):
        box(METALS[level], x1, y1, x2, y2)
        if level < last:
            count.append((VIAS[level], vias(VIAS[level], x1, y1, x2, y2)))
    return count


def label(metal, text, x, y):
    point = FRAME[-1] * db.DPoint(x, y)
    top.shapes(ly.layer(*LABEL[metal])).insert(db.DText(text, db.DTrans(db.DVector(point.x, point.y))))


def write():
    os.makedirs("build/gds", exist_ok=True)
    ly.write("build/gds/lna_core.gds")


class Cap:
    """A placed cap_rfcmim: its guard ring's box, plate, PLUS feed (TopMetal1) and MINUS feed
    (Metal5)."""

    def __init__(self, x, y, size, feed, mirror, turned=False):
        self.guard = (x, y, x + size + 11.2, y + size + 11.2)
        ox, oy = x + 5.6, y + 5.6
        self.plate = (ox, oy, ox + size, oy + size)
        self.via_area = (ox + 1.5, oy + 1.5, ox + size - 1.5, oy + size - 1.5)
        if turned:
            middle = ox + size / 2
            low, high = middle - feed / 2, middle + feed / 2
            self.plus = (low, oy + size - 0.36, high, y + size + 11.2)
            self.minus = (low, y, high, oy - 0.6)
            return
        middle = oy + size / 2
        low, high = middle - feed / 2, middle + feed / 2
        left = (x, low, x + 5.96, high)
        right = (ox + size + 0.6, low, x + size + 11.2, high)
        if mirror:
            self.plus = (ox + size - 0.36, low, x + size + 11.2, high)
            self.minus = (x, low, x + 5.0, high)
        else:
            self.plus = left
            self.minus = right


def rfcap(x, y, size=30, feed=20, mirror=False, turned=False):
    """A cap_rfcmim whose guard ring has its lower-left corner at (x, y). The PLUS feed points
    to -x and the MINUS feed to +x, or the other way round when mirrored. A turned cap has its
    MINUS feed pointing down and its PLUS feed up."""
    parameters = {"w": f"{size}u", "l": f"{size}u", "wfeed": f"{feed}u"}
    if turned:
        device("rfcmim", x + 5.6, y + 5.6 + size, rotation=270, **parameters)
    elif mirror:
        device("rfcmim", x + 5.6 + size, y + 5.6, rotation=180, mirror=True, **parameters)
    else:
        device("rfcmim", x + 5.6, y + 5.6, **parameters)
    return Cap(x, y, size, feed, mirror, turned)


def sheet(name, x1, y1, x2, y2, widest=26, slit=3, ends=6):
    """A metal sheet taller than the kit allows without slits: horizontal bars of at most
    widest um with slits between them, joined by bars at both ends. Returns the bars.
    TopMetal2 bars longer than 50 um keep 5 um apart, as TM2.bR asks beside a line wider than
    5 um over such a run."""
    if name == "topmetal2" and x2 - x1 > 50:
        slit = max(slit, 5)
    count = max(1, -int(-(y2 - y1 + slit) // (widest + slit)))
    height = (y2 - y1 - (count - 1) * slit) / count
    bars = []
    for index in range(count):
        low = round((y1 + index * (height + slit)) / 0.005) * 0.005
        high = round((y1 + index * (height + slit) + height) / 0.005) * 0.005
        bars.append((x1, low, x2, high))
        box(name, x1, low, x2, high)
    if count > 1:
        box(name, x1, y1, x1 + ends, y2)
        box(name, x2 - ends, y1, x2, y2)
    return bars


def vias_under(name, area, bars):
    """Via arrays where the area meets each bar; returns the cuts."""
    cuts = 0
    for bar in bars:
        x1, y1 = max(area[0], bar[0]), max(area[1], bar[1])
        x2, y2 = min(area[2], bar[2]), min(area[3], bar[3])
        if x2 - x1 > 2 and y2 - y1 > 2:
            cuts += vias(name, x1, y1, x2, y2)
    return cuts


def topvias(x1, y1, x2, y2):
    """TopVia2 array from a TopMetal1 plate to the TopMetal2 above it."""
    box("topmetal2", x1, y1, x2, y2)
    return vias("topvia2", x1, y1, x2, y2)


def ptap(x, y, width):
    """A substrate tie row of ptap1, one micron high."""
    device("ptap1", x, y, w=f"{width}u", l="1u")


def centre(area):
    return ((area[0] + area[2]) / 2, (area[1] + area[3]) / 2)


def npn_pair(x0, y0, emitters, pitch):
    """Two npn13G2 halves side by side, each with the given emitters, and their wide straps.

    The base bars are joined on Metal1 and on a Metal2 sheet below the devices, from which a
    feed leaves to the left. The emitter straps go up through every via level to one TopMetal1
    sheet, which runs down to the pin at the bottom edge. The collector bars go up on Metal2 to
    a stack that ends on TopMetal2 above the devices. Returns the boxes and the cut counts of
    each strap.
    """
    for x in (x0, x0 + pitch):
        device("npn13G2", x, y0, Nx=emitters)
    right = 1.85 * (emitters - 1) + 0.925
    left_edge, right_edge = x0 - 0.975, x0 + pitch + right + 0.05
    cuts = {"base": [], "emitter": [], "collector": []}

    # base: bars widened down on Metal1 and joined on a sheet of Metal2 to Metal5 below
    box("metal1", left_edge, y0 - 2.5, right_edge, y0 - 1.02)
    cuts["base"].append(("via1", vias("via1", left_edge, y0 - 2.5, right_edge, y0 - 1.03)))
    box("metal2", left_edge, y0 - 7.4, right_edge, y0 - 1.03)
    for metal in ("metal3", "metal4", "metal5"):
        box(metal, left_edge, y0 - 7.4, right_edge, y0 - 3.0)
    for via in ("via2", "via3", "via4"):
        cuts["base"].append((via, vias(via, left_edge, y0 - 7.4, right_edge, y0 - 3.0)))

    # emitter: the halves' straps joined, then a stack over the whole device to TopMetal1
    box("metal2", x0 + right, y0 - 0.785, x0 + pitch - 0.925, y0 + 0.77)
    cuts["emitter"].append(("via2", vias("via2", x0 - 0.925, y0 - 0.785, x0 + pitch + right, y0 + 0.77)))
    for metal in ("metal3", "metal4", "metal5"):
        box(metal, left_edge, y0 - 2.3, right_edge, y0 + 2.3)
    cuts["emitter"].append(("via3", vias("via3", left_edge, y0 - 2.3, right_edge, y0 + 2.3)))
    cuts["emitter"].append(("via4", vias("via4", left_edge, y0 - 2.3, right_edge, y0 + 2.3)))
    cuts["emitter"].append(("topvia1", vias("topvia1", left_edge, y0 - 2.3, right_edge, y0 + 2.3, margin=0.15)))
    emitter = (left_edge - 0.3, 0, right_edge + 0.3, y0 + 2.9)
    box("topmetal1", *emitter)

    # collector: bars widened up on Metal1, Metal2 above, stack clear of the emitter sheet
    box("metal1", x0 - 0.925, y0 + 1.02, x0 + pitch + right, y0 + 2.5)
    cuts["collector"].append(("via1", vias("via1", x0 - 0.925, y0 + 1.03, x0 + pitch + right, y0 + 2.5)))
    box("metal2", left_edge, y0 + 1.02, right_edge, y0 + 9.5)
    for metal in ("metal3", "metal4", "metal5"):
        box(metal, left_edge, y0 + 3.0, right_edge, y0 + 9.5)
    cuts["collector"].append(("via2", vias("via2", left_edge, y0 + 3.0, right_edge, y0 + 9.5)))
    cuts["collector"].append(("via3", vias("via3", left_edge, y0 + 3.0, right_edge, y0 + 9.5)))
    cuts["collector"].append(("via4", vias("via4", left_edge, y0 + 3.0, right_edge, y0 + 9.5)))
    collector = (left_edge, y0 + 4.6, right_edge, y0 + 15)
    box("topmetal1", left_edge, y0 + 4.6, right_edge, y0 + 9.5)
    cuts["collector"].append(("topvia1", vias("topvia1", left_edge, y0 + 4.6, right_edge, y0 + 9.5, margin=0.42)))
    box("topmetal2", *collector)
    cuts["collector"].append(("topvia2", vias("topvia2", left_edge, y0 + 4.6, right_edge, y0 + 9.5)))

    return {
        "span": (left_edge, right_edge),
        "middle": (x0 + (pitch + right - 0.925) / 2, y0),
        "emitter": emitter,
        "collector": collector,
        "base": (left_edge, y0 - 7.4, right_edge, y0 - 3.0),
        "cuts": cuts,
    }


def base_sheet(record, pair):
    """The base sheet under a pair in the strap record. The base current enters it evenly
    along the pair, so it counts as a third of the pair's length."""
    add_cuts(record, pair["cuts"]["base"])
    x1, y1, x2, y2 = pair["base"]
    record.bar("metal2", (x2 - x1) / 3, y2 - y1, layers=4)


def feed(record, layers, x1, y1, x2, y2):
    """A horizontal bar from x1 to x2 drawn on each of the layers, joined by via arrays, and
    entered in the strap record. Its vias only share the current between the layers, so the
    record counts them with the sheet's."""
    for index, metal in enumerate(layers):
        box(metal, x1, y1, x2, y2)
        if index:
            vias(VIAS[METALS.index(metal) - 1], x1, y1, x2, y2)
    record.bar(layers[0], x2 - x1, y2 - y1, layers=len(layers))


STRAPS = []


def strap(name, about, current_ma):
    record = strapcalc.Strap(name, device=name, pin=f"{name}_pin", about=about)
    record.current_ma = current_ma
    STRAPS.append(record)
    return record


def add_cuts(record, cuts):
    for via, count in cuts:
        record.vias(via, count)


RIGHT = 492
TOP = 248.8
SUPPLY = 43.4  # foot of the supply bypass block
ORDER = ["b1c", "b1", "e1", "e1l", "c1", "x", "b2c", "b2", "e2", "c2", "rfout", "vcc",
         "ret_b1", "ret_e1", "ret_x", "ret_vcc", "vss"]


def draw_ground():
    # bottom strip under the pins: Metal1 to Metal3 with a substrate tie row, joined by every
    # cap's guard ring and by the vertical strips at each bypass return
    box("metal1", 0, 0, RIGHT, 3.0)
    for metal in ("metal2", "metal3"):
        box(metal, 0, 0, RIGHT, 2.8)
    vias("via1", 0, 0, RIGHT, 2.8)
    vias("via2", 0, 0, RIGHT, 2.8)
    ptap(1, 0.9, RIGHT - 2)

    # vss pins at both ends and in the gaps between the coil groups, stacked up to TopMetal2
    pads = ((0.5, 6.0, 7.0), (79.0, 86.5, 6.0), (126.0, 129.7, 3.3),
            (255.0, 263.0, 6.0), (368.0, 384.5, 6.0), (418.0, 454.0, 6.0), (465.0, 481.5, 6.0),
            (RIGHT - 8.0, RIGHT, 20.0))
    cuts = {}
    for x1, x2, height in pads:
        for via, count in stack("metal3", "topmetal2", x1, 0, x2, height):
            cuts[via] = cuts.get(via, 0) + count
        label("topmetal2", "vss", (x1 + x2) / 2, 1)

    # The ground current enters the strip all along its length and leaves at the nearest pin.
    # Only the longest stretch between two pins is counted, each half at a third of its length
    # and the two halves in parallel; the shorter stretches in parallel with it are left out.
    pins = sorted((x1 + x2) / 2 for x1, x2, _ in pads)
    longest = max(right - left for left, right in zip(pins, pins[1:]))
    vss = strap("vss", "the bottom strip to its eight vss pins, over the longest stretch between two", 12)
    vss.bar("metal1", longest / 6, 2 * 2.8, layers=3)
    for via, count in cuts.items():
        vss.vias(via, count)


def draw_plane():
    # Metal2 ground plane in slotted bars under the capacitors, none under CDC, the gain
    # step or the pairs, whose nodes there are not ground. It meets the bottom strip.
    sheet("metal2", 2, 0, 87.4, 44.2)
    sheet("metal2", 177.5, 0, 315.2, 42.6)
    sheet("metal2", 268, 45.6, 315.2, 98.2)
    for x in (268, 309.2):
        box("metal2", x, 42.6, x + 6, 45.6)
    sheet("metal2", 318.2, 42.6, 364.2, 72.5)
    box("metal2", 315.2, 46, 318.2, 50)
    sheet("metal2", 366, SUPPLY - 0.5, 466.4, SUPPLY + 84.7)
    box("metal2", 385, 0, 406, SUPPLY + 4)

    # the bias block's ground rail down to the plane
    for x in (176, 240, 292):
        riser(x, x + 6, 38, 108)


def riser(x1, x2, y1, y2):
    """Metal2 and Metal3 joined by Via2 from the ground plane up to the bias block's rail."""
    for metal in ("metal2", "metal3"):
        box(metal, x1, y1, x2, y2)
    vias("via2", x1, y1, x2, y2 - 8.5)


def draw_input():
    # CB1: two plates turned on the bottom row, each MINUS feed straight down onto a ret_b1
    # pad under it; the b1c pin reaches the top plates on a TopMetal2 band over them
    plates = [rfcap(2, 3, turned=True), rfcap(46.2, 3, turned=True)]
    pin = (89, 97)
    band = (plates[0].plate[0], 9.5, pin[1], 38)
    box("topmetal2", *band)
    box("topmetal2", pin[0], 0, pin[1], band[3])
    label("topmetal2", "b1c", sum(pin) / 2, 1)
    plate_cuts = sum(vias("topvia2", cap.via_area[0], band[1], cap.via_area[2], band[3]) for cap in plates)
    b1c = strap("b1c", "b1c pin to CB1's top plates; the far plate's share crosses the gap "
                       "between them, counted at half its length", 3)
    b1c.bar("topmetal2", plates[1].via_area[1], pin[1] - pin[0])
    b1c.bar("topmetal2", sum(pin) / 2 - plates[1].via_area[2], band[3] - band[1])
    b1c.bar("topmetal2", (plates[1].via_area[0] - plates[0].via_area[2]) / 2, band[3] - band[1])
    b1c.vias("topvia2", plate_cuts)

    return_pads(plates, "ret_b1", "CB1", 3)

    # base feed rb1 from VB1, its b1c end on Metal3 under the gain step to the b1c pin
    device("rppd", 126, 46, w="0.5u", l="1.85u", b=0)
    box("metal2", 125.9, 45.4, 131, 46.0)
    box("metal2", 129, 45.4, 131, 97)
    box("metal2", 69, 95, 131, 97)
    box("metal2", 69, 95, 71, 101)
    box("via1", 126.155, 45.625, 126.345, 45.815)
    box("metal1", 126.02, 47.98, 126.48, 55)
    box("metal1", 125.9, 53, 126.6, 55)
    vias("via1", 125.9, 53, 126.6, 55)
    box("metal2", 125.9, 53, 126.6, 55)
    vias("via2", 125.9, 53, 126.6, 55)
    box("metal3", 125.9, 39, 126.6, 55)
    box("metal3", pin[0], 39, 126.6, 41)
    stack("metal3", "topmetal2", pin[0], 35, pin[1], 41)

    # gain step above CB1, drawn mirrored so that its coupling capacitor lands on b1's riser
    step = 42
    with frame(db.DCplxTrans(1, 0, False, 0, step) * mirrored_about(157.5)):
        draw_gain_step()
    box("metal2", 49.5, step, 72.5, step + 12.4)
    box("metal4", 0, step + 45, 63.2, step + 46.4)
    label("metal4", "lowgain", 0.6, step + 45.7)

    # Q1 and its straps; b1 rises at the pin, and a TopMetal1 riser above it meets the gain
    # step's capacitor
    q1 = npn_pair(133, 11, 6, 18)
    b1 = strap("b1", "Q1's base bars to the b1 pin; the gain step joins on a riser above the pin", 6)
    base_sheet(b1, q1)
    feed(b1, ("metal2", "metal3", "metal4", "metal5"), 120, 3.6, q1["span"][0], 8.0)
    add_cuts(b1, stack("metal5", "topmetal2", 116, 3.6, 124, 25))
    box("topmetal2", 116, 0, 124, 25)
    box("topmetal1", 116, 25, 124, 67)
    label("topmetal2", "b1", 120, 1)
    b1.bar("topmetal2", 5, 8)

    # e1: the emitter sheet straight down to TopMetal2, pin under the middle of Q1
    emitter = q1["emitter"]
    pin_cuts = vias("topvia2", emitter[0], 0, emitter[2], 13.6)
    box("topmetal2", emitter[0], 0, emitter[2], 13.6)
    label("topmetal2", "e1", q1["middle"][0], 1)
    e1 = strap("e1", "Q1's emitters to the e1 pin", 12)
    add_cuts(e1, q1["cuts"]["emitter"])
    e1.bar("topmetal1", q1["middle"][1] - 2, emitter[2] - emitter[0])
    e1.vias("topvia2", pin_cuts)

    # RE1 under the e1l pin, in the reference chain's orientation. The 4.5 mA path adds
    # about 0.3 ohm: the e1 and e1l straps and RE1's two heads, which land on a stack of their
    # full width and on the bottom strip.
    pin = (165, 176)
    device("rppd", pin[0] + 0.5, 5, w="10u", l="1.2u", b=0)
    box("metal1", pin[0] + 0.5, 2.5, pin[0] + 10.5, 4.87)
    box("metal1", pin[0] + 0.5, 6.33, pin[0] + 10.5, 9.0)
    stack("metal1", "topmetal1", pin[0] + 0.5, 6.5, pin[0] + 10.5, 9.0)
    box("topmetal1", pin[0], 0, pin[1], 9.0)

    # CE1: two plates turned so that each MINUS feed points down onto a ret_e1 pad of its
    # own; e1l reaches the top plates on a TopMetal2 band over their lower part, which stops
    # 5 um under the c1 band, as TM2.bR asks of a wide pair over 50 um
    plates = [rfcap(177.5, 3, turned=True), rfcap(221.7, 3, turned=True)]
    band = (pin[0], 9.5, plates[1].plate[2], 21)
    box("topmetal2", *band)
    e1l_cuts = topvias(pin[0], 0, pin[1], 9.0)
    pad = (pin[0], 0, plates[0].minus[0] - 2.1, band[3])
    box("topmetal2", *pad)
    middle = (pad[0] + pad[2]) / 2
    label("topmetal2", "e1l", middle, 1)
    plate_cuts = sum(vias("topvia2", cap.via_area[0], band[1], cap.via_area[2], band[3]) for cap in plates)
    e1l = strap("e1l", "e1l pin to CE1's top plates; the far plate's share crosses the gap "
                       "between them, counted at half its length", 12)
    e1l.vias("topvia2", e1l_cuts)
    e1l.bar("topmetal2", plates[0].via_area[1], pad[2] - pad[0])
    e1l.bar("topmetal2", plates[0].via_area[0] - middle, band[3] - band[1])
    e1l.bar("topmetal2", (plates[1].via_area[0] - plates[0].via_area[2]) / 2, band[3] - band[1])
    e1l.vias("topvia2", plate_cuts)
    e1.returns(q1["middle"][1] - 2, middle - q1["middle"][0])
    e1l.returns(q1["middle"][1] - 2, middle - q1["middle"][0])

    # each ret_e1 pad lies under its plate's MINUS feed, and a TopMetal1 strip joins them
    return_pads(plates, "ret_e1", "CE1", 12)

    # c1: a wide TopMetal2 band over CE1 to its pin at the left edge of CXg
    collector = q1["collector"]
    c1_band = (collector[0], 26, 274.5, 50)
    box("topmetal2", *c1_band)
    box("topmetal2", 266.5, 0, 274.5, c1_band[3])
    label("topmetal2", "c1", 270.5, 1)
    c1 = strap("c1", "Q1's collector bars over CE1 to the c1 pin", 12)
    add_cuts(c1, q1["cuts"]["collector"])
    c1.bar("topmetal2", 270.5 - q1["middle"][0], c1_band[3] - c1_band[1])
    c1.bar("topmetal2", centre(c1_band)[1] - 2, 8)


def draw_gain_step():
    minus = rfcap(196, 4, size=20, feed=10).minus
    box("metal5", minus[0], minus[1], 232.5, minus[3])
    stack("metal1", "metal5", 229, minus[1] + 0.4, 232.5, minus[3] - 0.4)
    box("metal1", 229, minus[1] + 0.4, 235.87, minus[3] - 0.4)
    device("rppd", 237, 10, rotation=90, w="36u", l="1u", b=0)
    device("nmos", 241, 20, w="44u", l="0.13u", ng=16)
    top = 20 + 44 / 16
    stripes = [241.07 + 0.51 * k for k in range(17)]
    for k, x in enumerate(stripes):
        if k % 2:
            box("metal1", x, top, x + 0.16, top + 1.6)
        else:
            box("metal1", x, 18.8, x + 0.16, 20)
    box("metal1", 237.13, top + 1.2, stripes[15] + 0.16, top + 1.6)
    box("metal1", stripes[0], 18.8, stripes[16] + 0.16, 19.2)
    box("metal1", 244, 9, 246, 19.2)
    vias("via1", 244, 9, 246, 11)
    # a substrate tie row as wide as the switch, on its source drop: without it the switch's
    # far corner is 20.55 um from the nearest tie (CB1's guard ring), and LU.b allows 20 um
    ptap(241, 15, 8.4)
    box("gatpoly", 241.34, top + 0.1, 250.5, top + 0.5)
    box("cont", 250.27, top + 0.27, 250.43, top + 0.43)
    box("metal1", 250.2, top + 0.22, 252.48, top + 0.48)
    device("rppd", 252, 24, w="0.5u", l="10u", b=0)
    box("metal1", 252.02, top + 0.22, 252.48, 23.87)
    box("metal1", 251.8, 34.13, 253.0, 35.4)
    stack("metal1", "metal4", 251.8, 34.13, 253.0, 35.4)
    box("metal4", 251.8, 34.13, 253.0, 46.4)
    device("rppd", 263, 40, rotation=90, w="0.5u", l="20u", b=0)
    box("metal1", 237.13, 39.6, 242.87, 40.48)
    box("metal1", 263.05, 8.5, 263.55, 40.48)
    box("metal1", 262.8, 8.5, 264.6, 11)
    vias("via1", 262.8, 8.5, 264.6, 11)


def draw_interstage():
    # X: CXg on the bottom row with CXv above it, top plates on one TopMetal2 sheet whose tab
    # is the x pin, at the foot of CXg
    cxg, cxv = rfcap(268, 3, 36, 30), rfcap(268, 51, 36, 30)
    bars = sheet("topmetal2", 276.5, 8.6, 308.6, 92.6)
    box("topmetal2", 276.5, 0, 292.5, 12)
    plate_cuts = [vias_under("topvia2", cap.via_area, bars) for cap in (cxg, cxv)]
    label("topmetal2", "x", 284.5, 1)
    x = strap("x", "x pin at the foot of CXg, CXv above it on the same sheet", 12)
    x.bar("topmetal2", cxg.plate[1] + 4, 16)
    x.bar("topmetal2", (cxv.plate[1] - cxg.plate[1]) / 2, 2 * (cxg.plate[3] - cxg.plate[1]))
    x.vias("topvia2", sum(plate_cuts))

    # CXv's bottom plate to the supply sheet over the top of the column
    box("topmetal1", 310.9, cxv.minus[1], 317, 98)
    vias("topvia1", 310.9, cxv.minus[1], 315.2, cxv.minus[3])
    box("topmetal1", 310.9, 90, 372, 98)
    vias("topvia2", 366, 90, 372, 98)

    # X on Metal4 from the sheet's top to the bias block's x stub and up to the damped bypass
    stack("metal4", "topmetal2", 280, 94, 290, 99)
    box("topmetal2", 280, 92, 290, 99)
    box("metal4", 209, 96, 365.4, 99)
    box("metal2", 209, 96, 211, 101)
    box("metal3", 209, 96, 211, 99)
    vias("via2", 209, 96, 211, 99)
    vias("via3", 209, 96, 211, 99)
    box("metal4", 362.4, 96, 365.4, 165)

    # CB2 above Q2; CXg's and CB2's bottom plates meet on a short Metal5 bridge beside the
    # column, which runs over Q2 to the ret_x pin
    cb2 = rfcap(317, 32, 36, 30, mirror=True)
    bridge = (cxg.minus[0], 21.5, cb2.minus[2], 45)
    for metal in ("metal4", "metal5"):
        box(metal, *bridge)
    vias("via4", bridge[0], 33, bridge[2], bridge[3])
    channel = (311, 21.5, 365.5, 32.5)
    for metal in ("metal4", "metal5"):
        box(metal, *channel)
        box(metal, 353.5, 0, 365.5, channel[3])
    vias("via4", *channel)
    vias("via4", 353.5, 3.2, 365.5, channel[1])
    # the TopMetal1 strip runs on up over CB2's guard ring, to just below its top plate
    strip_top = cb2.plate[1] - 1.7
    box("topmetal1", 311, 22.2, 365.5, strip_top)
    box("topmetal1", 353.5, 0, 365.5, channel[3])
    leg_cuts = vias("topvia1", 311, 22.2, 365.5, channel[3])
    leg_cuts += vias("topvia1", 353.5, 0, 365.5, 22.2)
    pad_cuts = topvias(353.5, 0, 365.5, 6)
    label("topmetal2", "ret_x", 359.5, 1)
    ret_x = strap("ret_x", "bridge of CXg and CB2 over Q2 to the ret_x pin", 12)
    ret_x.vias("topvia1", leg_cuts)
    ret_x.bar("topmetal1", 359.5 - centre(cxg.minus)[0], strip_top - 22.2)
    ret_x.bar("topmetal1", centre(channel)[1], 12)
    ret_x.vias("topvia2", pad_cuts)

    # b2c: a line up between the CX column and CB2 to the base stopper xrstop, which lies
    # across the top of CB2 with both heads stacked to TopMetal2 over their whole 33 um
    bars = sheet("topmetal2", cb2.plate[0], cb2.plate[1], cb2.plate[2], cb2.plate[3])
    plate_cuts = vias_under("topvia2", cb2.via_area, bars)
    left, right = centre(cb2.plate)[0] - 16.5, centre(cb2.plate)[0] + 16.5
    y0 = 83.5
    device("rppd", left, y0, w="33u", l="0.5u", b=0)

    # The heads are only 0.76 um apart, so each stack's TopMetal1 and TopMetal2 step back
    # 1.2 um from its head to keep their spacing. The pin-side stack stops 1.7 um under
    # CXv's TopMetal1 link to the supply.
    plate_cuts_head = stack("metal1", "metal5", left, cb2.guard[3] + 0.4, right, y0 - 0.13)
    plate_head = (left, cb2.guard[3] + 0.4, right, y0 - 1.33)
    box("topmetal1", *plate_head)
    plate_cuts_head.append(("topvia1", vias("topvia1", *plate_head)))
    plate_cuts_head.append(("topvia2", topvias(*plate_head)))
    box("topmetal2", left, cb2.plate[3] - 3, right, plate_head[3])
    pin_cuts_head = stack("metal1", "metal5", left, y0 + 0.63, right, 88.3)
    pin_head = (left, y0 + 1.83, right, 88.3)
    box("topmetal1", *pin_head)
    pin_cuts_head.append(("topvia1", vias("topvia1", *pin_head)))
    pin_cuts_head.append(("topvia2", topvias(*pin_head)))

    # the line keeps 5 um from the x sheet, as TM2.bR asks of a wide pair over 50 um
    line = (313.6, 12, 320.6, pin_head[1] + 6)
    box("topmetal2", *line)
    box("topmetal2", line[0], pin_head[1], right, line[3])
    box("topmetal2", 310.6, 0, 313.6, line[1] + 2)
    label("topmetal2", "b2c", 312.1, 1)
    b2c = strap("b2c", "b2c pin up beside CB2 to the stopper above it; the stopper's plate side "
                       "(net b2cc, its head and the drop onto CB2's plate) is counted in series", 3)
    b2c.bar("topmetal2", line[1], 3)
    b2c.bar("topmetal2", (pin_head[1] + line[3]) / 2 - line[1], line[2] - line[0])
    b2c.bar("topmetal2", (left + right) / 2 - (line[0] + line[2]) / 2, line[3] - pin_head[1])
    add_cuts(b2c, pin_cuts_head)
    add_cuts(b2c, plate_cuts_head)
    b2c.bar("topmetal2", centre(plate_head)[1] - centre(cb2.plate)[1], right - left)
    b2c.vias("topvia2", plate_cuts)

    # base feed rb2 from VB2, right of the stopper on its plate side
    device("rppd", 360, 82.0, w="0.5u", l="1.85u", b=0)
    box("metal1", right, plate_head[1], 360.48, plate_head[1] + 1)
    box("metal1", 360.02, plate_head[1], 360.48, 82.0)
    box("metal1", 360, 83.85, 360.7, 84.6)
    box("via1", 360.155, 84.04, 360.345, 84.23)
    box("metal2", 359.8, 83.8, 360.7, 94)
    vias("via2", 359.8, 92, 360.7, 94)
    box("metal3", 351, 92, 360.7, 94)


def draw_stage2():
    q2 = npn_pair(329, 11, 4, 15.5)
    b2 = strap("b2", "Q2's base bars to the b2 pin", 6)
    base_sheet(b2, q2)
    feed(b2, ("metal2", "metal3", "metal4", "metal5"), 318.8, 3.6, q2["span"][0], 8.0)
    add_cuts(b2, stack("metal5", "topmetal2", 315.6, 3.6, 322, 9.97))
    box("topmetal2", 315.6, 0, 322, 9.97)
    label("topmetal2", "b2", 318.8, 1)
    b2.bar("topmetal2", 5, 6.4)

    emitter = q2["emitter"]
    pin_cuts = topvias(emitter[0] + 0.8, 0, emitter[2], 4)
    label("topmetal2", "e2", q2["middle"][0], 1)
    e2 = strap("e2", "Q2's emitters to the e2 pin", 12)
    add_cuts(e2, q2["cuts"]["emitter"])
    e2.bar("topmetal1", q2["middle"][1] - 2, emitter[2] - emitter[0])
    e2.vias("topvia2", pin_cuts)

    # VB2 diodes right above Q2, under the ret_x channel, with the divider's bottom resistor;
    # vb2 leaves on Metal3 through the CX column to the bias block
    with frame(db.DCplxTrans(1, 0, False, -85, -12.4)):
        draw_vb2_diodes()
    box("metal3", 304, 25.1, 326, 26.6)
    box("metal3", 304, 25.1, 306, 94)
    box("metal3", 304, 92, 351, 94)
    vias("via2", 349, 92, 351, 94)
    box("metal2", 349, 92, 351, 101)
    label("metal3", "vb2", 305, 60)

    # c2 over the ret_x and vcc pins to its own pin, where CDC's plate joins it
    collector = q2["collector"]
    box("topmetal2", collector[0], 10, 405, 30)
    box("topmetal2", 397, 0, 405, 30)
    label("topmetal2", "c2", 401, 1)
    c2 = strap("c2", "Q2's collector bars to the c2 pin; CDC joins at the pin", 12)
    add_cuts(c2, q2["cuts"]["collector"])
    c2.bar("topmetal2", 401 - q2["middle"][0], 20)
    c2.bar("topmetal2", 18, 8)


def draw_output():
    # CDC and rfout
    cdc = rfcap(417.6, 3, 28, 20)
    box("topmetal2", 405, cdc.plate[1], cdc.plate[2], cdc.plate[3])
    vias("topvia2", *cdc.via_area)
    box("metal5", cdc.minus[0], cdc.minus[1], 462.3, cdc.minus[3])
    rfout_cuts = stack("metal5", "topmetal2", 456.8, cdc.minus[1], 462.3, 22)
    box("topmetal2", 456.8, 0, 462.3, 22)
    label("topmetal2", "rfout", 459.55, 1)
    rfout = strap("rfout", "CDC's bottom plate to the rfout pin", 12)
    rfout.bar("metal5", 8, 20)
    add_cuts(rfout, rfout_cuts)
    rfout.bar("topmetal2", 14, 5.5)

    # supply: pin on TopMetal1 under c2's strap, up to a sheet over the four bypass plates
    box("topmetal1", 387, 0, 395, SUPPLY + 4.3)
    pin_cuts = topvias(387, 0, 395, 4)
    sheet_cuts = vias("topvia2", 387, SUPPLY + 0.3, 395, SUPPLY + 4.3)
    label("topmetal2", "vcc", 391, 1)
    right = 425.2
    caps = [rfcap(366, SUPPLY), rfcap(366, SUPPLY + 43.5),
            rfcap(right, SUPPLY, mirror=True), rfcap(right, SUPPLY + 43.5, mirror=True)]
    bars = sheet("topmetal2", 366, SUPPLY, right + 41.2, SUPPLY + 89.3)
    for cap in caps:
        vias_under("topvia2", cap.via_area, bars)
    vcc = strap("vcc", "vcc pin to the supply bypass", 12)
    vcc.vias("topvia2", pin_cuts)
    vcc.bar("topmetal1", SUPPLY + 0.3, 8)
    vcc.vias("topvia2", sheet_cuts)
    vcc.bar("topmetal2", 26, 40)

    # bypass returns on one strip between the columns, straight down to the ret_vcc pin; below
    # the bypass it widens left under c2's pin up to the vcc pin
    top = caps[1].minus[3]
    for metal in ("metal4", "metal5", "topmetal1"):
        box(metal, 397, 0, 415.2, SUPPLY)
        box(metal, 407.2, SUPPLY, right, top)
    vias("via4", 397, 3.2, 415.2, SUPPLY)
    vias("via4", 407.2, SUPPLY, right, top)
    leg_cuts = vias("topvia1", 397, 0, 415.2, SUPPLY)
    leg_cuts += vias("topvia1", 407.2, SUPPLY, right, top)
    pad_cuts = topvias(407.2, 0, 415.2, 6)
    label("topmetal2", "ret_vcc", 411.2, 1)
    ret_vcc = strap("ret_vcc", "the supply bypass plates to the ret_vcc pin", 12)
    ret_vcc.vias("topvia1", leg_cuts)
    ret_vcc.bar("topmetal1", 6, 8)
    ret_vcc.bar("topmetal1", SUPPLY - 6, 415.2 - 397)
    ret_vcc.bar("topmetal1", (centre(caps[0].minus)[1] + centre(caps[1].minus)[1]) / 2 - SUPPLY, right - 407.2)
    ret_vcc.vias("topvia2", pad_cuts)

    # cdg's bottom plate down to the plane at the right of the bypass columns
    box("metal2", 454, SUPPLY + 78.6, 466, SUPPLY + 84.7)
    box("metal2", 458, SUPPLY + 78.6, 466, 192)
    stack("metal2", "metal5", 458, 186, 466, 192)

    # supply feed: vccin on the right edge, through xrfeed to the supply sheet
    draw_feed(474, 55)


def return_pads(plates, net, name, current_ma):
    """A return pad under each plate's MINUS feed, the pads joined on TopMetal1; the plates are
    in parallel and the strap counts one of them."""
    for cap in plates:
        x1, x2 = cap.minus[0], cap.minus[2]
        box("metal5", x1, 0, x2, cap.minus[3])
        box("topmetal1", x1, 0, x2, 7.0)
        leg_cuts = vias("topvia1", x1, 0, x2, 7.0)
        pad_cuts = topvias(x1, 0, x2, 6)
        label("topmetal2", net, (x1 + x2) / 2, 1)
    box("topmetal1", plates[0].minus[0], 0, plates[1].minus[2], 7.0)
    ret = strap(net, f"{name}'s bottom plates to the {net} pads under them; the plates "
                     "are in parallel and one is counted", current_ma)
    ret.vias("topvia1", leg_cuts)
    ret.bar("metal5", centre(plates[1].minus)[1], plates[1].minus[2] - plates[1].minus[0])
    ret.vias("topvia2", pad_cuts)


def draw_feed(x, y):
    """xrfeed turned upright with its vcc head at the left; both heads are stacked to TopMetal2
    over their full 40 um, far more than 6 mA needs."""
    device("rppd", x, y, rotation=90, w="40u", l="1.2u", b=0)
    top, bottom = y + 0.02, y + 39.98
    box("metal1", x - 5.0, top, x - 1.2, bottom)
    stack("metal1", "topmetal2", x - 5.0, top, x - 2.1, bottom)
    box("topmetal2", 454, top, x - 2.1, bottom)
    box("metal1", x, top, RIGHT, bottom)
    stack("metal1", "topmetal2", x + 2.0, top, RIGHT, bottom)
    label("topmetal2", "vccin", RIGHT - 1, (top + bottom) / 2)


def draw_vb2_diodes():
    for x in (414, 424):
        device("npn13G2", x, 37, Nx=1)
        box("metal1", x - 1.6, 35.74, x - 0.9, 35.98)
        box("metal1", x - 1.6, 38.01, x - 0.9, 38.25)
        box("metal1", x - 1.6, 35.74, x - 1.3, 39.6)
    box("metal2", 409, 37.5, 411, 39.0)
    box("metal3", 409, 37.5, 411, 39.0)
    vias("via2", 409, 37.5, 411, 39.0)
    box("metal1", 410.2, 38.01, 413.1, 38.25)
    box("metal1", 410.2, 37.8, 410.8, 38.45)
    box("via1", 410.405, 38.035, 410.595, 38.225)
    box("metal2", 413.5, 37.5, 414.5, 39.6)
    box("metal2", 413.5, 38.8, 423.1, 39.6)
    box("metal1", 422.4, 38.9, 423.1, 39.6)
    box("via1", 422.655, 39.155, 422.845, 39.345)
    label("metal2", "vd", 418, 39.2)
    device("rppd", 439.5, 40, rotation=90, w="1u", l="10.2u", b=0)
    box("metal2", 424.9, 36.4, 429.3, 37.5)
    box("metal2", 428.7, 36.4, 429.3, 40.9)
    box("via1", 428.925, 40.4, 429.115, 40.59)
    label("metal2", "vm", 426, 37)
    box("metal1", 439.63, 40.02, 439.93, 43.0)
    ptap(409.5, 42.3, 33)
    box("metal3", 394, 41.5, 445.5, 43.3)
    vias("via1", 430, 42.35, 442, 43.25)
    vias("via2", 430, 42.35, 442, 43.25)
    box("metal2", 430, 42.3, 445, 43.3)
    vias("via2", 397.5, 41.5, 400, 43.3)


def draw_damped():
    # damped bypass of X above the supply bypass: cdv to VCC on the left, cdg to ground on
    # the right
    device("cmim", 366, 188.2, w="60u", l="60u")
    device("cmim", 429, 188.2, w="60u", l="60u")

    # cdv's bottom plate from the supply sheet, and from the bias block's supply rail
    box("metal5", 410.4, SUPPLY + 85.5, 426.4, 188.2)
    box("topmetal1", 410.4, SUPPLY + 85.5, 426.4, SUPPLY + 89.3)
    vias("topvia1", 410.4, SUPPLY + 85.5, 426.4, SUPPLY + 89.3)
    vias("topvia2", 410.4, SUPPLY + 85.5, 426.4, SUPPLY + 89.3)
    box("metal3", 355, 232, 368, 240)
    stack("metal3", "metal5", 360, 232, 368, 240)

    # rdv: X to cdv's top plate
    device("rppd", 367.4, 157, w="4u", l="0.5u", b=0)
    box("metal1", 362.4, 155.3, 371.4, 156.87)
    stack("metal1", "metal4", 362.4, 155.3, 366.4, 156.87)
    box("metal1", 367.4, 157.63, 371.4, 161)
    stack("metal1", "topmetal1", 367.4, 158.5, 371.4, 161)
    box("topmetal1", 367.4, 158.5, 371.4, 189)

    # rdg: X to cdg's top plate, on TopMetal2 over cdv
    device("rppd", 373.4, 149, w="4u", l="0.5u", b=0)
    box("metal1", 362.4, 147.3, 377.4, 148.87)
    stack("metal1", "metal4", 362.4, 147.3, 366.4, 148.87)
    box("metal1", 373.4, 149.63, 377.4, 153)
    stack("metal1", "topmetal2", 373.4, 150.5, 377.4, 153)
    box("topmetal2", 373.4, 150.5, 377.4, 217)
    box("topmetal2", 373.4, 211, 480.4, 217)
    vias("topvia2", 432.4, 211, 480.4, 217)


def draw_pins():
    for name, x in (("vddl", 160), ("iref", 190), ("en", 220)):
        box("metal2", x - 1, 230, x + 1, TOP)
        label("metal2", name, x, TOP - 0.5)
    label("metal2", "vb1", 130, 50)


NWELL = (31, 0)
THICK_OXIDE = (44, 0)
P_IMPLANT = (14, 0)
EXT_BLOCK = (111, 0)
SAL_BLOCK = (28, 0)


def draw_bias(x0, y0):
    def rect(name, x1, y1, x2, y2):
        box(name, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    def path(name, width, *points):
        wire(name, width, *[(x0 + x, y0 + y) for x, y in points])

    def place(kind, x, y, **params):
        return device(kind, x0 + x, y0 + y, **params)

    def tag(name, text, x, y):
        label(name, text, x0 + x, y0 + y)

    def via(level, x, y, pad=0.4):
        below, above = METALS[level - 1], METALS[level]
        rect(below, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        rect(above, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        rect(VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def drop(x, y1, y2, first=2, last=2):
        # metal2 line between two points on one x, with vias at each end
        # (level 1 lands on metal1, level 2 on a metal3 track, 0 for none)
        path("metal2", 0.4, (x, y1), (x, y2))
        for level, y in ((first, y1), (last, y2)):
            if level:
                via(level, x, y)

    def resistor(x, y, w, l, count, pitch, top_first=False):
        # series rppd segments joined end to end by metal1; returns the two free contact centres
        low, high = y - 0.28, y + l + 0.28
        for index in range(count):
            place("rppd", x + index * pitch, y, w=f"{w}u", l=f"{round(l, 3)}u", b="0")
        if count > 1 and pitch - w < 1.35:
            # gaps this narrow break the implant and SalBlock spacing rules, so those layers
            # are drawn as one block over the whole group
            right = x + (count - 1) * pitch + w
            rect(P_IMPLANT, x - 0.18, y - 0.61, right + 0.18, y + l + 0.61)
            rect(EXT_BLOCK, x - 0.2, y - 0.61, right + 0.2, y + l + 0.61)
            rect(SAL_BLOCK, x - 0.2, y, right + 0.2, y + l)
        for index in range(count - 1):
            upper = (index % 2 == 0) != top_first
            middle = high if upper else low
            rect("metal1", x + index * pitch + 0.02, middle - 0.15, x + (index + 1) * pitch + w - 0.02, middle + 0.15)
        first = (x + w / 2, high if top_first else low)
        last_upper = ((count - 1) % 2 == 0) != top_first
        last = (x + (count - 1) * pitch + w / 2, high if last_upper else low)
        return first, last

    def mos(kind, x, y, w, l, ng, gate="top"):
        # places a transistor and contacts its gates at the left end; returns stripe centres,
        # gate pad centre and finger width
        place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        finger = w / ng
        pitch = l + 0.38
        right = x + 0.34 + pitch * (ng - 1) + l
        base = y + finger + 0.15 if gate == "top" else y - 0.55
        rect("gatpoly", x - 1.05, base, right, base + 0.4)
        rect("cont", x - 0.83, base + 0.12, x - 0.67, base + 0.28)
        rect("metal1", x - 0.95, base + 0.05, x - 0.55, base + 0.4 if gate == "top" else base + 0.35)
        via(1, x - 0.75, base + 0.2)
        stripes = [x + 0.15 + pitch * index for index in range(ng + 1)]
        return stripes, (x - 0.75, base + 0.2), finger

    def tap(x, y):
        via(1, x, y, pad=0.3)

    # rails and pin stubs
    rect("metal3", 0, 0, 300, 8)
    rect("metal3", 0, 132, 300, 140)
    rect("metal2", 9, 0, 11, 28)
    rect("metal2", 149, 0, 151, 10)
    rect("metal2", 289, 0, 291, 17)
    rect("metal2", 99, 130, 101, 140)
    rect("metal2", 129, 130, 131, 140)
    rect("metal2", 159, 130, 161, 140)

    # channel tracks, one metal3 line per net
    track = {
        "vb2": 92.5, "on2": 91.6, "off2": 90.7, "vsw": 89.8, "g": 88.9, "dslow": 88.0,
        "ddelay": 87.1, "sg": 86.2, "x": 85.3, "d": 84.4, "iref": 83.5, "en": 82.6,
        "enb": 81.7, "vb1": 80.8, "vss": 79.9, "xs": 78.9,
    }
    span = {
        "vb2": (124.5, 290), "on2": (70.25, 121.85), "off2": (105.98, 134.65), "vsw": (4.25, 112.98),
        "g": (37.25, 111.25), "dslow": (61.25, 170), "ddelay": (68.25, 192), "sg": (75.25, 172),
        "x": (81.25, 150), "d": (49.25, 108.95), "iref": (46.6, 130), "en": (97.25, 160),
        "enb": (98.15, 104.55), "vb1": (10, 105.96), "vss": (25.25, 101.075), "xs": (133.38, 144.5),
    }
    for net, y in track.items():
        path("metal3", 0.4, (span[net][0], y), (span[net][1], y))

    # substrate ties under the vss rail
    place("ptap1", 1.3, 4.5, w="297.4u", l="1u")
    for x in (4, 20, 35, 50, 65, 80, 95, 110, 125, 140, 160, 175, 190, 205, 220, 235, 250, 265, 280, 296):
        via(1, x, 5.0)
        via(2, x, 5.0)

    # mirror reference, diode and emitter chain
    place("npn13G2", 17, 14, Nx=1)
    place("npn13G2", 25, 14, mirror=True, Nx=1)
    for index in range(9):
        place("rppd", 31 + 3 * index, 12.5, w="2u", l="1.2u", b="0")
    for index in range(8):
        y = 13.98 if index % 2 == 0 else 12.22
        rect("metal1", 31 + 3 * index + 0.02, y - 0.15, 31 + 3 * (index + 1) + 1.98, y + 0.15)
    path("metal1", 0.3, (56, 13.98), (58.2, 13.98), (58.2, 5.0))

    # diode ties its base to its collector
    rect("metal1", 15.0, 12.74, 16.1, 12.98)
    rect("metal1", 15.0, 15.01, 16.1, 15.25)
    rect("metal1", 15.0, 12.74, 15.3, 15.25)

    # cr: diode emitter to reference collector
    rect("metal1", 24.6, 11.3, 25.4, 12.99)
    path("metal2", 0.4, (17, 13.5), (17, 11.6), (25, 11.6))
    via(1, 25, 11.6)
    tag("metal2", "cr", 20, 11.6)

    # er: reference emitter to the first chain unit
    path("metal2", 0.4, (25.5, 14.0), (32, 14.0), (32, 12.22))
    via(1, 32, 12.22)
    tag("metal2", "er", 28, 14.0)

    # helpers and small helper
    place("npn13G2", 16, 27, Nx=6)
    place("npn13G2", 33, 27, Nx=6)
    place("npn13G2", 51, 27, Nx=1)
    rect("metal1", 15.025, 25.74, 51.975, 25.98)
    rect("metal1", 16.5, 15.01, 17.0, 25.98)
    rect("metal1", 43.0, 25.74, 46.8, 25.98)
    rect("metal2", 11, 26.4, 15.5, 27.6)
    rect("metal2", 25.8, 26.4, 32.5, 27.6)
    drop(46.6, 25.86, track["iref"], first=1)

    # cb: helper collectors to xrca and xrcb
    rect("metal1", 26.0, 28.02, 32.3, 28.46)
    path("metal1", 0.3, (43.0, 28.3), (47.25, 28.3), (47.25, 31.72))
    tag("metal1", "cb", 45, 28.3)

    # ca: small helper collector to xrca
    path("metal1", 0.3, (50.3, 28.13), (48.25, 28.13), (48.25, 31.72))
    tag("metal1", "ca", 49.2, 28.13)
    resistor(47, 32, 0.5, 10, 2, 1.0)

    # xrcb, vsw end goes up to the channel
    place("rppd", 40, 32, w="1u", l="14u", b="0")
    path("metal1", 0.3, (40.5, 31.72), (40.5, 28.3))
    drop(40.5, 46.28, track["vsw"], first=1)

    # xrbr from br up to rb, xrba from rb to vss
    resistor(60, 17, 0.5, 26, 5, 1.0)
    resistor(66, 21, 0.5, 22, 2, 1.0, top_first=True)
    rect("metal1", 64.02, 43.13, 66.48, 43.43)
    path("metal1", 0.3, (67.25, 43.28), (67.25, 49.0))
    rect("metal1", 24.6, 15.02, 25.4, 16.6)
    via(1, 25, 16.3)
    path("metal2", 0.4, (25, 16.3), (60.25, 16.3), (60.25, 16.72))
    via(1, 60.25, 16.72)
    path("metal2", 0.4, (51, 27.0), (51, 43.28), (64.25, 43.28))
    via(1, 64.25, 43.28)
    tag("metal2", "rb", 55, 43.28)

    # xrbb from vb1 to vss
    resistor(4, 12, 1, 18.4, 2, 2.0, top_first=False)
    path("metal1", 0.3, (4.5, 11.72), (4.5, 5.0))
    via(1, 6.5, 11.72)
    path("metal2", 0.4, (6.5, 11.72), (9.5, 11.72))
    drop(10, 27, track["vb1"], first=0)

    # mirror ties, returned to the vss rail at the left edge
    place("ptap1", 1.3, 48.5, w="69u", l="1u")
    drop(1.8, 5.0, 49.0, first=2, last=1)
    via(1, 1.8, 5.0)

    # vb2 up the right edge to the bypass cap, and the channel
    path("metal2", 0.6, (290, 16.5), (290, 95.1))
    via(2, 290, track["vb2"])

    # long resistor array, vcc ends up into the rail
    xrsup = resistor(4, 94.5, 0.5, 35, 22, 1.0)
    xrg = resistor(27, 94.5, 0.5, 35, 11, 1.0, top_first=True)
    xrd = resistor(39, 94.5, 0.5, 35, 11, 1.0, top_first=True)
    xrds = resistor(51, 94.5, 0.5, 35, 11, 1.0, top_first=True)
    xrdd = resistor(63, 94.5, 0.5, 32, 6, 1.0)
    xrsg = resistor(70, 94.5, 0.5, 32, 6, 1.0)
    xrxt = resistor(77, 105.7, 0.5, 23.8, 5, 1.0, top_first=True)
    xrxb = resistor(83, 94.5, 0.5, 29.75, 4, 1.0)
    place("ptap1", 3.5, 93.0, w="83.5u", l="0.5u")
    place("ptap1", 3.5, 130.6, w="83.5u", l="1u")
    drop(26.25, track["vss"], 131.1, first=2, last=1)
    via(1, 26.25, 93.25)
    for top in (xrg[0], xrd[0], xrds[0], xrxt[0]):
        drop(top[0], top[1], 132.4, first=1)
    for end, net in ((xrsup[0], "vsw"), (xrsup[1], "vss"), (xrg[1], "g"), (xrd[1], "d"),
                     (xrds[1], "dslow"), (xrdd[0], "d"), (xrdd[1], "ddelay"), (xrsg[0], "on2"),
                     (xrsg[1], "sg"), (xrxt[1], "x"), (xrxb[0], "x"), (xrxb[1], "vss")):
        drop(end[0], end[1], track[net], first=1)

    # hv pmos, sources up to a vcc tie under the rail
    xmpi2 = mos("pmosHV", 105.0, 126.5, 1, 0.45, 1, gate="bottom")
    xmpi1 = mos("pmosHV", 108.5, 126.5, 1, 0.45, 1, gate="bottom")
    xmsup = mos("pmosHV", 112.0, 122.5, 10, 0.45, 2, gate="bottom")
    xmtop = mos("pmosHV", 116.5, 122.5, 20, 0.45, 4, gate="bottom")
    place("ntap1", 104.0, 129.5, w="16.2u", l="1u")
    rect(NWELL, 103.3, 121.3, 120.9, 131.2)
    rect(THICK_OXIDE, 103.3, 121.3, 120.9, 131.2)
    for stripe in (xmpi2[0][0], xmpi1[0][0], xmsup[0][0], xmsup[0][2],
                   xmtop[0][0], xmtop[0][2], xmtop[0][4]):
        rect("metal1", stripe - 0.08, 127.5, stripe + 0.08, 129.7)
    for x in (105.5, 109.5, 113.5, 117.5):
        drop(x, 130.0, 132.4, first=1)

    tap(xmpi2[0][1], 127.0)
    drop(xmpi2[0][1], 127.0, track["off2"], first=0)
    drop(xmpi2[1][0], xmpi2[1][1], track["on2"], first=0)
    tap(xmpi1[0][1], 127.0)
    drop(xmpi1[0][1], 127.0, track["on2"], first=0)
    drop(xmpi1[1][0], xmpi1[1][1], track["dslow"], first=0)
    tap(xmsup[0][1], 125.0)
    drop(xmsup[0][1], 125.0, track["vsw"], first=0)
    drop(xmsup[1][0], xmsup[1][1], track["g"], first=0)
    drop(xmtop[1][0], xmtop[1][1], track["off2"], first=0)

    # vb2t: xmtop drains to xrtop, whose far end is vb2
    for stripe in (xmtop[0][1], xmtop[0][3]):
        tap(stripe, 125.0)
        path("metal2", 0.4, (stripe, 125.0), (stripe, 121.0))
    path("metal2", 0.4, (xmtop[0][1], 121.0), (124.5, 121.0), (124.5, 117.63))
    place("rppd", 124, 111, w="1u", l="6.35u", b="0")
    via(1, 124.5, 117.63)
    drop(124.5, 110.72, track["vb2"], first=1)

    # tie row under the pmos block
    place("ptap1", 101.5, 119.6, w="26u", l="1u")
    drop(101.075, track["vss"], 120.1, first=2, last=1)

    # enable decode on vddl
    xmpinv = mos("pmos", 98.0, 73.0, 1, 0.13, 1)
    place("ntap1", 99.5, 73.0, w="1u", l="1u")
    rect(NWELL, 96.7, 72.6, 101.0, 74.9)
    rect("metal1", 98.58, 73.3, 99.8, 73.7)
    path("metal2", 0.6, (100, 130.5), (100, 73.5))
    via(1, 100, 73.5)
    xmninv = mos("nmos", 102.8, 73.0, 0.5, 0.13, 1)
    xmvb1 = mos("nmos", 105.3, 73.0, 2, 0.13, 1)

    # hv nmos row
    xmg = mos("nmosHV", 108.8, 73.0, 2, 0.45, 1)
    xmen = mos("nmosHV", 112.0, 73.0, 4, 0.45, 2)
    xmens = mos("nmosHV", 115.8, 73.0, 4, 0.45, 2)
    xmni1 = mos("nmosHV", 119.6, 73.0, 0.5, 0.45, 1)
    xmni2 = mos("nmosHV", 122.6, 73.0, 0.5, 0.45, 1)
    xmsgoff = mos("nmosHV", 125.6, 73.0, 1, 0.45, 1)
    xmiref = mos("nmosHV", 128.6, 73.0, 4, 0.45, 2)
    xmsink = mos("nmosHV", 132.4, 73.0, 4, 0.45, 1)
    xmclamp = mos("nmosHV", 135.4, 73.0, 0.5, 5, 1)
    rect(THICK_OXIDE, 107.5, 72.48, 141.45, 77.52)

    # enable switch's series switch, below xmg
    xmgs = mos("nmosHV", 108.8, 65.5, 2, 0.45, 1)
    rect(THICK_OXIDE, 107.5, 64.98, 110.6, 68.57)

    # row ties, returned to the vss rail
    place("ptap1", 94.5, 71.0, w="47.5u", l="1u")
    for transistor in (xmninv, xmvb1, xmni1, xmni2, xmsgoff, xmsink):
        stripe = transistor[0][0]
        rect("metal1", stripe - 0.08, 71.5, stripe + 0.08, 73.0)
    for transistor in (xmen, xmens, xmiref):
        for stripe in (transistor[0][0], transistor[0][2]):
            rect("metal1", stripe - 0.08, 71.5, stripe + 0.08, 73.0)
    drop(95, 5.0, track["vss"], first=0)
    via(1, 95, 71.5)

    # gate risers
    for transistor, net in ((xmpinv, "en"), (xmninv, "en"), (xmvb1, "enb"), (xmg, "iref"),
                        (xmen, "en"), (xmens, "en"), (xmni1, "dslow"), (xmni2, "on2"),
                        (xmsgoff, "off2"), (xmiref, "ddelay"), (xmsink, "sg"), (xmclamp, "off2")):
        drop(transistor[1][0], transistor[1][1], track[net], first=0)

    # drain and source risers
    for transistor, stripe, net in ((xmpinv, 0, "enb"), (xmninv, 1, "enb"), (xmvb1, 1, "vb1"),
                                (xmg, 0, "d"), (xmg, 1, "g"), (xmens, 1, "dslow"),
                                (xmni1, 1, "on2"), (xmni2, 1, "off2"), (xmsgoff, 1, "sg"),
                                (xmsink, 1, "xs"), (xmclamp, 0, "x"), (xmclamp, 1, "vb2")):
        x = transistor[0][stripe]
        y = 73.0 + transistor[2] / 2
        tap(x, y)
        drop(x, y, track[net], first=0)

    # xmgs takes d from xmg's column and reaches xmen's drain and sg through two metal3
    # lines under the row
    tap(xmgs[0][0], 66.5)
    path("metal2", 0.4, (xmgs[0][0], 66.5), (xmg[0][0], 74.0))
    tap(xmgs[0][1], 66.5)
    drop(xmgs[0][1], 66.5, 63.0, first=0)
    path("metal3", 0.4, (xmgs[0][1], 63.0), (xmen[0][1], 63.0))
    tap(xmen[0][1], 74.0)
    drop(xmen[0][1], 63.0, 74.0, last=0)
    drop(xmgs[1][0], xmgs[1][1], 62.0, first=0)
    path("metal3", 0.4, (xmgs[1][0], 62.0), (xmsink[1][0], 62.0))
    drop(xmsink[1][0], 62.0, xmsink[1][1], last=0)

    iref = xmiref[0][1]
    tap(iref, 75.0)
    path("metal2", 0.4, (iref, 75.0), (iref, 130.5))
    via(2, iref, track["iref"])
    path("metal2", 0.4, (160, 130.5), (160, track["en"]))
    via(2, 160, track["en"])

    # x sink resistor beside the x pin
    xrsink = resistor(144, 61.5, 1, 11.5, 2, 2.0, top_first=True)
    drop(xrsink[0][0], xrsink[0][1], track["xs"], first=1)
    via(1, xrsink[1][0], xrsink[1][1])
    path("metal2", 0.4, (xrsink[1][0], xrsink[1][1]), (150, xrsink[1][1]))
    path("metal2", 0.6, (150, 9.5), (150, track["x"]))
    via(2, 150, track["x"])

    # mim caps: bottom plates onto the rails, top plates out through a tab
    def cap(x, y, size, tab_x, up):
        place("cmim", x, y, w=f"{size}u", l=f"{size}u")
        if up:
            edge, centre = y + size, y + size + 2.3
            rect("topmetal1", tab_x - 1.0, edge - 2.0, tab_x + 1.0, centre + 0.8)
        else:
            edge, centre = y, y - 2.3
            rect("topmetal1", tab_x - 1.0, centre - 0.8, tab_x + 1.0, edge + 2.0)
        rect("metal5", tab_x - 0.7, centre - 0.7, tab_x + 0.7, centre + 0.7)
        rect("topvia1", tab_x - 0.21, centre - 0.21, tab_x + 0.21, centre + 0.21)
        via(4, tab_x, centre, pad=0.8)
        via(3, tab_x, centre, pad=0.8)
        via(2, tab_x, centre)
        return centre

    def plate(x1, x2, y1, y2):
        rect("metal4", x1, y1, x2, y2)
        vias("via4", x0 + x1, y0 + y1, x0 + x2, y0 + y2)
        vias("via3", x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    cap(257.0, 97.4, 42, 290, up=False)
    plate(258, 298, 133, 139)
    centre = cap(186.6, 0.6, 14, 192, up=True)
    plate(187.5, 200, 1, 7)
    drop(192, centre, track["ddelay"], first=0)
    centre = cap(163.6, 125.4, 14, 170, up=False)
    plate(164.5, 177, 133, 139)
    drop(170, centre, track["dslow"], first=0)
    centre = cap(160.6, 0.6, 20, 172, up=True)
    plate(161.5, 180, 1, 7)
    drop(172, centre, track["sg"], first=0)


if __name__ == "__main__":
    draw_ground()
    draw_plane()
    draw_input()
    draw_interstage()
    draw_stage2()
    draw_output()
    draw_damped()
    draw_bias(60, 100)
    draw_pins()
    write()
    STRAPS.sort(key=lambda record: ORDER.index(record.name))
    strapcalc.write_spice(STRAPS, "design/straps.spice")
    strapcalc.write_table(STRAPS, "doc/strap_table.rst")
