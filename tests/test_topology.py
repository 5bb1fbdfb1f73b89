import pytest

from tobpix.blocks import cluster4
from tobpix.primitives import devices
from tobpix.primitives.canvas import Canvas, DrawingError
from tobpix.topology import Device, Instance, Topology, TopologyError, mos


def test_unknown_device_kind_is_refused():
    with pytest.raises(TopologyError, match="unknown device kind"):
        Device("R1", "resistor", {"p": "A", "n": "B"}, {})


def test_wrong_terminals_are_refused():
    with pytest.raises(TopologyError, match="terminals d, g, s, b"):
        Device("M1", "nmos", {"d": "A", "g": "B", "s": "C"}, {"w": 1, "l": 1})


def test_repeated_device_names_are_refused():
    device = mos("M1", "nmos", "A", "B", "C", "C", 1, 1)
    with pytest.raises(TopologyError, match="repeat"):
        Topology("cell", ["A"], [device, mos("M1", "nmos", "A", "B", "C", "C", 1, 1)])


def test_port_without_a_device_is_refused():
    with pytest.raises(TopologyError, match="ports with no device: Z"):
        Topology("cell", ["A", "Z"], [mos("M1", "nmos", "A", "B", "C", "C", 1, 1)])


def test_width_under_a_contact_names_the_rule(sky130):
    with pytest.raises(DrawingError, match="licon.5"):
        devices.mos(Canvas(sky130, "narrow"), "pmos", 0.41, 0.5, 0, 0)


def test_mim_under_the_least_width_names_the_rule(sky130):
    with pytest.raises(DrawingError, match="capm.1"):
        devices.mim(Canvas(sky130, "small"), 0, 0, 0.9, 4.0)


def test_fill_factor_without_a_boundary_fails(sky130):
    with pytest.raises(DrawingError, match="no boundary"):
        cluster4.fill_factor(Canvas(sky130, "bare"), cluster4.topology())


def test_cluster_topology_has_every_port_once():
    topo = cluster4.topology()
    assert topo.ports == cluster4.PORTS
    for port in topo.ports:
        assert topo.terminals(port)


def test_instance_must_connect_every_port_of_its_cell():
    cell = Topology("inner", ["A", "B"], [mos("M1", "nmos", "A", "B", "A", "A", 1, 1)])
    with pytest.raises(TopologyError, match="a inner has ports A, B"):
        Instance("X1", cell, {"A": "N1"})
    with pytest.raises(TopologyError, match="a inner has ports A, B"):
        Instance("X1", cell, {"A": "N1", "B": "N2", "C": "N3"})


def test_cells_lists_each_placed_block_once_innermost_first():
    inner = Topology("inner", ["A"], [mos("M1", "nmos", "A", "A", "A", "A", 1, 1)])
    middle = Topology("middle", ["A"], [Instance("X1", inner, {"A": "A"}), Instance("X2", inner, {"A": "A"})])
    outer = Topology("outer", ["A"], [Instance("X1", middle, {"A": "A"}), Instance("X2", inner, {"A": "A"})])
    assert [c.name for c in outer.cells()] == ["inner", "middle"]
    assert outer.terminals("A")[0][1] == "A"
