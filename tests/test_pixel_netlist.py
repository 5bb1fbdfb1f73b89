import re

import pytest

from tobpix.blocks import cluster4
from tobpix.netlist import symbol
from tobpix.topology import Topology, mos

ELEMENTS = """Xdut Vvdd Vvddpix Ivnw Rvnw Ivcom Rvcom Ivrst Rvrst Ivcol Rvcol Iref
XMTB XMT XM2 XM2C XMLC2 XML2 XMNB XMPB XMPN XMNCD XMNC2 XMPCD Iph1 Iph2 Iph3 Iph4 Vint Ioff
Isel1 Rsel1 Isel2 Rsel2 Isel3 Rsel3 Isel4 Rsel4 Irsel Rrsel Irst Rrst Iaz Raz Ipreb Rpreb""".split()


def pins(text):
    return re.findall(r"^B 5 .*\{name=(\S+)", text, re.MULTILINE)


@pytest.fixture(scope="module")
def deck(bench_netlist):
    return bench_netlist("pixel").splitlines()


def test_dut_follows_cluster_ports(deck):
    line = next(line for line in deck if line.startswith("Xdut "))
    nets = ["0" if port == "VSS" else port for port in cluster4.topology().ports]
    assert line.split() == ["Xdut", *nets, cluster4.NAME]


def test_control_block_and_no_models(deck):
    assert deck[0].startswith("*")
    assert deck.index(".endc") > deck.index(".control")
    commands = [line.split()[0].lower() for line in deck if line.startswith(".")]
    assert not {".lib", ".include", ".temp"} & set(commands)
    assert not any(line.lower().startswith(".subckt") for line in deck)


def test_reference_elements_present(deck):
    names = {line.split()[0] for line in deck if line and line[0] not in "*.+"}
    assert set(ELEMENTS) <= names


def test_symbol_pins_follow_port_order():
    devices = [mos("M1", "nmos", "OUT", "IN", "GND", "GND", 1, 1), mos("M2", "pmos", "OUT", "IN", "VDD", "VDD", 1, 1)]
    cell = Topology("inverter", ["VDD", "OUT", "IN", "GND"], devices)
    assert pins(symbol.render(cell)) == cell.ports
    assert pins(symbol.render(cluster4.topology())) == cluster4.topology().ports
