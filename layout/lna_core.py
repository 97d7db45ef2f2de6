# draws lna_core into build/gds/lna_core.gds; run with klayout -zz -r (see the Makefile)
import os

import klayout.db as db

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


def layer(name):
    return ly.layer(*LAYER[name]) if name in LAYER else ly.layer(*name)


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, width, *points):
    """A path of the given width through the points, square ends."""
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    top.shapes(layer(name)).insert(path)


def device(kind, x, y, rotation=0, mirror=False, **params):
    """Places one of the kit's PCells with its origin at (x, y) and returns the placed bbox."""
    declaration = kit.layout().pcell_declaration(kind)
    variant = ly.add_pcell_variant(kit, declaration.id(), {k: str(v) if not isinstance(v, int) else v for k, v in params.items()})
    transform = db.DCplxTrans(1, rotation, mirror, x, y)
    top.insert(db.DCellInstArray(variant, transform))
    return ly.cell(variant).dbbox().transformed(transform)


def vias(name, x1, y1, x2, y2):
    """Fills the box with an array of one via layer, inside the enclosure of both metals."""
    size, space, below, above = VIA_RULE[name]
    margin = max(below, above)
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin + space) // pitch))
    rows = max(1, int((y2 - y1 - 2 * margin + space) // pitch))
    x0 = (x1 + x2 - columns * pitch + space) / 2
    y0 = (y1 + y2 - rows * pitch + space) / 2
    for column in range(columns):
        for row in range(rows):
            box(name, x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + size, y0 + row * pitch + size)
    return columns * rows


def stack(bottom, upper, x1, y1, x2, y2):
    """Metal and via arrays from one metal up to another over the same box."""
    first, last = METALS.index(bottom), METALS.index(upper)
    count = []
    for level in range(first, last + 1):
        box(METALS[level], x1, y1, x2, y2)
        if level < last:
            count.append(vias(VIAS[level], x1, y1, x2, y2))
    return count


def label(metal, text, x, y):
    top.shapes(ly.layer(*LABEL[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def write():
    os.makedirs("build/gds", exist_ok=True)
    ly.write("build/gds/lna_core.gds")


def rfcap(x, y, size=30, feed=20):
    """A cap_rfcmim whose guard ring has its lower-left corner at (x, y). Returns the plate box
    for TopVia2 arrays and the bottom plate's feed box on Metal5, which points to +x."""
    ox, oy = x + 5.6, y + 5.6
    device("rfcmim", ox, oy, w=f"{size}u", l=f"{size}u", wfeed=f"{feed}u")
    middle = oy + size / 2
    plate = (ox + 1.5, oy + 1.5, ox + size - 1.5, oy + size - 1.5)
    minus = (ox + size + 3.6, middle - feed / 2, ox + size + 5.6, middle + feed / 2)
    return plate, minus


def topvias(x1, y1, x2, y2):
    """TopVia2 array from a TopMetal1 plate to the TopMetal2 above it."""
    box("topmetal2", x1, y1, x2, y2)
    return vias("topvia2", x1, y1, x2, y2)


def ptap(x, y, width):
    """A substrate tie row of ptap1, one micron high."""
    device("ptap1", x, y, w=f"{width}u", l="1u")


def draw_rf():
    # ground bus along the bottom edge, under the coil pins
    box("metal2", 0, 3, 660, 12.4)
    box("metal3", 0, 3, 660, 11)
    for x in range(0, 640, 40):
        vias("via2", x + 1, 3.2, x + 39, 10.8)

    # input column: CB1 and CE1 in two rows, bottom plates to a ground channel between them
    cb1 = [rfcap(10, 4), rfcap(10, 51)]
    ce1 = [rfcap(57, 4), rfcap(57, 51)]
    for plate, minus in cb1 + ce1:
        box("metal5", minus[0], minus[1], minus[2] + 4.8, minus[3])
        topvias(*plate)
    for x1, x2, top_y in ((51.5, 56, 104), (98.5, 103, 88)):
        for metal in ("metal3", "metal4", "metal5"):
            box(metal, x1, 4, x2, top_y)
        vias("via3", x1, 4, x2, top_y)
        vias("via4", x1, 4, x2, top_y)

    # b1c: top plates of CB1 on TopMetal2, pin at the bottom edge, base feed on Metal2
    box("topmetal2", 25, 0, 35, 58.1)
    box("topmetal2", 2, 44, 35, 50)
    stack("metal2", "topmetal2", 2, 44, 8, 50)
    box("metal2", 2, 46, 126.6, 48.2)
    label("topmetal2", "b1c", 30, 1)

    # e1l: top plates of CE1 and RE1 on TopMetal2
    box("topmetal2", 68, 0, 88, 58.1)
    label("topmetal2", "e1l", 78, 1)

    # RE1, in the reference chain's orientation, beside the bias corner that holds the chain
    # The 4.5 mA path adds about 0.29 ohm, from the kit's 9 ohm a cut for Via1 to Via4, 2.2 and
    # 1.1 ohm for TopVia1 and TopVia2, and 0.11, 0.088 and 0.011 ohm a square for Metal1, Metal2
    # and TopMetal2: Q1's emitter sheet and stack to the e1 pin 0.06 (1088 cuts a thin via
    # level), the e1l bar to CE1 and RE1 0.04, RE1's top contact spreading into Metal1 and its
    # stack 0.12, its bottom contact to the bias ground rail 0.08. Each ohm moves the stack
    # current by about 2.3 %.
    device("rppd", 104, 60, w="10u", l="1.2u", b=0)
    box("metal1", 104, 61.33, 114, 76)
    stack("metal1", "metal5", 104, 61.5, 114, 76)
    box("topmetal1", 95, 58, 114, 78)
    vias("topvia1", 104, 61.5, 114, 76)
    box("topmetal2", 88, 58, 114, 78)
    vias("topvia2", 95, 58, 114, 78)
    box("metal1", 104, 49, 114, 59.87)
    box("metal1", 114, 49, 118, 59.5)
    stack("metal1", "metal3", 104, 49, 118, 59.5)
    box("metal3", 98.5, 45, 121, 59.5)

    # base feed rb1 from VB1
    device("rppd", 126, 38, w="0.5u", l="1.85u", b=0)
    box("metal2", 129, 36.5, 131, 52.5)
    box("metal2", 125.9, 36.5, 131, 38.3)
    box("via1", 126.155, 37.625, 126.345, 37.815)
    box("metal1", 126.02, 39.98, 126.48, 48.2)
    box("metal1", 125.9, 46.0, 126.6, 48.2)
    vias("via1", 125.9, 46.0, 126.6, 48.2)

    # Q1, two halves side by side under the mirror reference
    for x in (133, 151):
        device("npn13G2", x, 25, Nx=6)
    ptap(131.5, 11.2, 30)
    vias("via1", 131.7, 11.25, 161.3, 12.15)

    # e1: emitter straps joined on a Metal2 sheet, stacked to the pin
    box("metal2", 130.5, 13.2, 162.5, 25.77)
    stack("metal2", "topmetal2", 131, 13.2, 160, 21.5)
    box("topmetal2", 131, 0, 160, 21.5)
    label("topmetal2", "e1", 146, 1)

    # b1: base bars to a small pin right of c1, and on TopMetal1 to the gain step's coupling
    # capacitor. The base carries 18 uA, so its stack is kept small: every square micron here
    # is capacitance at the input.
    box("metal1", 143.2, 23.74, 150.1, 23.98)
    box("metal1", 161.2, 23.74, 184, 23.98)
    stack("metal1", "topmetal2", 181, 21, 184, 24)
    box("topmetal2", 181, 0, 185, 24)
    box("topmetal1", 181, 19.5, 198, 24)
    label("topmetal2", "b1", 183, 1)

    # c1: collector bars widened on Metal1 and Metal2, stacked to the pin between e1 and b1
    box("metal1", 131, 26.02, 173, 31)
    box("metal2", 131, 26.6, 173, 31)
    vias("via1", 131, 26.6, 162.5, 31)
    stack("metal1", "topmetal2", 163, 26.6, 173, 34)
    box("topmetal2", 163, 0, 173, 34)
    label("topmetal2", "c1", 168, 1)

    # gain step: coupling capacitor, shunt, switch, pull-down and gate resistor
    plate, minus = rfcap(196, 4, size=20, feed=10)
    box("metal5", minus[0], minus[1], 232.5, minus[3])
    stack("metal1", "metal5", 229, minus[1] + 0.4, 232.5, minus[3] - 0.4)
    box("metal1", 229, minus[1] + 0.4, 235.87, minus[3] - 0.4)
    device("rppd", 237, 10, rotation=90, w="36u", l="1u", b=0)
    device("nmos", 241, 20, w="32u", l="0.13u", ng=16)
    stripes = [241.07 + 0.51 * k for k in range(17)]
    for k, x in enumerate(stripes):
        if k % 2:
            box("metal1", x, 22, x + 0.16, 23.6)
        else:
            box("metal1", x, 18.8, x + 0.16, 20)
    box("metal1", 237.13, 23.2, stripes[15] + 0.16, 23.6)
    box("metal1", stripes[0], 18.8, stripes[16] + 0.16, 19.2)
    box("metal1", 244, 9, 246, 19.2)
    vias("via1", 244, 9, 246, 11)
    box("gatpoly", 241.34, 22.1, 250.5, 22.5)
    box("cont", 250.27, 22.27, 250.43, 22.43)
    box("metal1", 250.2, 22.22, 252.48, 22.48)
    device("rppd", 252, 24, w="0.5u", l="10u", b=0)
    box("metal1", 252.02, 22.22, 252.48, 23.87)
    box("metal1", 251.8, 34.13, 253.0, 35.4)
    stack("metal1", "metal4", 251.8, 34.13, 253.0, 35.4)
    box("metal4", 251.8, 0, 253.0, 35.4)
    label("metal4", "lowgain", 252.4, 1)
    device("rppd", 263, 40, rotation=90, w="0.5u", l="20u", b=0)
    box("metal1", 237.13, 39.6, 242.87, 40.48)
    box("metal1", 263.05, 8.5, 263.55, 40.48)
    box("metal1", 262.8, 8.5, 264.6, 11)
    vias("via1", 262.8, 8.5, 264.6, 11)

    # X: CX to ground and to VCC on either side of the pin, bias stub on the left
    cxg_plate, cxg_minus = rfcap(276, 3, size=36, feed=30)
    cxv_plate, cxv_minus = rfcap(329, 3, size=36, feed=30)
    topvias(cxg_plate[0] + 2, cxg_plate[1], cxg_plate[2] - 2, cxg_plate[3])
    topvias(cxv_plate[0] + 2, cxv_plate[1], cxv_plate[2] - 2, cxv_plate[3])
    box("topmetal2", 300, 20, 350, 30)
    box("topmetal2", 322, 0, 330, 30)
    label("topmetal2", "x", 326, 1)
    box("metal2", 266, 38, 274, 52.5)
    stack("metal2", "topmetal2", 266, 38, 274, 46)
    box("topmetal2", 266, 38, 290, 46)
    box("metal5", cxg_minus[0], cxg_minus[1], 328.7, cxg_minus[3])
    for metal in ("metal3", "metal4", "metal5"):
        box(metal, 323.5, 3, 328.7, cxg_minus[3])
    vias("via3", 323.5, 3, 328.7, cxg_minus[3])
    vias("via4", 323.5, 3, 328.7, cxg_minus[3])

    # VCC from CXv's bottom plate, on TopMetal2 along the gap under the bias to the right column
    box("metal5", cxv_minus[0], cxv_minus[1], 382, cxv_minus[3])
    stack("metal5", "topmetal2", 377, 36, 382, cxv_minus[3])
    box("topmetal2", 377, 36, 382, 50)
    box("topmetal2", 377, 44, 446, 50)
    box("topmetal2", 440, 44, 446, 58)

    # Q2, two halves side by side, the VB2 diodes above them
    for x in (402, 417.5):
        device("npn13G2", x, 25, Nx=4)
    ptap(400.5, 11.2, 25)
    vias("via1", 400.7, 11.25, 425.3, 12.15)

    # e2
    box("metal2", 399.5, 13.2, 426, 25.77)
    stack("metal2", "topmetal2", 400, 13.2, 425, 21.5)
    box("topmetal2", 400, 0, 425, 21.5)
    label("topmetal2", "e2", 412, 1)

    # b2, small like b1
    box("metal1", 408.5, 23.74, 416.6, 23.98)
    box("metal1", 386, 23.74, 401.1, 23.98)
    stack("metal1", "topmetal2", 386, 21, 389, 24)
    box("topmetal2", 385, 0, 389, 24)
    label("topmetal2", "b2", 387, 1)

    # c2: collector to the pin and to CDC's top plate
    box("metal1", 401, 26.02, 441, 31)
    box("metal2", 401, 26.6, 441, 31)
    vias("via1", 401, 26.6, 441, 31)
    stack("metal2", "topmetal2", 430, 26.6, 441, 31)
    box("topmetal2", 430, 0, 441, 31)
    label("topmetal2", "c2", 435, 1)
    plate, minus = rfcap(446, 3, size=28, feed=20)
    topvias(plate[0], plate[1], plate[2], 31)
    box("topmetal2", 441, 20, plate[0] + 1, 31)

    # rfout: CDC's bottom plate to the pin
    box("metal5", minus[0], minus[1], 492, 29)
    stack("metal5", "topmetal2", 486, 13, 492, 29)
    box("topmetal2", 486, 0, 492, 29)
    label("topmetal2", "rfout", 489, 1)

    # VB2 diodes beside Q2, and the divider's bottom resistor
    for x in (414, 424):
        device("npn13G2", x, 37, Nx=1)
        box("metal1", x - 1.6, 35.74, x - 0.9, 35.98)
        box("metal1", x - 1.6, 38.01, x - 0.9, 38.25)
        box("metal1", x - 1.6, 35.74, x - 1.3, 39.6)
    box("metal2", 409, 37.8, 411, 52.5)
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
    ptap(398, 42.3, 47)
    box("metal3", 414, 41.5, 445.5, 43.3)
    vias("via1", 430, 42.35, 445, 43.25)
    vias("via2", 430, 42.35, 445, 43.25)
    box("metal2", 430, 42.3, 445, 43.3)
    box("metal3", 414, 41.5, 420, 60)
    box("metal3", 442.5, 3, 445.5, 43.3)

    # VB2 to the base feed rb2 beside CB2; b2c on CB2's top plate and its feed
    box("metal2", 409, 45, 496, 46.4)
    plate, minus = rfcap(497, 3, size=36, feed=30)
    topvias(plate[0] + 2, plate[1], plate[2] - 2, plate[3])
    box("topmetal2", 515, 0, 525, plate[1] + 1)
    label("topmetal2", "b2c", 520, 1)
    box("topmetal1", 493.7, 31, 499, 41)
    stack("metal1", "topmetal1", 493.7, 31, 496.5, 41)
    device("rppd", 494.5, 43, w="0.5u", l="1.85u", b=0)
    box("metal1", 494.52, 40, 494.98, 42.87)
    box("metal1", 494.4, 44.98, 495.1, 46.4)
    box("via1", 494.655, 45.1, 494.845, 45.29)
    box("metal5", minus[0], minus[1], 549, minus[3])
    for metal in ("metal3", "metal4", "metal5"):
        box(metal, 544.5, 3, 549, minus[3])
    vias("via3", 544.5, 3, 549, minus[3])
    vias("via4", 544.5, 3, 549, minus[3])

    # supply bypass: four plates around the VCC strap, bottom plates to ground channels
    box("topmetal2", 440, 52, 652, 58)
    label("topmetal2", "vcc", 600, 55)
    for x in (552, 599):
        for y in (3, 62):
            plate, minus = rfcap(x, y)
            topvias(*plate)
            if y == 3:
                box("topmetal2", x + 10, plate[3], x + 20, 52)
            else:
                box("topmetal2", x + 10, 58, x + 20, plate[1])
            box("metal5", minus[0], minus[1], minus[2] + 5.5, minus[3])
        for metal in ("metal3", "metal4", "metal5"):
            box(metal, x + 41.5, 3, x + 46, 93)
        vias("via3", x + 41.5, 3, x + 46, 93)
        vias("via4", x + 41.5, 3, x + 46, 93)

    # bias supply rail down to the strap
    box("metal3", 420, 184, 452, 192)
    box("metal3", 446, 52, 452, 192)
    stack("metal3", "topmetal2", 446, 52, 452, 58)
    label("metal3", "gnd", 435, 7)


def draw_damped():
    # damped bypass of X: two cmim in the free corner above the input column
    device("cmim", 15, 103, w="60u", l="60u")
    device("cmim", 15, 168, w="60u", l="60u")
    box("metal5", 75, 184, 84, 192)
    stack("metal3", "metal5", 78, 184, 84, 192)
    box("metal3", 78, 184, 121, 192)
    # rdg beside the lower capacitor, rdv beside the upper one
    for y in (122, 202):
        device("rppd", 90, y, w="4u", l="0.5u", b=0)
        box("metal1", 90.02, y + 0.63, 93.98, y + 3.5)
        box("metal1", 90.02, y + 2, 119, y + 3.5)
        stack("metal1", "metal4", 116, y + 2, 119, y + 3.5)
        box("metal1", 90.02, y - 5, 93.98, y - 0.13)
        stack("metal1", "topmetal1", 86, y - 5, 94, y - 2)
        box("topmetal1", 74, y - 5, 94, y - 2)

    # X on Metal4 from the bias stub to the two damping resistors
    box("metal4", 116, 40, 274, 43)
    box("metal4", 116, 40, 119, 205.5)


def draw_pins():
    for name, x in (("vddl", 220), ("iref", 250), ("en", 280)):
        box("metal2", x - 1, 192, x + 1, 232)
        label("metal2", name, x, 231)
    label("metal2", "vb1", 130, 40)
    label("metal2", "vb2", 410, 41)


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
        "enb": 81.7, "vb1": 80.8, "gnd": 79.9, "xs": 78.9,
    }
    span = {
        "vb2": (124.5, 290), "on2": (70.25, 121.85), "off2": (105.98, 134.65), "vsw": (4.25, 112.98),
        "g": (37.25, 111.25), "dslow": (61.25, 170), "ddelay": (68.25, 153), "sg": (75.25, 172),
        "x": (81.25, 150), "d": (49.25, 112.98), "iref": (46.6, 130), "en": (97.25, 160),
        "enb": (98.15, 104.55), "vb1": (10, 105.96), "gnd": (25.25, 101.075), "xs": (133.38, 144.5),
    }
    for net, y in track.items():
        path("metal3", 0.4, (span[net][0], y), (span[net][1], y))

    # substrate ties under the gnd rail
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

    # xrbr from br up to rb, xrba from rb to gnd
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

    # xrbb from vb1 to gnd
    resistor(4, 12, 1, 18.4, 2, 2.0, top_first=False)
    path("metal1", 0.3, (4.5, 11.72), (4.5, 5.0))
    via(1, 6.5, 11.72)
    path("metal2", 0.4, (6.5, 11.72), (9.5, 11.72))
    drop(10, 27, track["vb1"], first=0)

    # mirror ties, returned to the gnd rail at the left edge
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
    drop(26.25, track["gnd"], 131.1, first=2, last=1)
    via(1, 26.25, 93.25)
    for top in (xrg[0], xrd[0], xrds[0], xrxt[0]):
        drop(top[0], top[1], 132.4, first=1)
    for end, net in ((xrsup[0], "vsw"), (xrsup[1], "gnd"), (xrg[1], "g"), (xrd[1], "d"),
                     (xrds[1], "dslow"), (xrdd[0], "d"), (xrdd[1], "ddelay"), (xrsg[0], "on2"),
                     (xrsg[1], "sg"), (xrxt[1], "x"), (xrxb[0], "x"), (xrxb[1], "gnd")):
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
    drop(101.075, track["gnd"], 120.1, first=2, last=1)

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

    # row ties, returned to the gnd rail
    place("ptap1", 94.5, 71.0, w="47.5u", l="1u")
    for transistor in (xmninv, xmvb1, xmni1, xmni2, xmsgoff, xmsink):
        stripe = transistor[0][0]
        rect("metal1", stripe - 0.08, 71.5, stripe + 0.08, 73.0)
    for transistor in (xmen, xmens, xmiref):
        for stripe in (transistor[0][0], transistor[0][2]):
            rect("metal1", stripe - 0.08, 71.5, stripe + 0.08, 73.0)
    drop(95, 5.0, track["gnd"], first=0)
    via(1, 95, 71.5)

    # gate risers
    for transistor, net in ((xmpinv, "en"), (xmninv, "en"), (xmvb1, "enb"), (xmg, "iref"),
                        (xmen, "en"), (xmens, "en"), (xmni1, "dslow"), (xmni2, "on2"),
                        (xmsgoff, "off2"), (xmiref, "ddelay"), (xmsink, "sg"), (xmclamp, "off2")):
        drop(transistor[1][0], transistor[1][1], track[net], first=0)

    # drain and source risers
    for transistor, stripe, net in ((xmpinv, 0, "enb"), (xmninv, 1, "enb"), (xmvb1, 1, "vb1"),
                                (xmg, 0, "d"), (xmg, 1, "g"), (xmen, 1, "d"), (xmens, 1, "dslow"),
                                (xmni1, 1, "on2"), (xmni2, 1, "off2"), (xmsgoff, 1, "sg"),
                                (xmsink, 1, "xs"), (xmclamp, 0, "x"), (xmclamp, 1, "vb2")):
        x = transistor[0][stripe]
        y = 73.0 + transistor[2] / 2
        tap(x, y)
        drop(x, y, track[net], first=0)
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
    centre = cap(134.6, 116.4, 23, 153, up=False)
    plate(135.5, 157, 133, 139)
    drop(153, centre, track["ddelay"], first=0)
    centre = cap(163.6, 125.4, 14, 170, up=False)
    plate(164.5, 177, 133, 139)
    drop(170, centre, track["dslow"], first=0)
    centre = cap(160.6, 0.6, 20, 172, up=True)
    plate(161.5, 180, 1, 7)
    drop(172, centre, track["sg"], first=0)


if __name__ == "__main__":
    draw_rf()
    draw_damped()
    draw_bias(120, 52)
    draw_pins()
    write()
