import concurrent.futures
import dataclasses

import pytest

from tobpix import bench, netlist
from tobpix.blocks import cluster4, column
from tobpix.checks import az_hold
from tobpix.topology import Topology

LIMIT = az_hold.LIMIT_MV
CORNERS = bench.corners(az_hold.LIMITS)

# The hot corners, where the junctions on PBIAS leak, at the lowest and highest level of G. The
# bias deck puts PBIAS at 0.68 V (sf_hot) and 0.71 V (ss_hot) during auto-zero. No case misses.
RUNS = [("ss_hot", 0.7), ("ss_hot", 1.15), ("sf_hot", 0.7), ("sf_hot", 1.15)]
MISSES = {}


def cases(gain=1.0, **drifts):
    return {corner: {"az_kick_mv": 0.45, "pb_drift_mv": value, "load_gain": gain} for corner, value in drifts.items()}


# judging

@pytest.mark.parametrize("drift", [LIMIT / 0.7 - 1e-4, -(LIMIT / 0.7 - 1e-4)])
def test_drift_just_inside_the_limit_passes(drift):
    verdict = az_hold.judge(cases(0.7, ss_hot=drift))
    assert verdict.passed
    assert verdict.worst == "ss_hot"
    assert verdict.input_mv == pytest.approx(drift * 0.7)


@pytest.mark.parametrize("drift", [LIMIT / 0.7 + 1e-4, -(LIMIT / 0.7 + 1e-4)])
def test_drift_just_past_the_limit_fails(drift):
    verdict = az_hold.judge(cases(0.7, ss_hot=drift))
    assert not verdict.passed
    assert verdict.drift_mv == drift


def test_drift_is_referred_to_the_gate_of_m1():
    # 0.6 mV on PBIAS passes with the gain that the bias deck finds and fails at a gain of 1
    assert az_hold.judge(cases(0.7, ss_hot=0.6)).passed
    assert not az_hold.judge(cases(1.0, ss_hot=0.6)).passed


def test_worst_case_is_picked_in_either_order():
    forward = az_hold.judge(cases(tt=0.01, sf_hot=-0.8, ss_hot=0.3))
    backward = az_hold.judge(cases(ss_hot=0.3, sf_hot=-0.8, tt=0.01))
    assert forward.worst == backward.worst == "sf_hot"
    assert forward.drift_mv == backward.drift_mv == -0.8
    assert not forward.passed and not backward.passed


def test_worst_case_is_picked_on_the_referred_drift():
    # the larger drift has the smaller gain, so the other case is the worse at M1's gate
    first = {"ss_hot": {"pb_drift_mv": 0.6, "load_gain": 0.5}, "sf_hot": {"pb_drift_mv": -0.5, "load_gain": 0.9}}
    second = dict(reversed(list(first.items())))
    for figures in (first, second):
        verdict = az_hold.judge(figures)
        assert verdict.worst == "sf_hot"
        assert verdict.input_mv == pytest.approx(-0.45)
        assert verdict.passed


def test_worst_case_is_picked_when_all_pass():
    assert az_hold.judge(cases(ss_hot=0.2, sf_hot=0.45)).worst == "sf_hot"
    assert az_hold.judge(cases(sf_hot=0.45, ss_hot=0.2)).worst == "sf_hot"


@pytest.mark.parametrize("name", ["pb_drift_mv", "load_gain"])
def test_missing_figure_fails(name):
    figures = cases(ss_hot=0.1, sf_hot=0.1)
    del figures["sf_hot"][name]
    with pytest.raises(bench.BenchError, match=f"sf_hot: {name} is missing"):
        az_hold.judge(figures)


@pytest.mark.parametrize("name", ["pb_drift_mv", "load_gain"])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.1", True])
def test_figure_that_is_not_a_number_fails(name, value):
    figures = cases(ss_hot=0.1)
    figures["ss_hot"][name] = value
    with pytest.raises(bench.BenchError, match="is not a number"):
        az_hold.judge(figures)


@pytest.mark.parametrize("gain", [0.0, -0.7])
def test_gain_that_is_not_positive_fails(gain):
    with pytest.raises(bench.BenchError, match="load_gain = .* is not a positive number"):
        az_hold.judge(cases(gain, ss_hot=0.1))


def test_no_cases_fails():
    with pytest.raises(bench.BenchError, match="no cases"):
        az_hold.judge({})


def test_load_gain_is_the_ratio_of_the_slopes():
    assert az_hold.load_gain({"load_ns": 830.0, "input_ns": 1195.0}) == pytest.approx(0.6946, abs=1e-4)


