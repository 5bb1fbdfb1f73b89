import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_entry_has_its_patch():
    config = (ROOT / "signoff" / "tobpix_sky130.toml").read_text()
    for patch in PATCHES:
        assert f'patch = "tests/faults/{patch.name}"' in config


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_patch_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug:")
    assert shutil.which("patch"), "patch is not installed"
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "fuzz" not in run.stdout and "offset" not in run.stdout


# The starved tail, run on our own stand-in: signoff's pixel runs stop at their operating point
# (review case DR-2), so spec:bus_hold fails there with and without the fault.

@pytest.fixture(scope="module")
def starved_netlist(tmp_path_factory):
    """The column's netlist written by a patched copy of the package."""
    copy = tmp_path_factory.mktemp("starved_tail")
    shutil.copytree(ROOT / "tobpix", copy / "tobpix", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "starved_tail.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    script = ("import sys; from tobpix import kits, netlist; from tobpix.blocks import column; "
              "kit = kits.get('sky130'); sys.stdout.write(netlist.render(column.topology(kit), kit))")
    written = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True,
                             env=dict(os.environ, PYTHONPATH=str(copy)))
    assert written.returncode == 0, written.stderr
    return written.stdout


def test_starved_tail_turns_the_tail_off(starved_netlist):
    tail = [line for line in starved_netlist.splitlines() if line.startswith("XMNO1_")]
    assert len(tail) == 4 and all(line.split()[1:5] == ["TAIL", "VSS", "VSS", "VSS"] for line in tail)


def test_starved_tail_misses_bus_hold_on_the_stand_in(starved_netlist, tmp_path):
    # One tt run of the pixel bench on the schematic cluster with the stand-in photodiode and the
    # patched column. Without the fault bus_hold is -0.83 mV at tt on the extracted cluster; the row
    # allows 30 mV.
    from tobpix import kits, netlist, pixel, standin
    from tobpix.blocks import cluster4

    cell = tmp_path / "tobpix_cluster4.spice"
    cell.write_text(standin.stand_in(netlist.render(cluster4.topology(), kits.get("sky130"))))
    readout = tmp_path / "tobpix_column.spice"
    readout.write_text(starved_netlist)
    deck = ROOT / "build" / "sky130" / "bench" / "pixel.spice"
    body = standin.bench_body(deck.read_text(), str(deck))
    point = standin.Point("tt")
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    rows = pixel.per_sample_rows(ROOT / "signoff" / "tobpix_sky130.limits.toml")
    outcome = standin.run(point, standin.deck(corner, point, cell, body, cells=[readout]), tmp_path / "run", 1.8, rows)
    if outcome.error:
        # BUS drifts above VNW and INT stays put, so the readout has no transfer and refuses the run
        assert re.search("no larger in the 800 fA frame|does not rise|rises no more", outcome.error), outcome.error
        return
    assert abs(outcome.figures["bus_hold_mv"]) > 30
    assert outcome.figures["pass"] == 0
