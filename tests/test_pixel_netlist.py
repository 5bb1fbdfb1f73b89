import re

import pytest

from tobpix.blocks import cluster4, slice as slice_block
from tobpix.netlist import symbol
from tobpix.topology import Topology, mos

ELEMENTS = """Xdut Xcol Vvdd Vvddpix Iref Cl Ivnw Rvnw Ivcom Rvcom Ivrst Rvrst Ivref Rvref
Iph1 Iph2 Iph3 Iph4 Iph1f Rbl2 Rbl3 Rbl4 Vint Rhold Ioff Isel1 Rsel1 Isel2 Rsel2 Isel3 Rsel3 Isel4 Rsel4
XMSEL1N XMSEL1P XMSEL2N XMSEL2P XMSEL3N XMSEL3P XMSEL4N XMSEL4P
Ipreb Rpreb Iaz Raz Iazf Irst Rrst Irstr Irsth Crst Irsel Rrsel Ishs Rshs Ishsf Ishr Rshr Ishrf Irstf Rrstf Irstff
Ixfer Rxfer Icb Rcb Vmark Rmark Vread Rread""".split()


def pins(text):
    return re.findall(r"^B 5 .*\{name=(\S+)", text, re.MULTILINE)


@pytest.fixture(scope="module")
def deck(bench_netlist):
    # continuation lines joined, since xschem wraps the long instance lines
    return bench_netlist("pixel").replace("\n+", "").splitlines()


def test_dut_follows_cluster_ports(deck):
    line = next(line for line in deck if line.startswith("Xdut "))
    nets = ["0" if port == "VSS" else port for port in cluster4.topology().ports]
    assert line.split() == ["Xdut", *nets, cluster4.NAME]


def test_bench_joins_the_cluster_and_the_column_as_the_slice_does(deck, sky130):
    whole = slice_block.topology(sky130)
    for name, placed in (("Xdut", "CLUSTER"), ("Xcol", "COLUMN")):
        line = next(line for line in deck if line.startswith(f"{name} "))
        instance = whole.device(placed)
        assert line.split() == [name, *["0" if net == "VSS" else net for net in instance.pins], instance.cell.name]


def test_bench_makes_the_select_complements_as_the_slice_does(deck, sky130):
    whole = slice_block.topology(sky130)
    for device in whole.devices:
        if not device.name.startswith("MSEL"):
            continue
        line = next(line for line in deck if line.startswith(f"X{device.name} ")).split()
        nets = [device.nets[key] for key in ("d", "g", "s", "b")]
        assert line[1:5] == ["0" if net == "VSS" else net for net in nets]
        assert line[5] == {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}[device.kind]
        sizes = dict(word.split("=", 1) for word in line[6:] if word.split("=", 1)[0] in ("W", "L"))
        assert (float(sizes["W"]), float(sizes["L"])) == (device.size["w"], device.size["l"])


def test_nothing_drives_the_column_line_but_the_slice(deck):
    # COL is the follower's and the column's; the loop part's old Norton source on it is gone
    driven = [line.split()[0] for line in deck if line[:1] in "IVR" and "COL" in line.split()[1:3]]
    assert driven == []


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


def test_az_falls_over_azfall_with_forced_steps(deck):
    sources = {line.split()[0]: line for line in deck if line.startswith(("I", "V"))}
    assert any("azfall=1u" in line.split() for line in deck if line.startswith(".param"))
    assert "{50u+azfall}" in sources["Iaz"] and "{azfall}" in sources["Iazf"]
    start = deck.index(sources["Vmark"])
    marks = sources["Vmark"] + " ".join(line for line in deck[start + 1:start + 10] if line.startswith("+"))
    steps = [(int(step), int(count)) for step, count in re.findall(r"\{50u\+azfall\*(\d+)/(\d+)\}", marks)]
    assert [step for step, _ in steps] == list(range(1, len(steps) + 1))
    assert {count for _, count in steps} == {len(steps)}
    assert marks.rstrip().endswith("{tf} 0) r=0")
