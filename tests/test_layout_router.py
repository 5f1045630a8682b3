import pya

from indecomp.layout import VIA_END, WIDE_SPACE, WIRE, Pin, Router, crowding, nearest_end

ZONE = pya.Box(-1000, 5000, 1000, 9000)


def router(*wires):
    found = Router([ZONE], {"vop", "vom", "vss"})
    for net, x, y_from, y_to in wires:
        found.wire(net, x, y_from, y_to)
    return found


def test_foreign_net_leaves_the_zone_on_the_side_nearer_its_wish():
    assert router().find("bo", -3000, 3000, 0, 12000, -10) == -1000 - WIRE // 2
    assert router().find("bo", -3000, 3000, 0, 12000, 10) == 1000 + WIRE // 2


def test_net_of_the_group_may_cross_the_zone():
    assert router().find("vop", -3000, 3000, 0, 12000, 10) == 10


def test_zone_blocks_from_the_first_overlap():
    # the wire's ends reach VIA_END past its vias
    assert router().find("bo", -3000, 3000, 1000, 5000 - VIA_END, 0) == 0
    assert router().find("bo", -3000, 3000, 1000, 5000 - VIA_END + 5, 0) == -1000 - WIRE // 2


def test_zone_fills_the_whole_range():
    assert router().find("bo", -900, 900, 0, 12000, 0) is None


def test_edge_takes_the_free_end_of_the_range():
    assert router().edge("tail", -8000, 8000, 0, 2000) == -8000
    assert router(("pbias", -8000, 0, 2000)).edge("tail", -8000, 8000, 0, 2000) == 8000
    assert router(("pbias", 8000, 0, 2000)).edge("tail", -8000, 8000, 0, 2000) == -8000


def test_edge_is_none_when_nothing_is_free():
    assert router().edge("bo", -900, 900, 0, 12000) is None


def pin(left, right):
    return Pin("vop", pya.Box(left, 0, right, 260), "below")


def test_terminal_drops_at_the_end_nearest_its_net():
    bar = pin(0, 2000)
    assert nearest_end(bar, [pin(-6000, -5000)]) == VIA_END
    assert nearest_end(bar, [pin(5000, 6000)]) == 2000 - VIA_END
    assert nearest_end(bar, [pin(-6000, -5000), pin(8000, 9000)]) == 2000 - VIA_END
    assert nearest_end(bar, [pin(8000, 9000), pin(-6000, -5000)]) == 2000 - VIA_END


def test_terminal_alone_drops_at_its_middle():
    assert nearest_end(pin(0, 2000), []) == 1000


BAR = pya.Box(0, 0, 760, 20000)


def test_wire_at_the_wide_space_clears_the_bar():
    assert crowding(BAR, "vss", [(pya.Box(760 + WIDE_SPACE, 0, 960 + WIDE_SPACE, 5000), "bt")]) is None
    assert crowding(BAR, "vss", [(pya.Box(-200 - WIDE_SPACE, 0, -WIDE_SPACE, 5000), "bt")]) is None


def test_wire_just_inside_the_wide_space_is_named():
    assert crowding(BAR, "vss", [(pya.Box(755 + WIDE_SPACE, 0, 955 + WIDE_SPACE, 5000), "bt")]) == "bt"
    assert crowding(BAR, "vss", [(pya.Box(-195 - WIDE_SPACE, 0, 5 - WIDE_SPACE, 5000), "ibias")]) == "ibias"


def test_wire_past_the_end_of_the_bar_clears_it():
    assert crowding(BAR, "vss", [(pya.Box(0, 20000 + WIDE_SPACE, 200, 22000), "out")]) is None
    assert crowding(BAR, "vss", [(pya.Box(0, 19995 + WIDE_SPACE, 200, 22000), "out")]) == "out"


def test_wire_of_the_same_net_may_touch_the_bar():
    assert crowding(BAR, "vss", [(pya.Box(700, 0, 900, 5000), "vss")]) is None


def test_first_crowding_wire_is_named_in_either_order():
    wires = [(pya.Box(900, 0, 1100, 5000), "bt"), (pya.Box(-400, 0, -200, 5000), "ibias")]
    assert crowding(BAR, "vss", wires) == "bt"
    assert crowding(BAR, "vss", wires[::-1]) == "ibias"
