import concurrent.futures

import pytest

from tobpix import bench, netlist
from tobpix.blocks import cluster4
from tobpix.checks import az_hold

LIMIT = az_hold.DRIFT_LIMIT_MV
CORNERS = bench.corners(az_hold.LIMITS)

# Known misses. AZG relaxes towards VCOM through the p+/N-well junctions of S_AZ and its dummy,
# which at 85 C have a time constant near that of the hold. G = 0.85 V is a pair without offset,
# G = 0.8475 V a pair whose offset is 2.5 mV.
RUNS = {("ss_hot", 0.85), ("sf_hot", 0.85), ("ss_hot", 0.8475), ("sf_hot", 0.8475)}
MISSES = {
    ("ss_hot", 0.85): "az_drift_mv = -0.532 mV at ss_hot against 0.5 mV (kick +0.71 mV relaxing through the switch junctions)",
    ("ss_hot", 0.8475): "az_drift_mv = +1.30 mV at ss_hot with a 2.5 mV pair offset, against 0.5 mV",
    ("sf_hot", 0.8475): "az_drift_mv = +1.36 mV at sf_hot with a 2.5 mV pair offset, against 0.5 mV",
}


def drifts(**values):
    return {corner: {"az_kick_mv": -1.0, "az_drift_mv": value} for corner, value in values.items()}


# judging

@pytest.mark.parametrize("drift", [LIMIT - 1e-4, -(LIMIT - 1e-4)])
def test_drift_just_inside_the_limit_passes(drift):
    verdict = az_hold.judge(drifts(ss_hot=drift))
    assert verdict.passed
    assert verdict.worst == "ss_hot"


@pytest.mark.parametrize("drift", [LIMIT + 1e-4, -(LIMIT + 1e-4)])
def test_drift_just_past_the_limit_fails(drift):
    verdict = az_hold.judge(drifts(ss_hot=drift))
    assert not verdict.passed
    assert verdict.drift_mv == drift


def test_worst_corner_is_picked_in_either_order():
    forward = az_hold.judge(drifts(tt=0.01, sf_hot=-0.7, ss_hot=0.3))
    backward = az_hold.judge(drifts(ss_hot=0.3, sf_hot=-0.7, tt=0.01))
    assert forward.worst == backward.worst == "sf_hot"
    assert forward.drift_mv == backward.drift_mv == -0.7
    assert not forward.passed and not backward.passed


def test_worst_corner_is_picked_when_all_pass():
    assert az_hold.judge(drifts(ss_hot=0.2, sf_hot=0.45)).worst == "sf_hot"
    assert az_hold.judge(drifts(sf_hot=0.45, ss_hot=0.2)).worst == "sf_hot"


def test_missing_figure_fails():
    figures = drifts(ss_hot=0.1)
    figures["sf_hot"] = {"az_kick_mv": -0.8}
    with pytest.raises(bench.BenchError, match="sf_hot: az_drift_mv is missing"):
        az_hold.judge(figures)


@pytest.mark.parametrize("value", [float("nan"), None, "0.1", True])
def test_figure_that_is_not_a_number_fails(value):
    with pytest.raises(bench.BenchError, match="is not a number"):
        az_hold.judge(drifts(ss_hot=value))


def test_no_corners_fails():
    with pytest.raises(bench.BenchError, match="no corners"):
        az_hold.judge({})


# reading figures

def test_garbled_line_fails():
    output = "az_kick_mv = -1.27490e+00\naz_drift_mv = 1.1O37e+00\naz_bias_mv = -1.27490e+00\n"
    with pytest.raises(bench.BenchError, match="az_drift_mv = '1.1O37e\\+00' is not a number"):
        bench.figures(output, az_hold.FIGURES)


def test_missing_line_fails():
    with pytest.raises(bench.BenchError, match="az_drift_mv is missing"):
        bench.figures("az_kick_mv = -1.27490e+00\naz_bias_mv = -1.27490e+00\n", az_hold.FIGURES)


def test_figures_are_read_from_ngspice_print_lines():
    output = "azg_start           =  8.487337e-01\naz_kick_mv = -1.26630e+00\naz_drift_mv = 1.10370e+00\n"
    assert bench.figures(output, ["az_kick_mv", "az_drift_mv"]) == {"az_kick_mv": -1.2663, "az_drift_mv": 1.1037}


# running ngspice

def fake_ngspice(folder, script):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return str(folder)


