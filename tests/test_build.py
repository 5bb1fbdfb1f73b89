import pytest

from tobpix import build, kits, netlist
from tobpix.blocks import cluster4
from tobpix.primitives import devices
from tobpix.primitives.canvas import Canvas, DrawingError


def test_unknown_kit_is_refused_and_writes_nothing(tmp_path):
    with pytest.raises(kits.UnknownKit, match="nokit"):
        build.build("nokit", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_command_line_reports_unknown_kit(tmp_path, capsys):
    assert build.main(["--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_gate_under_least_poly_width_names_the_rule(sky130):
    with pytest.raises(DrawingError, match="poly.1a"):
        devices.mos(Canvas(sky130, "short"), "nmos", 1.0, 0.14, 0, 0)


def test_undrawable_size_leaves_no_file(tmp_path, monkeypatch):
    sizes = dict(cluster4.SIZES, M1=(2.0, 0.1))
    monkeypatch.setattr(cluster4, "topology", lambda: cluster4.__dict__["_topology"](sizes))
    with pytest.raises(DrawingError, match="poly.1a"):
        build.build("sky130", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_photodiode_corner_not_whole_steps_is_refused(sky130):
    with pytest.raises(DrawingError, match="whole number"):
        devices.photodiode(Canvas(sky130, "pd"), 0, 0, 5.5, 0.85, 0.1, 2.0)


def test_anode_in_a_clipped_corner_is_refused(sky130):
    with pytest.raises(DrawingError, match="licon.5"):
        devices.photodiode(Canvas(sky130, "pd"), 0, 0, 5.5, 0.8, 0.1, 0.5)


def test_missing_template_is_refused(sky130):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.render(cluster4.topology(), sky130, template="nothing.spice.j2")
