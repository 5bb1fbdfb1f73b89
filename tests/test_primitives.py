import pytest

from tobpix import netlist
from tobpix.primitives.cells import PrimitiveError, mim_pair, mirror, pair, switch_row
from tobpix.topology import Topology, TopologyError, embed, mos

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def side_width(topo, side):
    return sum(d.size["w"] for d in topo.devices if d.name.startswith(side))


# counts and ports

def test_pair_has_its_units_and_four_dummies(sky130):
    topo = pair(sky130, "nmos", 4.0, 0.5, units=4)
    assert topo.ports == ["DA", "GA", "DB", "GB", "S", "B"]
    assert len(topo.devices) == 4 + 4 + 4
    assert [d.name for d in topo.devices if d.nets["d"] == "S"] == ["D1", "D2", "D3", "D4"]
    assert all(d.size["w"] == pytest.approx(1.0) for d in topo.devices)


def test_pair_sides_have_equal_width(sky130):
    topo = pair(sky130, "pmos", 2.52, 1.0, units=6)
    assert side_width(topo, "A") == pytest.approx(2.52)
    assert side_width(topo, "B") == pytest.approx(side_width(topo, "A"))


def test_mirror_has_reference_outputs_and_dummies(sky130):
    topo = mirror(sky130, "pmos", 0.5, 2.0, [2, 1, 4], dummies=3)
    assert topo.ports == ["IN", "OUT1", "OUT2", "S", "B"]
    assert len(topo.devices) == 2 + 1 + 4 + 3
    assert len(topo.terminals("OUT2")) == 4
    assert topo.device("R2").nets["g"] == "IN"
    assert topo.device("O2_4").nets == {"d": "OUT2", "g": "IN", "s": "S", "b": "B"}
    assert all(d.size["w"] == 0.5 for d in topo.devices)


@pytest.mark.parametrize("kind, ports, devices", [
    ("n", ["A1", "A2", "A3", "B1", "B2", "B3", "G", "BN"], 3),
    ("p", ["A1", "A2", "A3", "B1", "B2", "B3", "G", "BP"], 3),
    ("cmos", ["A1", "A2", "A3", "B1", "B2", "B3", "G", "GB", "BN", "BP"], 6),
])
def test_switch_row_ports(sky130, kind, ports, devices):
    topo = switch_row(sky130, kind, 3, 0.42, 0.15)
    assert topo.ports == ports
    assert len(topo.devices) == devices


def test_cmos_switch_gates(sky130):
    topo = switch_row(sky130, "cmos", 2, 0.42, 0.15)
    assert topo.device("N2").nets == {"d": "A2", "g": "G", "s": "B2", "b": "BN"}
    assert topo.device("P2").nets == {"d": "A2", "g": "GB", "s": "B2", "b": "BP"}


def test_mim_pair_has_a_ring_of_dummies(sky130):
    topo = mim_pair(sky130, 2.0, 3.0, units=(4, 4))
    assert topo.ports == ["TA", "BA", "TB", "BB", "F"]
    assert len(topo.devices) == 4 + 4 + 16
    assert len(topo.terminals("TA")) == 4
    assert all(d.size == {"width": 2.0, "length": 3.0} for d in topo.devices)


# netlists

@pytest.mark.parametrize("build, subckt, model", [
    (lambda kit: pair(kit, "nmos", 2.0, 0.5), ".subckt tobpix_pair DA GA DB GB S B", NFET),
    (lambda kit: mirror(kit, "pmos", 1.0, 1.0, [1, 2]), ".subckt tobpix_mirror IN OUT1 S B", PFET),
    (lambda kit: switch_row(kit, "n", 2, 0.42, 0.15), ".subckt tobpix_switch_row A1 A2 B1 B2 G BN", NFET),
    (lambda kit: mim_pair(kit, 1.0, 1.0), ".subckt tobpix_mim_pair TA BA TB BB F", MIM),
])
def test_netlist_writes_ports_and_kit_devices(sky130, build, subckt, model):
    text = netlist.render(build(sky130), sky130)
    assert subckt in text.splitlines()
    assert model in text


def test_cmos_switch_netlist_has_both_devices(sky130):
    text = netlist.render(switch_row(sky130, "cmos", 1, 0.42, 0.15), sky130)
    assert NFET in text and PFET in text
    assert ".subckt tobpix_switch_row A1 B1 G GB BN BP" in text.splitlines()


# rule limits

@pytest.mark.parametrize("build, rule", [
    (lambda kit: pair(kit, "nmos", 1.0, 0.14), "poly.1a"),
    (lambda kit: mirror(kit, "nmos", 1.0, 0.14, [1, 1]), "poly.1a"),
    (lambda kit: switch_row(kit, "p", 1, 1.0, 0.14), "poly.1a"),
    (lambda kit: pair(kit, "nmos", 0.8, 0.5, units=2), "difftap.2"),
    (lambda kit: mirror(kit, "pmos", 0.41, 1.0, [1, 1]), "difftap.2"),
    (lambda kit: mim_pair(kit, 0.99, 2.0), "capm.1"),
    (lambda kit: mim_pair(kit, 2.0, 0.99), "capm.1"),
])
def test_size_under_a_rule_names_it(sky130, build, rule):
    with pytest.raises(PrimitiveError, match=rule):
        build(sky130)


