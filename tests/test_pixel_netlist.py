import os
import pathlib
import re
import subprocess

import pytest

from tobpix.blocks import cluster4
from tobpix.netlist import symbol
from tobpix.topology import Topology, mos

ROOT = pathlib.Path(__file__).resolve().parents[1]
ELEMENTS = """Xdut Vvdd Vvddpix Ivnw Rvnw Ivcom Rvcom Ivrst Rvrst Ivcol Rvcol Iref
XMTB XMT XM2 XM2C XMLC2 XML2 XMNB XMPB XMPN XMNCD XMNC2 XMPCD Iph1 Iph2 Iph3 Iph4 Vint Ioff
Isel1 Rsel1 Isel2 Rsel2 Isel3 Rsel3 Isel4 Rsel4 Irsel Rrsel Irst Rrst Iaz Raz Ipreb Rpreb""".split()


def pins(text):
    return re.findall(r"^B 5 .*\{name=(\S+)", text, re.MULTILINE)


@pytest.fixture(scope="module")
def deck(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    (folder / ".xschem").mkdir()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    environment = dict(os.environ, HOME=str(folder), PDK_ROOT=pdk_root, PDK=pdk,
                       XSCHEM_USER_LIBRARY_PATH=str(built / "xschem"))
    run = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--pipe", "--rcfile", f"{pdk_root}/{pdk}/libs.tech/xschem/xschemrc",
         "--tcl", "set undo_type memory", "-o", str(folder), "-N", "pixel.spice", str(ROOT / "benches" / "pixel.sch")],
        env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"\berror\b", run.stdout + run.stderr, re.IGNORECASE), run.stdout + run.stderr
    return (folder / "pixel.spice").read_text().splitlines()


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
