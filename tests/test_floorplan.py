import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "floorplan.py"
spec = importlib.util.spec_from_file_location("floorplan", SCRIPT)
floorplan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(floorplan)

BOX = (0.0, 0.0, 600.0, 200.0)


@pytest.mark.parametrize("inductance, turns, width, spacing", [
    (20e-12, 1, 6, 2), (261e-12, 2, 6, 2), (274e-12, 3, 4, 2), (1e-9, 4, 8, 3),
])
def test_round_trip(inductance, turns, width, spacing):
    outer = floorplan.outer_diameter(inductance, turns, width, spacing)
    assert floorplan.wheeler_inductance(outer, turns, width, spacing) == pytest.approx(inductance, rel=1e-9)


def test_value_by_hand():
    # n = 2, w = 5, s = 2, d_out = 100 um: d_in = 76 um, d_avg = 88 um, rho = 24/176, so
    # L = 2.34 * 4 pi 1e-7 * 4 * 88e-6 / (1 + 2.75 * 24/176) = 752.8 pH
    assert floorplan.wheeler_inductance(100, 2, 5, 2) == pytest.approx(752.8e-12, rel=1e-3)
    assert floorplan.outer_diameter(752.8e-12, 2, 5, 2) == pytest.approx(100, rel=1e-3)


def test_turns_that_do_not_fit():
    with pytest.raises(floorplan.FloorplanError):
        floorplan.outer_diameter(1e-12, 4, 10, 2)
    with pytest.raises(floorplan.FloorplanError):
        floorplan.outer_diameter(0, 2, 6, 2)


NETLIST = """* top
.subckt input_network rfin b1 b1c e1 e1l gnd
xt1 rfin gnd b1 b1c xfmr lp=160p
+ lsec=261p
xle e1s e1ls coil l=20p
.ends input_network
xt2 xs c1 xs e2 b2 b2c xfmr3 lp=206p lsec=177p lter=0.16n
xlc c2 vcc coil l=274p
"""


def test_coil_values():
    values = floorplan.coil_values(NETLIST)
    assert values == pytest.approx({"T1": 261e-12, "Le": 20e-12, "T2": 206e-12, "Lc": 274e-12})


def test_missing_coil():
    with pytest.raises(floorplan.FloorplanError, match="xlc"):
        floorplan.coil_values(NETLIST.replace("xlc c2 vcc coil l=274p\n", ""))
    with pytest.raises(floorplan.FloorplanError, match="lter"):
        floorplan.coil_values(NETLIST.replace(" lter=0.16n", ""))
    with pytest.raises(floorplan.FloorplanError, match="value"):
        floorplan.coil_values(NETLIST.replace("l=20p", "l=twenty"))


COILS = {"A": ("a1", "a2"), "B": ("b1", "b2", "b3")}


def labels(*pins):
    return [(name, x, 1.0) for name, x in pins] + [("supply", 300.0, 199.0), ("bias", 50.0, 80.0)]


def test_adjacent_pins():
    edges = floorplan.edge_labels(labels(("a1", 20), ("a2", 80), ("out", 150), ("b1", 200),
                                         ("b2", 260), ("b3", 320)), BOX)
    assert ("supply", "top", 300.0) in edges and not any(name == "bias" for name, _, _ in edges)
    spans, faults = floorplan.check_adjacent(COILS, edges)
    assert faults == {}
    assert spans == {"A": ("bottom", (20, 80)), "B": ("bottom", (200, 320))}
    footprints = floorplan.place(spans, {"A": 50, "B": 60}, BOX, gap=30)
    assert footprints["A"] == pytest.approx((25, -80, 75, -30))
    assert footprints["B"] == pytest.approx((230, -90, 290, -30))
    assert floorplan.overlaps(footprints) == []


def test_interleaved_pins():
    edges = floorplan.edge_labels(labels(("a1", 20), ("b1", 60), ("a2", 100), ("b2", 140),
                                         ("b3", 180)), BOX)
    spans, faults = floorplan.check_adjacent(COILS, edges)
    assert set(faults) == {"A", "B"}
    assert "b1" in faults["A"] and "a2" in faults["B"]


