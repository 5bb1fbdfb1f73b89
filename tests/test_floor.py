import pytest

from tobpix.blocks import floor
from tobpix.primitives.canvas import DrawingError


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
    from tobpix.primitives.canvas import Canvas

    plan = floor.Floor(Canvas(sky130, "empty"))
    with pytest.raises(DrawingError, match="no terminal"):
        plan.assign(["A"], 0.0)


def test_nets_share_a_track_only_where_their_spans_part(sky130):
    from tobpix.primitives.canvas import Canvas

    plan = floor.Floor(Canvas(sky130, "tracks"))
    plan.access["A"].append(floor.Access("A", 0, 1.0))
    plan.access["B"].append(floor.Access("B", 0, 3.0))
    plan.access["C"].append(floor.Access("C", 0, 1.5))
    plan.assign(["A", "B", "C"], 10.0)
    # A ends at 1.3 and B starts at 2.7, more than 0.6 apart; C overlaps A
    assert plan.rails["A"].x == plan.rails["B"].x == 10.0
    assert plan.rails["C"].x == pytest.approx(10.0 + floor.TRACK)