@pytest.mark.parametrize("figures, message", [
    ({"load_ns": 830.0}, "input_ns is missing"),
    ({"load_ns": 830.0, "input_ns": 0.0}, "input_ns = 0.0 is not a positive number"),
    ({"load_ns": float("nan"), "input_ns": 1195.0}, "load_ns = nan is not a positive number"),
    ({"load_ns": "830", "input_ns": 1195.0}, "load_ns = '830' is not a positive number"),
], ids=["missing", "zero", "nan", "text"])
def test_load_gain_refuses_what_it_cannot_use(figures, message):
    with pytest.raises(bench.BenchError, match=message):
        az_hold.load_gain(figures)


def test_hand_drift_is_current_times_time_over_capacitance():
    # 100 fA on 2 pF for 7.9 ms
    assert az_hold.hand_drift_mv(100.0, 2000.0) == pytest.approx(0.395)


# reading figures

def test_garbled_line_fails():
    output = ("az_kick_mv = 4.56852e-01\npb_kick_mv = 8.02375e-02\naz_drift_mv = -9.05212e-02\n"
              "pb_drift_mv = -5.5l540e-01\n")
    with pytest.raises(bench.BenchError, match="pb_drift_mv = '-5.5l540e-01' is not a number"):
        bench.figures(output, az_hold.FIGURES)


def test_missing_line_fails():
    output = "az_kick_mv = 4.56852e-01\npb_kick_mv = 8.02375e-02\naz_drift_mv = -9.05212e-02\n"
    with pytest.raises(bench.BenchError, match="pb_drift_mv is missing"):
        bench.figures(output, az_hold.FIGURES)