def test_pin_off_the_edge_and_on_two_edges():
    edges = floorplan.edge_labels([("a1", 20, 1.0), ("a2", 300, 120), ("b1", 200, 1.0),
                                   ("b2", 599, 50), ("b3", 260, 1.0)], BOX)
    spans, faults = floorplan.check_adjacent(COILS, edges)
    assert "a2" in faults["A"] and "edge" in faults["A"]
    assert "more than one edge" in faults["B"]
    assert spans == {}


def test_second_label_on_the_edge_is_used():
    edges = floorplan.edge_labels([("a1", 20, 1.0), ("a2", 300, 120), ("a2", 70, 1.0)], BOX)
    spans, faults = floorplan.check_adjacent({"A": ("a1", "a2")}, edges)
    assert faults == {} and spans == {"A": ("bottom", (20, 70))}


def test_overlap():
    footprints = {"A": (0, -80, 50, -30), "B": (40, -90, 100, -30), "C": (100, -90, 160, -30)}
    assert floorplan.overlaps(footprints) == [("A", "B")]


LEAD_NETLIST = """* top
xt1 rfin gnd b1 b1c xfmr lp=160p lsec=223p
xle e1 e1l coil l=57p
xt2 x c1 x e2 b2 b2c xfmr3 lp=134p lsec=122p
+ lter=185p
xlc c2 vcc coil l=258p
"""


def test_lead_by_hand():
    # a 3-4-5 bar of 100 um, 6 um TopMetal2 3 um thick: l = 0.1 mm, w + t = 0.009 mm, so
    # L = 0.2 * 0.1 * (ln(0.2 / 0.009) + 0.5 + 0.2235 * 0.009 / 0.1)
    #   = 0.02 * (3.1011 + 0.5 + 0.0201) = 0.07242 nH, and R = 0.011 * 100 / 6 = 0.1833 ohm
    lead = floorplan.Lead("e1", "Le", "e1", "coil", (0.0, 0.0), (60.0, -80.0))
    assert lead.length_um == pytest.approx(100)
    assert lead.inductance_h == pytest.approx(72.42e-12, rel=1e-3)
    assert lead.resistance_ohm == pytest.approx(0.1833, rel=1e-3)


def test_terminals_follow_pin_order():
    # pins listed a1, a2 but drawn the other way round
    ends = [("a1", 0, "coil"), ("a2", 0, "coil")]
    labels = [("a1", 80.0, 1.0), ("a2", 20.0, 1.0)]
    leads = floorplan.coil_leads("A", ("a1", "a2"), ends, ("bottom", (20, 80)), (25, -80, 75, -30),
                                 labels, BOX)
    assert [lead.name for lead in leads] == ["a1", "a2"]
    assert leads[0].start == (80.0, 1.0) and leads[0].end == pytest.approx((69, -30))
    assert leads[1].start == (20.0, 1.0) and leads[1].end == pytest.approx((31, -30))


def test_x_gives_two_leads():
    ends = floorplan.coil_ends(LEAD_NETLIST)["T2"]
    assert ends == [("x", 0, "primary"), ("c1", 0, "primary"), ("x", 1, "emitter"), ("e2", 1, "emitter"),
                    ("b2", 2, "base"), ("b2c", 2, "base")]
    labels = [(pin, x, 1.0) for pin, x in (("c1", 100), ("x", 150), ("e2", 200), ("b2", 250), ("b2c", 300))]
    leads = floorplan.coil_leads("T2", ("c1", "x", "e2", "b2", "b2c"), ends, ("bottom", (100, 300)),
                                 (150, -92, 212, -30), labels, BOX)
    assert [lead.name for lead in leads] == ["c1", "x_primary", "x_emitter", "e2", "b2", "b2c"]

    # six terminals 10 um apart from 156 to 206 um, the two of x side by side
    ends_x = [lead.end[0] for lead in leads]
    assert ends_x == pytest.approx([156, 166, 176, 186, 196, 206])
    assert leads[1].start == leads[2].start == (150, 1.0)


