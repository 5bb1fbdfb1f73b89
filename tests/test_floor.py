import pytest

from tobpix.blocks import cluster4, floor
from tobpix.primitives.canvas import Canvas, DrawingError
from tobpix.topology import mos


def test_stubs_just_inside_the_spacing_clash():
    # pads 0.32 tall and 0.14 apart: centres under 0.46 um apart meet
    assert floor.clashes([("A", 0, 2, 1.0), ("B", 1, 3, 1.455)])
    assert floor.clashes([("A", 0, 1.0, 1.0), ("B", 1.135, 3, 1.0)])


def test_stubs_just_past_the_spacing_are_clear():
    assert floor.clashes([("A", 0, 2, 1.0), ("B", 1, 3, 1.465)]) == []
    assert floor.clashes([("A", 0, 1.0, 1.0), ("B", 1.145, 3, 1.0)]) == []


def test_clash_is_found_in_either_order():
    forward = floor.clashes([("A", 0, 2, 1.0), ("B", 1, 3, 1.2), ("A", 5, 6, 1.2)])
    backward = floor.clashes([("A", 5, 6, 1.2), ("B", 1, 3, 1.2), ("A", 0, 2, 1.0)])
    assert len(forward) == len(backward) == 1
    assert "A" in forward[0] and "B" in forward[0]


def test_one_net_never_clashes_with_itself():
    assert floor.clashes([("A", 0, 2, 1.0), ("A", 1, 3, 1.0)]) == []


@pytest.mark.parametrize("stub", [("A", float("nan"), 1, 1), ("A", 2, 1, 1), ("A", 0, 1, float("inf"))])
def test_garbled_stub_is_refused(stub):
    with pytest.raises(DrawingError, match="cannot be drawn"):
        floor.clashes([stub, ("B", 0, 1, 5)])


def test_net_without_terminals_has_no_rail(sky130):
    plan = floor.Floor(Canvas(sky130, "empty"))
    with pytest.raises(DrawingError, match="no terminal"):
        plan.assign([["A"]], 0.0)


def plan_of_three(sky130):
    plan = floor.Floor(Canvas(sky130, "tracks"))
    plan.access["A"].append(floor.Access("A", 0, 1.0))
    plan.access["B"].append(floor.Access("B", 0, 3.0))
    plan.access["C"].append(floor.Access("C", 0, 1.5))
    return plan


def test_nets_share_a_track_where_their_spans_part(sky130):
    plan = plan_of_three(sky130)
    # A ends at 1.3 and B starts at 2.7, more than 0.6 apart
    assert plan.assign([["A", "B"], ["C"]], 10.0) == pytest.approx(10.0 + 2 * floor.TRACK)
    assert plan.rails["A"].x == plan.rails["B"].x == 10.0
    assert plan.rails["C"].x == pytest.approx(10.0 + floor.TRACK)


def test_nets_that_meet_on_a_track_are_refused(sky130):
    with pytest.raises(DrawingError, match="A and C meet on track 0"):
        plan_of_three(sky130).assign([["A", "C"], ["B"]], 10.0)


def test_dummy_with_its_drain_on_its_source_has_one_pad(sky130):
    plan = floor.Floor(Canvas(sky130, "dummy"))
    plan.mos(mos("SD", "pmos", "AZG", "AZD", "AZG", "VCOM", 0.42, 0.4), 0.0, 2.0)
    assert [a.y for a in plan.access["AZG"]] == [pytest.approx(2.0 - floor.SOURCE_DROP)]
    assert len(plan.access["AZD"]) == 1


def test_mirrored_device_has_its_drain_left_of_its_gate(sky130):
    device = cluster4.topology().device("SAZ")
    for mirror in (False, True):
        plan = floor.Floor(Canvas(sky130, "switch"))
        plan.mos(device, 0.0, 2.0, mirror=mirror)
        (drain,), (gate,), (source,) = plan.access["AZG"], plan.access["AZB"], plan.access["VCOM"]
        assert (drain.x < gate.x < source.x) == mirror
        assert drain.y < gate.y and source.y < drain.y


def test_only_a_one_finger_device_is_mirrored(sky130):
    with pytest.raises(DrawingError, match="one-finger"):
        floor.Floor(Canvas(sky130, "follower")).mos(cluster4.topology().device("MP1"), 0.0, 2.0, mirror=True)