def test_figures_are_read_from_ngspice_print_lines():
    output = "pb_start            =  8.023752e+01\npb_kick_mv = 8.023752e-02\npb_drift_mv = -5.51540e-01\n"
    assert bench.figures(output, ["pb_kick_mv", "pb_drift_mv"]) == {"pb_kick_mv": 0.08023752, "pb_drift_mv": -0.55154}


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
    ('echo "pb_drift_mv = 0.1"\nexit 1\n', "exited with 1"),
    ('echo "Error: measure  pb_stop  find(AT) : out of interval"\necho "pb_drift_mv = 0.1"\n', "out of interval"),
    ('echo "pb_kick_mv = 0.08"\n', "pb_drift_mv is missing"),
], ids=["exit status", "error line", "missing figure"])
def test_failed_run_is_refused(tmp_path, monkeypatch, script, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    with pytest.raises(bench.BenchError, match=message):
        bench.run("* title\n.end\n", tmp_path / "runs", "fake", ["pb_drift_mv"])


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


# the decks

@pytest.fixture(scope="module")
def schematic(sky130):
    lines = netlist.render(cluster4.topology(), sky130) + netlist.render(column.topology(sky130), sky130)
    return lines.splitlines()


def written(schematic, name):
    (line,) = [line for line in schematic if line.startswith(f"X{name} ")]
    return line


def test_hold_deck_holds_both_blocks_devices_as_drawn(schematic):
    deck = az_hold.deck(CORNERS["ss_hot"], az_hold.Case("ss_hot", 1.15, 5.0)).splitlines()
    assert deck[0].startswith("* az_hold")
    assert ".option gmin=1e-18 abstol=1e-18 reltol=1e-6 seed=1" in deck
    for name in az_hold.CLUSTER_DEVICES + az_hold.COLUMN_DEVICES:
        (held,) = [line for line in deck if line.startswith(f"X{name} ")]
        assert held == written(schematic, name)
    # drawn diffusion of the switch pair: 0.42 um by 0.06 + 0.17 + 0.055 um, outline included
    assert "XSAZG PBIAS AZB G VNW sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41" in deck
    assert "XSAZN PBIAS AZ G VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41" in deck
    assert "Vg G 0 1.15" in deck and "Vpbd PBD 0 1.155" in deck


def test_hold_deck_releases_auto_zero_with_the_edge_asked():
    deck = az_hold.deck(CORNERS["tt"], az_hold.Case("tt", edge=100e-9))
    assert "Vaz AZ 0 pwl(0 1.8 5e-05 1.8 5.01e-05 0)" in deck


def test_leak_deck_reads_each_drain_on_pbias(schematic):
    deck = az_hold.leak_deck(CORNERS["ss_hot"], az_hold.Case("ss_hot", 1.0), pbias=1.00008).splitlines()
    assert deck[0].startswith("* az_leak")
    assert written(schematic, "SAZG").replace("XSAZG PBIAS ", "XSAZG PBIAS_SAZG ") in deck
    assert written(schematic, "SAZN").replace("XSAZN PBIAS ", "XSAZN PBIAS_SAZN ") in deck
    for name in ("CPB1", "CAZ1", "SAZ", "M1"):
        assert written(schematic, name) in deck
    assert {"Vsazg PBIAS PBIAS_SAZG 0", "Vsazn PBIAS PBIAS_SAZN 0", "Vaz AZ 0 0", "Vazg AZG 0 0.85",
            "Vpb PBIAS 0 dc 1.00008 ac 1"} <= set(deck)


def test_bias_deck_holds_the_reference_half_and_the_cluster_half(schematic):
    deck = az_hold.bias_deck(CORNERS["tt"]).splitlines()
    names = {line.split()[0][1:] for line in deck if line.startswith("X")}
    reference = {f"{twin}_{k}" for twin in ("M2", "M2C", "ML2", "MLC2") for k in range(1, 5)}
    tail = {f"MNO1_{k}" for k in range(1, 5)}
    bias = {"MNR1", "MNCD", "MPCD", "MCR1", "MCO1_1", "MPR1", "MPR2"}
    assert reference | tail | bias | set(az_hold.GAIN_HALF) <= names
    # nothing on COL, the sample pair or the DDS stage, and not the hold capacitor
    assert not any(name.startswith(("MPO", "MPK", "SS", "SF", "CPCA", "CPB", "OTA")) for name in names)
    for name in names:
        assert written(schematic, name) in deck
    assert "Iiref VDD IREF 1e-07" in deck


def test_device_on_a_net_the_bench_does_not_hold_is_refused(sky130):
    cluster = cluster4.topology()
    moved = [dataclasses.replace(d, nets=dict(d.nets, s="AZX")) if d.name == "SAZ" else d for d in cluster.devices]
    with pytest.raises(bench.BenchError, match="nets it does not hold: AZX"):
        az_hold.deck(CORNERS["tt"], cluster=Topology(cluster.name, cluster.ports, moved))


# running the decks at the hot corners

@pytest.fixture(scope="module")
def hot(tmp_path_factory):
    """Bias, hold and leak runs at ss_hot and sf_hot, at most four at a time."""
    base = tmp_path_factory.mktemp("az_hold")
    with concurrent.futures.ThreadPoolExecutor(az_hold.JOBS) as pool:
        biases = {name: pool.submit(az_hold.measure_bias, CORNERS[name], base) for name in ("ss_hot", "sf_hot")}
        holds = {run: pool.submit(az_hold.measure, CORNERS[run[0]], base, az_hold.Case(*run)) for run in RUNS}
        biases = {name: future.result() for name, future in biases.items()}
        holds = {run: future.result() for run, future in holds.items()}
    return biases, holds, base


@pytest.mark.parametrize("run", [
    pytest.param(run, marks=pytest.mark.xfail(reason=MISSES[run], raises=AssertionError, strict=True))
    if run in MISSES else run
    for run in RUNS
], ids=lambda run: f"{run[0]}-G{run[1]:g}")
def test_hold_at_the_hot_corners(hot, run):
    biases, holds, _ = hot
    figures = dict(holds[run].figures, load_gain=az_hold.load_gain(biases[run[0]].figures))
    verdict = az_hold.judge({run[0]: figures})
    assert verdict.passed, str(verdict)


@pytest.mark.parametrize("corner", ["ss_hot", "sf_hot"])
def test_bias_deck_finds_the_balance_within_the_swept_levels(hot, corner):
    found = hot[0][corner].figures
    # the pair carries about 60 nA a side, so 1 pA is a balance to a few microvolts
    assert abs(found["balance_fa"]) < 1000
    assert min(az_hold.G_LEVELS) - 0.05 <= found["pbias_v"] <= max(az_hold.G_LEVELS)
    # equal currents: the nfet M1 near weak inversion, the pfet ML at W/L 0.5 further up, so below 1
    assert 0.5 < az_hold.load_gain(found) < 1.0


def test_azg_relaxes_towards_vcom(hot):
    found = hot[1][("ss_hot", 0.7)].figures
    assert found["az_kick_mv"] > 0
    assert -found["az_kick_mv"] < found["az_drift_mv"] < 0


def test_pbias_drift_matches_the_junction_leak_by_hand(hot):
    # The net junction current into PBIAS is nearly flat over the microvolts that PBIAS moves, so
    # the drift is I t / C. A missing capacitor or a junction counted twice misses by far more.
    _, holds, base = hot
    run = ("ss_hot", 1.15)
    figures = holds[run].figures
    pbias = run[1] + figures["pb_kick_mv"] / 1000
    leak = az_hold.measure_leak(CORNERS[run[0]], base, az_hold.Case(*run), pbias).figures
    assert leak["sazg_leak_fa"] > 0 > leak["sazn_leak_fa"]
    assert leak["pb_leak_fa"] == pytest.approx(leak["sazg_leak_fa"] + leak["sazn_leak_fa"], abs=0.01)
    # four 15 by 16 um MiM units at 2 fF/um2, and a few femtofarads of the two junctions
    assert leak["pb_cap_ff"] == pytest.approx(4 * 15 * 16 * 2.0, rel=0.05)
    expected = az_hold.hand_drift_mv(leak["pb_leak_fa"], leak["pb_cap_ff"])
    assert figures["pb_drift_mv"] == pytest.approx(expected, rel=0.1)
