import pytest

from tobpix import netlist
from tobpix.blocks import cluster4, column, slice as slice_block
from tobpix.netlist import symbol
from tobpix.topology import Instance


@pytest.fixture(scope="module")
def whole(sky130):
    return slice_block.topology(sky130)


def test_slice_ports_are_the_plans(whole):
    # the plan's ports, with PREB in place of PRE (the precharge line's slow edge, review case EX-1)
    planned = {"VDD", "VDDPIX", "VSS", "VNW", "VCOM", "VRST", "VREF", "IREF", "SEL1", "SEL2", "SEL3", "SEL4",
               "PREB", "AZ", "RST", "RSEL", "SHS", "SHR", "CB", "RSTF", "XFER", "OUT",
               "PD1", "PD2", "PD3", "PD4", "BUS", "INT", "COL"}
    assert set(whole.ports) == planned and len(whole.ports) == len(planned)


def test_cluster_and_column_are_placed_whole(whole):
    placed = {device.name: device for device in whole.devices if isinstance(device, Instance)}
    assert set(placed) == {"CLUSTER", "COLUMN"}
    assert placed["CLUSTER"].cell.name == cluster4.NAME and placed["COLUMN"].cell.name == column.NAME


def test_the_select_complements_are_made_in_the_slice(whole):
    # one inverter a pixel from SELk to the clamp line SELkB, on the cluster's supply
    inverters = {device.name: device for device in whole.devices if not isinstance(device, Instance)}
    assert set(inverters) == {f"MSEL{k}{side}" for k in range(1, 5) for side in "NP"}
    for k in range(1, 5):
        low, high = inverters[f"MSEL{k}N"], inverters[f"MSEL{k}P"]
        assert (low.kind, low.nets) == ("nmos", {"d": f"SEL{k}B", "g": f"SEL{k}", "s": "VSS", "b": "VSS"})
        assert (high.kind, high.nets) == ("pmos", {"d": f"SEL{k}B", "g": f"SEL{k}", "s": "VDDPIX", "b": "VDDPIX"})
    assert all(f"SEL{k}B" in whole.device("CLUSTER").pins for k in range(1, 5))


def test_blocks_share_the_bias_lines_and_the_column_line(whole):
    cluster, dds = whole.device("CLUSTER").cell, whole.device("COLUMN").cell
    assert slice_block.joined(cluster, dds) == ["COL", "NCAS", "PBIAS", "PCAS", "RSEL", "TAIL", "VCOM", "VRST", "VSS"]
    inner = set(whole.nets()) - set(whole.ports)
    assert inner == set(slice_block.INNER) | {f"SEL{k}B" for k in range(1, 5)}
    # the cluster's supply and the column's stay apart, so each can be measured
    assert "VDD" not in cluster.ports and "VDDPIX" not in dds.ports


def test_netlist_holds_each_block_before_the_slice(whole, sky130):
    text = netlist.render(whole, sky130)
    order = [text.index(f".subckt {name} ") for name in ("tobpix_cluster4", "tobpix_ota", "tobpix_column", "tobpix_slice")]
    assert order == sorted(order)
    assert "XCLUSTER " in text and "XCOLUMN " in text


def test_symbol_pins_follow_the_slice_ports(whole):
    pins = [line.split("name=")[1].split()[0] for line in symbol.render(whole).splitlines() if line.startswith("B 5 ")]
    assert pins == whole.ports


def test_build_writes_the_slice(built):
    assert (built / "netlist" / "tobpix_slice.spice").is_file()
    assert (built / "xschem" / "tobpix_slice.sym").is_file()
    assert not (built / "gds" / "tobpix_slice.gds").exists()
