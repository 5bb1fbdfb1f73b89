import os
import pathlib
import re
import subprocess

import pytest

from tobpix import build, kits

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def sky130():
    return kits.get("sky130")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every sky130 block, built once into a folder of the session's own."""
    out = tmp_path_factory.mktemp("build")
    build.build("sky130", out)
    return out / "sky130"


@pytest.fixture(scope="session")
def bench_netlist(built, tmp_path_factory):
    """A bench of benches/ netlisted by xschem against the session's build, once a bench."""
    made = {}

    def netlist(name):
        if name not in made:
            folder = tmp_path_factory.mktemp(f"{name}_bench")
            (folder / ".xschem").mkdir()
            pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
            pdk = os.environ.get("PDK", "sky130A")
            environment = dict(os.environ, HOME=str(folder), PDK_ROOT=pdk_root, PDK=pdk,
                               XSCHEM_USER_LIBRARY_PATH=str(built / "xschem"))
            run = subprocess.run(
                ["xschem", "-n", "-s", "-q", "-x", "--pipe", "--rcfile", f"{pdk_root}/{pdk}/libs.tech/xschem/xschemrc",
                 "--tcl", "set undo_type memory", "-o", str(folder), "-N", f"{name}.spice",
                 str(ROOT / "benches" / f"{name}.sch")],
                env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
            assert run.returncode == 0, run.stdout + run.stderr
            assert not re.search(r"\berror\b", run.stdout + run.stderr, re.IGNORECASE), run.stdout + run.stderr
            made[name] = (folder / f"{name}.spice").read_text()
        return made[name]

    return netlist


@pytest.fixture(scope="session")
def column_bench(bench_netlist):
    return bench_netlist("column")
