import re

import pytest

from tobpix import build, netlist
from tobpix.blocks import cluster4, column, ota
from tobpix.primitives.cells import PrimitiveError
from tobpix.topology import Instance

SLICE_SIDE = {"VDD", "VSS", "VCOM", "VRST", "VREF", "IREF", "RSEL", "SHS", "SHR", "CB", "RSTF", "XFER", "COL", "OUT"}
CLUSTER_SIDE = {"TAIL", "PBIAS", "PCAS", "NCAS"}


@pytest.fixture(scope="module")
def topology(sky130):
    return column.topology(sky130)


def test_ports_are_the_slice_and_cluster_lines(topology):
    assert set(topology.ports) == SLICE_SIDE | CLUSTER_SIDE
    assert len(topology.ports) == len(set(topology.ports))


def test_every_logic_input_gets_its_complement_here(topology):
    for signal, complement in column.COMPLEMENTS.items():
        inverter = [d for d, t in topology.terminals(signal) if t == "g" and d.nets["d"] == complement]
        assert sorted(d.kind for d in inverter) == ["nmos", "pmos"]
        assert topology.terminals(complement), f"{complement} drives nothing"


def test_rstf_drives_its_switch_directly(topology):
    switch = [d for d, t in topology.terminals("RSTF") if t == "g"]
    assert [(d.kind, d.nets["d"], d.nets["s"]) for d in switch] == [("nmos", "X", "OUT")]


def test_gain_is_the_unit_ratio(topology):
    # OUT = VREF + C / (2 C_F) (V_s - V_r) with C and C_F built from one unit
    def units(top, bottom):
        return sum(1 for d in topology.devices if d.kind == "mim" and {d.nets["top"], d.nets["bottom"]} == {top, bottom})
    sample, reset, feedback = units("TS", "X"), units("TR", "VREF"), units("X", "F")
    assert sample == reset == column.SIZES["sample_units"]
    assert feedback == 1
    assert sample / (2 * feedback) == pytest.approx(5.5)
    sizes = {(d.size["width"], d.size["length"]) for d in topology.devices
             if d.kind == "mim" and "VSS" not in d.nets.values() and "PBIAS" not in d.nets.values()}
    assert sizes == {column.SIZES["capacitor_unit"]}


def test_bottom_plates_sit_on_the_quiet_side(topology):
    for device in topology.devices:
        if device.kind == "mim" and device.nets["top"] in ("TS", "TR"):
            assert device.nets["bottom"] in ("X", "VREF")
    assert topology.device("CF").nets == {"top": "X", "bottom": "F"}


def test_ota_is_placed_whole(topology, sky130):
    amplifier = topology.device("OTA")
    assert isinstance(amplifier, Instance)
    assert amplifier.nets == {"VDD": "VDD", "VSS": "VSS", "PB": "PB", "INP": "VREF", "INN": "X", "OUT": "OUT"}
    text = netlist.render(topology, sky130)
    assert text.index(".subckt tobpix_ota") < text.index(".subckt tobpix_column")
    assert re.search(r"^XOTA VDD VSS PB VREF X OUT tobpix_ota$", text, re.M)


def test_mirror_units_carry_the_currents(topology):
    def units(drain, kind):
        return sum(1 for d in topology.devices if d.kind == kind and d.nets["d"] == drain and d.nets["g"] in ("IREF", "PB"))
    # 100 nA a unit from IREF = 100 nA: tail 400 nA, column source 500 nA
    assert units("TAIL", "nmos") == 4
    assert units("COL", "pmos") == 5
    cell = topology.device("OTA").cell
    sources = [d for d in cell.devices if d.kind == "pmos" and d.nets["g"] == "PB"]
    assert sum(d.nets["d"] == "OT" for d in sources) == ota.TAIL_UNITS
    assert sum(d.nets["d"] == "OUT" for d in sources) == ota.SOURCE_UNITS


def test_undrawable_switch_names_the_rule_and_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setitem(column.SIZES, "switch", (0.42, 0.1))
    with pytest.raises(PrimitiveError, match=r"poly\.1a"):
        build.build("sky130", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_undrawable_capacitor_fails_the_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(column.SIZES, "capacitor_unit", (0.9, 4.0))
    assert build.main(["--kit", "sky130", "--out", str(tmp_path)]) == 2
    assert "capm.1" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_build_writes_the_column_and_its_primitives(built):
    for name in ("tobpix_column", "tobpix_pair", "tobpix_mirror", "tobpix_switch_row", "tobpix_mim_pair"):
        text = (built / "netlist" / f"{name}.spice").read_text()
        assert f".subckt {name} " in text
    for name in ("tobpix_column", "tobpix_ota"):
        assert (built / "xschem" / f"{name}.sym").is_file()


def test_reference_half_matches_the_cluster_half(topology):
    # the gain stage is a pair split over two blocks: four each of M2, M2C, ML2 and MLC2 in the
    # column against one each of M1, M1C, ML and MLC in the cluster
    cluster = cluster4.topology()
    for mine, twin in (("M2", "M1"), ("M2C", "M1C"), ("ML2", "ML"), ("MLC2", "MLC")):
        units = [d for d in topology.devices if d.name.startswith(f"{mine}_")]
        assert len(units) == column.SIZES["reference_units"]
        theirs = cluster.device(twin)
        for ours in units:
            assert ours.kind == theirs.kind
            assert (ours.size["w"], ours.size["l"]) == (theirs.size["w"], theirs.size["l"])


def test_load_gate_is_held_on_a_capacitor_to_its_diode_level(topology):
    holds = [d for d in topology.devices if d.kind == "mim" and d.nets == {"top": "PBIAS", "bottom": "PBD"}]
    assert len(holds) == column.SIZES["hold_units"]
    # nothing but the hold touches PBIAS in the column; the cluster's switch pair balances its leak
    on_pbias = [d.name for d in topology.devices if d.kind != "instance" and "PBIAS" in d.nets.values()]
    assert sorted(on_pbias) == sorted(d.name for d in holds)
    switches = [d for d in cluster4.topology().devices if "PBIAS" in (d.nets.get("d"), d.nets.get("s"))]
    assert sorted((d.kind, d.nets["b"]) for d in switches) == [("nmos", "VSS"), ("pmos", "VNW")]