def test_run_uses_one_thread_in_a_folder_of_its_own(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", 'echo "threads = $OMP_NUM_THREADS"\n'))
    first = bench.run("* title\n.end\n", tmp_path / "runs", "fake", ["threads"])
    second = bench.run("* title\n.end\n", tmp_path / "runs", "fake", ["threads"])
    assert first.figures == {"threads": 1.0}
    assert first.folder != second.folder
    assert "set num_threads=1" in (first.folder / ".spiceinit").read_text()
    assert (first.folder / "bench.spice").read_text() == "* title\n.end\n"


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="ngspice is not on PATH"):
        bench.run("* title\n.end\n", tmp_path / "runs", "fake", ["threads"])


@pytest.mark.parametrize("script, message", [
    ('echo "az_drift_mv = 0.1"\nexit 1\n', "exited with 1"),
    ('echo "Error: measure  azg_stop  find(AT) : out of interval"\necho "az_drift_mv = 0.1"\n', "out of interval"),
    ('echo "az_kick_mv = -1.2"\n', "az_drift_mv is missing"),
], ids=["exit status", "error line", "missing figure"])
def test_failed_run_is_refused(tmp_path, monkeypatch, script, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    with pytest.raises(bench.BenchError, match=message):
        bench.run("* title\n.end\n", tmp_path / "runs", "fake", ["az_drift_mv"])


def test_unset_pdk_root_fails(sky130, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bench.BenchError, match="PDK_ROOT is not set"):
        bench.model_library(sky130, "tt")


def test_unknown_process_fails(sky130):
    with pytest.raises(bench.BenchError, match="unknown process corner 'tf'"):
        bench.model_library(sky130, "tf")


def test_deck_with_default_gmin_is_refused(tmp_path, monkeypatch):
    (tmp_path / "loose.spice.j2").write_text("* loose\n.option abstol=1e-18 seed=1\n.end\n")
    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    with pytest.raises(bench.BenchError, match="gmin"):
        bench.render("loose.spice.j2")


# the deck

def test_deck_holds_the_cluster_devices_as_drawn(sky130):
    deck = az_hold.deck(CORNERS["ss_hot"]).splitlines()
    schematic = netlist.render(cluster4.topology(), sky130).splitlines()
    assert deck[0].startswith("* az_hold")
    assert ".option gmin=1e-18 abstol=1e-18 reltol=1e-6 seed=1" in deck
    for name in az_hold.DEVICES:
        (written,) = [line for line in schematic if line.startswith(f"X{name} ")]
        (held,) = [line for line in deck if line.startswith(f"X{name} ")]
        assert held.startswith(written)
    # drawn diffusion of S_AZ: 0.84 um by 0.06 + 0.17 + 0.055 um, outline included
    assert "XSAZ AZG AZB AZX VCOM sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2394 as=0.2394 pd=2.25 ps=2.25" in deck


@pytest.fixture(scope="module")
def hot(tmp_path_factory):
    """ss_hot and sf_hot, each with and without pair offset, two runs at a time."""
    base = tmp_path_factory.mktemp("az_hold")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = {run: pool.submit(az_hold.measure, CORNERS[run[0]], base, run[1]) for run in sorted(RUNS)}
        return {run: future.result() for run, future in runs.items()}


@pytest.mark.parametrize("run", [
    pytest.param(run, marks=pytest.mark.xfail(reason=MISSES[run], raises=AssertionError, strict=True))
    if run in MISSES else run
    for run in sorted(RUNS)
], ids=lambda run: f"{run[0]}-G{run[1]:g}")
def test_hold_at_the_hot_corners(hot, run):
    verdict = az_hold.judge({run[0]: hot[run].figures})
    assert verdict.passed, str(verdict)


def test_drift_matches_the_junction_leak_by_hand(hot, tmp_path):
    # The node relaxes towards VCOM (and G, both at 0.85 V here) through junctions that are linear at
    # a millivolt, so the drift is bias (1 - exp(-t / tau)) with tau = C bias / I.
    figures = hot[("ss_hot", 0.85)].figures
    leak = az_hold.measure_leak(CORNERS["ss_hot"], figures["az_bias_mv"], tmp_path).figures
    expected = az_hold.relaxed_drift_mv(figures["az_bias_mv"], leak["az_leak_fa"], leak["az_cap_ff"])
    assert figures["az_drift_mv"] == pytest.approx(expected, rel=0.1)