def test_rule_message_gives_key_and_limit(sky130):
    with pytest.raises(PrimitiveError, match=r"tobpix_pair: L = 0.14 um is under poly.width \(poly.1a, 0.15 um\)"):
        pair(sky130, "nmos", 1.0, 0.14)
    with pytest.raises(PrimitiveError, match=r"0.4 um is under mos.width \(difftap.2, 0.42 um\)"):
        pair(sky130, "nmos", 0.8, 0.5)


def test_sizes_at_the_limits_build(sky130):
    assert pair(sky130, "nmos", 0.84, 0.15).device("A2").size["w"] == pytest.approx(0.42)
    mirror(sky130, "pmos", 0.42, 0.15, [1, 1])
    switch_row(sky130, "cmos", 1, 0.42, 0.15)
    mim_pair(sky130, 1.0, 1.0)


# bad counts and kinds

@pytest.mark.parametrize("kind", ["x", "N", "nmos"])
def test_unknown_switch_kind(sky130, kind):
    with pytest.raises(PrimitiveError, match=f"unknown switch kind '{kind}'"):
        switch_row(sky130, kind, 1, 0.42, 0.15)


@pytest.mark.parametrize("units", [(10, 9), (9, 10)])
def test_mim_pair_needs_equal_units(sky130, units):
    with pytest.raises(PrimitiveError, match=f"got {units[0]} and {units[1]}"):
        mim_pair(sky130, 1.0, 1.0, units=units)


@pytest.mark.parametrize("units", [3, 0, 2.0])
def test_pair_needs_an_even_count(sky130, units):
    with pytest.raises(PrimitiveError, match="even number of units"):
        pair(sky130, "nmos", 4.0, 0.5, units=units)


@pytest.mark.parametrize("ratio", [0, 1.5])
def test_mirror_ratio_must_be_a_positive_whole_number(sky130, ratio):
    with pytest.raises(PrimitiveError, match="ratio"):
        mirror(sky130, "nmos", 1.0, 1.0, [1, ratio])


def test_mirror_needs_an_output(sky130):
    with pytest.raises(PrimitiveError, match="at least one output"):
        mirror(sky130, "nmos", 1.0, 1.0, [2])


def test_pair_kind_must_be_a_transistor(sky130):
    with pytest.raises(PrimitiveError, match="nmos or pmos"):
        pair(sky130, "mim", 1.0, 1.0)


# embed

def test_embed_renames_devices_and_maps_ports(sky130):
    sub = switch_row(sky130, "cmos", 1, 0.42, 0.15)
    devices = embed(sub, "X1_", {"A1": "IN", "B1": "OUT", "G": "PHI", "GB": "PHIB", "BN": "VSS", "BP": "VDD"})
    assert [d.name for d in devices] == ["X1_N1", "X1_P1"]
    assert devices[1].nets == {"d": "IN", "g": "PHIB", "s": "OUT", "b": "VDD"}


def test_embed_prefixes_nets_that_are_not_ports():
    sub = Topology("cascode", ["D", "S"], [mos("M1", "nmos", "D", "VB", "X", "S", 1.0, 0.5),
                                           mos("M2", "nmos", "X", "VB", "S", "S", 1.0, 0.5)])
    devices = embed(sub, "C_", {"D": "OUT", "S": "VSS"})
    assert devices[0].nets == {"d": "OUT", "g": "C_VB", "s": "C_X", "b": "VSS"}
    assert devices[1].pins == ["C_X", "C_VB", "VSS", "VSS"]


def test_embed_refuses_a_missing_connection(sky130):
    sub = pair(sky130, "nmos", 2.0, 0.5)
    with pytest.raises(TopologyError, match="GB, B"):
        embed(sub, "P_", {"DA": "X", "GA": "Y", "DB": "Z", "S": "T"})


def test_embed_refuses_a_net_that_is_not_a_port(sky130):
    sub = mim_pair(sky130, 1.0, 1.0)
    connections = {port: port for port in sub.ports}
    with pytest.raises(TopologyError, match="no port named CA"):
        embed(sub, "M_", {**connections, "CA": "VSS"})


def test_embedded_sizes_are_copies(sky130):
    sub = mirror(sky130, "nmos", 1.0, 1.0, [1, 1])
    devices = embed(sub, "M_", {port: port for port in sub.ports})
    devices[0].size["w"] = 9.0
    assert sub.device("R1").size["w"] == 1.0
    assert devices[0].size is not sub.devices[0].size