def test_windings_through_leads():
    # the top netlist places a lead between each pin and its winding
    netlist = """* top
xt2 xp c1t xe e2t b2t b2ct xfmr3 lp=134p lsec=122p lter=185p
xlxp x xp lead_x_primary
xlxe x xe lead_x_emitter
xlc1 c1 c1t lead_c1
xle2 e2 e2t lead_e2
xlb2 b2 b2t lead_b2
xlb2c b2c b2ct lead_b2c
xt1 rfin gnd b1 b1c xfmr lp=160p lsec=223p
xle e1 e1l coil l=57p
xlc c2 vcc coil l=258p
"""
    assert floorplan.coil_ends(netlist)["T2"] == floorplan.coil_ends(LEAD_NETLIST)["T2"]
    with pytest.raises(floorplan.FloorplanError, match="b2c"):
        floorplan.coil_ends(netlist.replace("xlb2c b2c b2ct lead_b2c\n", ""))


def test_missing_pin_fails():
    ends = floorplan.coil_ends(LEAD_NETLIST)
    labels = [(pin, x, 1.0) for pin, x in (("b1c", 20), ("b1", 80), ("e1", 120), ("e1l", 160), ("c1", 200),
                                           ("x", 240), ("e2", 280), ("b2", 320), ("b2c", 360),
                                           ("c2", 420), ("vcc", 460))]
    edges = floorplan.edge_labels(labels, BOX)
    spans, faults = floorplan.check_adjacent({coil: pins for coil, _, _, pins in floorplan.COILS}, edges)
    footprints = floorplan.place(spans, {"T1": 50, "Le": 30, "T2": 70, "Lc": 30}, BOX)
    leads, lead_faults = floorplan.place_leads(ends, spans, footprints, labels, BOX)
    assert faults == {} and lead_faults == {} and len(leads) == 12

    # b2 gone from the edge
    labels = [label for label in labels if label[0] != "b2"]
    with pytest.raises(floorplan.FloorplanError, match="b2"):
        floorplan.coil_leads("T2", ("c1", "x", "e2", "b2", "b2c"), ends["T2"], spans["T2"],
                             footprints["T2"], labels, BOX)
    leads, lead_faults = floorplan.place_leads(ends, spans, footprints, labels, BOX)
    assert set(lead_faults) == {"T2"} and "b2" in lead_faults["T2"]
    spans.pop("T2")
    leads, lead_faults = floorplan.place_leads(ends, spans, footprints, labels, BOX)
    assert set(lead_faults) == {"T2"}


def test_wrong_number_of_pins():
    with pytest.raises(floorplan.FloorplanError, match="5 nodes for 3 windings"):
        floorplan.coil_ends(LEAD_NETLIST.replace("x c1 x e2", "c1 x e2"))
    with pytest.raises(floorplan.FloorplanError, match="vcc"):
        floorplan.coil_ends(LEAD_NETLIST.replace("xlc c2 vcc", "xlc c2 vccl"))


def test_terminals_that_do_not_fit():
    with pytest.raises(floorplan.FloorplanError, match="overlap"):
        floorplan.terminals((0, -60, 40, -30), "bottom", 6)
    with pytest.raises(floorplan.FloorplanError, match="fit"):
        floorplan.terminals((0, -40, 10, -30), "bottom", 2)


def test_lead_deck(tmp_path):
    lead = floorplan.Lead("x_primary", "T2", "x", "primary", (0.0, 0.0), (60.0, -80.0))
    path = tmp_path / "leads.spice"
    floorplan.write_leads([lead], path)
    text = path.read_text()
    assert text.startswith("* coil leads of lna_core, generated by `make floorplan`")
    assert ".subckt lead_x_primary pin coil\n" in text
    assert "rx_primary pin mid 0.1833\n" in text
    assert "lx_primary mid coil {lead_l*7.242e-11}\n" in text
