import json
import os
import pathlib
import re

import pytest

from tobpix import dim, kits, netlist, standin
from tobpix.bench import BenchError
from tobpix.blocks import cluster4, column

ROOT = pathlib.Path(__file__).resolve().parents[1]

# OUT above VREF in mV: the line through dark (10 mV) and 200 fA (210 mV) rises 1 mV a fA
OUT = {"0": 10.0, "1": 27.0, "2": 62.0, "3": 210.0}
RISE = {"0": 0.5, "1": 2.0, "2": 6.0, "3": 30.0}
FRAME = {"bus_pre": 1.1991, "g_pre": 1.02, "bus_w": 1.1991, "vnw_w": 1.2, "vddpix_w": 1.8, "int_start": 0.2425,
         "vrst_w": 0.25, "int_end": 0.2425, "g_end": 1.02, "col_s": 1.2, "col_r": 1.19, "dds_out": 0.15,
         "vref_w": 0.15}


def log(out=None, frames=None, skip=(), extra=""):
    """A run log with the pixel_frame markers and print lines that the dim bench writes."""
    out = dict(OUT, **(out or {}))
    lines = ["Circuit: * stand-in dim at tt"]
    for name in dim.FRAMES:
        if name in skip:
            continue
        values = dict(FRAME, dds_out=FRAME["vref_w"] + out[name] / 1e3, int_end=FRAME["int_start"] + RISE[name] / 1e3)
        values.update((frames or {}).get(name, {}))
        lines.append(f"pixel_frame {name}")
        lines.append(f"bus_w               =  {values['bus_w']} from=  1.592e-03 to=  8.092e-03")
        lines += [f"{key} = {value:.9e}" if isinstance(value, float) else f"{key} = {value}"
                  for key, value in values.items()]
    return "\n".join(lines) + "\n" + extra


def figures(text):
    return dim.figures(dim.frames(text))


def on_line(name, deviation):
    """OUT of a frame that lies `deviation` % off the line through OUT's dark and 200 fA frames."""
    rise = (OUT["3"] - OUT["0"]) * dim.PHOTOCURRENT[name] / dim.PHOTOCURRENT["3"]
    return OUT["0"] + rise * (1 + deviation / 100)


# arithmetic against hand values

def test_figures_of_a_hand_worked_run():
    found = figures(log())
    assert [found[f"out_f{name}_mv"] for name in dim.FRAMES] == pytest.approx([10, 27, 62, 210])
    assert [found[f"int_rise_f{name}_mv"] for name in dim.FRAMES] == pytest.approx([0.5, 2, 6, 30])
    # 20 fA: line at 30 mV, 20 mV above dark, OUT 3 mV under it; 50 fA: line at 60 mV, 50 above, OUT 2 over
    assert found["dev_f1_pct"] == pytest.approx(-15)
    assert found["dev_f2_pct"] == pytest.approx(4)
    assert not dim.met("1", found["dev_f1_pct"])
    assert dim.met("2", found["dev_f2_pct"])


def test_line_ignores_an_offset_of_every_frame():
    shifted = {name: value + 300 for name, value in OUT.items()}
    found = figures(log(out=shifted))
    assert found["dev_f1_pct"] == pytest.approx(-15) and found["dev_f2_pct"] == pytest.approx(4)


@pytest.mark.parametrize("name, deviation, meets", [
    ("2", 4.99, True), ("2", -4.99, True), ("2", 5.01, False), ("2", -5.01, False),
    ("1", 9.99, True), ("1", -9.99, True), ("1", 10.01, False), ("1", -10.01, False),
])
def test_targets_just_either_side(name, deviation, meets):
    found = figures(log(out={name: on_line(name, deviation)}))
    assert found[f"dev_f{name}_pct"] == pytest.approx(deviation, abs=1e-6)
    assert dim.met(name, found[f"dev_f{name}_pct"]) is meets


def test_report_rows_say_met_and_missed():
    found = figures(log())
    outcome = standin.Outcome(standin.Point("tt"), pathlib.Path("runs/tt"), 5.0, found)
    lines = dim.rows(outcome)
    assert [line[1] for line in lines] == list(dim.FRAMES)
    assert lines[1][5:] == ["-15.00", "10", "missed"]
    assert lines[2][5:] == ["+4.00", "5", "met"]
    assert lines[0][5:] == lines[3][5:] == ["", "", ""]


# refused logs

@pytest.mark.parametrize("text, message", [
    (log(skip=("2",)), r"no frame 2 .*sample window"),
    (log(skip=("0", "1", "2", "3")), r"no frame 0, 1, 2, 3"),
    (log().replace("dds_out", "dds_x", 2), r"frame 1: dds_out is missing"),
    (log().replace("int_start = 2.425000000e-01", "int_start = 2.4.25e-01", 1), r"0.int_start = .* is not a number"),
    (log(frames={"3": {"vref_w": "nan"}}), r"3.vref_w = nan is not finite"),
    (log(extra="pixel_frame 4\n"), r"frame 4; the dim bench has 4 frames"),
    (log(extra="pixel_frame 9\n"), r"unknown frame '9'"),
    (log(extra="pixel_frame 2\n"), r"frame 2 appears twice"),
    ("pixel_point d0\n" + log(), r"loop points \(d0\)"),
    (log(out={"3": 10.0}), r"OUT does not rise from the dark frame"),
    (log(frames={"2": {"g_end": 1.79}}), r"G sits at a rail at frame 2"),
], ids=["missing frame", "no frames", "missing reading", "garbled number", "not finite", "frame too many",
        "unknown frame", "frame twice", "loop point", "no slope", "G at a rail"])
def test_log_that_cannot_give_figures_fails(text, message):
    with pytest.raises(BenchError, match=message):
        figures(text)


# the netlisted bench

@pytest.fixture(scope="module")
def deck(bench_netlist):
    return bench_netlist("dim")


def test_deck_holds_four_frames_at_the_dim_currents(deck):
    assert dim.schedule(deck) == pytest.approx([0, 20e-15, 50e-15, 200e-15], abs=1e-21)
    assert len(re.findall(r"^\s*echo pixel_frame \$&k\s*$", deck, re.MULTILINE)) == 1
    dim.check_schedule(deck)


def test_deck_is_the_readout_alone(deck):
    body = standin.bench_body(deck, "dim.spice")
    assert re.search(r"^\.param .*\breadout=1\b", body, re.MULTILINE)
    assert "alter" not in body and "pixel_point" not in body
    assert re.findall(r"^\s*tran .*$", body, re.MULTILINE) == ["tran 20u 33.18m 0 100u"]
    assert "option reltol=2e-5 trtol=140 chgtol=1e-19 method=trap" in body


def test_deck_with_another_schedule_is_refused(deck):
    with pytest.raises(BenchError, match="reads frames at 0, 20, 50, 200, 200 fA"):
        dim.check_schedule(deck.replace("while k < 4", "while k < 5"))
    with pytest.raises(BenchError, match="reads frames at 0, 20, 60, 200 fA"):
        dim.check_schedule(deck.replace("{2*tf+10n} 50f {3*tf} 50f", "{2*tf+10n} 60f {3*tf} 60f"))
    with pytest.raises(BenchError, match="not flat through frame 2"):
        dim.check_schedule(deck.replace("{3*tf} 50f", "{3*tf} 60f"))
    with pytest.raises(BenchError, match="no pwl source Iph1f"):
        dim.check_schedule(deck.replace("Iph1f", "Iph1g"))


# the script, with a fake ngspice

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
"""

CLUSTER = """.subckt tobpix_cluster4 VNW PD1
X1 PD1 VNW sky130_fd_pr__diode_pd2nw_05v5 perim=22 area=28.81
.ends tobpix_cluster4
"""


@pytest.fixture
def project(tmp_path, monkeypatch, deck):
    """The netlisted deck, two corners, and a fake ngspice that prints bin/log.txt with VDDPIX at the corner's."""
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "dim.spice").write_text(deck)
    (tmp_path / "cluster.spice").write_text(CLUSTER)
    (tmp_path / "column.spice").write_text(".subckt tobpix_column A B\n.ends\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text('#!/bin/sh\nvdd=$(sed -n "s/^\\.param vdd=\\([0-9.]*\\)$/\\1/p" "$2")\n'
                                   'sed "s/^vddpix_w = .*/vddpix_w = $vdd/" "$(dirname "$0")/log.txt"\n')
    (tools / "ngspice").chmod(0o755)
    (tools / "log.txt").write_text(log())
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return tmp_path


def arguments(folder, *more):
    return ["--limits", str(folder / "limits.toml"), "--deck", str(folder / "dim.spice"),
            "--netlist", str(folder / "cluster.spice"), "--cell", str(folder / "column.spice"),
            "--out", str(folder / "out"), "--jobs", "2", *more]


def test_missed_target_is_a_figure_not_a_failure(project, capsys):
    assert dim.main(arguments(project)) == 0
    out = capsys.readouterr().out
    assert re.search(r"^tt +1 +20 +27.00 +2.00 +-15.00 +10 +missed$", out, re.MULTILINE)
    assert re.search(r"^ss_hot +2 +50 +62.00 +6.00 +\+4.00 +5 +met$", out, re.MULTILINE)
    report = json.loads((project / "out" / "report.json").read_text())
    assert [run["corner"] for run in report["runs"]] == ["tt", "ss_hot"]
    assert report["runs"][0]["frames"][1]["met"] is False and report["runs"][0]["frames"][2]["met"] is True
    assert "| tt | 1 | 20 |" in (project / "out" / "table.md").read_text()
    run = project / "out" / "runs" / "ss_hot"
    assert "set num_threads=1" in (run / ".spiceinit").read_text()
    text = (run / "dim.spice").read_text()
    assert ".option seed=1" in text and ".temp 85" in text and text.endswith(".param vdd=1.62\n.end\n")


def test_one_corner_only(project, capsys):
    assert dim.main(arguments(project, "--corner", "ss_hot")) == 0
    assert sorted(path.name for path in (project / "out" / "runs").iterdir()) == ["ss_hot"]


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "bin" / "log.txt").write_text(log(skip=("3",))), r"no frame 3"),
    (lambda folder: (folder / "bin" / "log.txt").write_text(log().replace("col_r", "col_x", 1)),
     r"col_r is missing"),
    (lambda folder: (folder / "bin" / "log.txt").write_text(log(frames={"1": {"dds_out": "0.1x"}})),
     r"dds_out = '0.1x' is not a number"),
    (lambda folder: (folder / "bin" / "log.txt").write_text(log(extra="Error: measure dds_out out of interval\n")),
     r"out of interval"),
    (lambda folder: (folder / "bin" / "ngspice").write_text("#!/bin/sh\nexit 1\n"), r"ngspice exited with 1"),
    (lambda folder: (folder / "dim.spice").write_text(
        (folder / "dim.spice").read_text().replace("gmin=1e-18", "gmin=1e-12")), r"gmin at or below 1e-18"),
    (lambda folder: (folder / "dim.spice").unlink(), r"bench deck .* is missing"),
    (lambda folder: (folder / "cluster.spice").unlink(), r"extracted netlist .* is missing"),
    (lambda folder: (folder / "column.spice").unlink(), r"column.spice is missing"),
], ids=["missing frame", "missing reading", "garbled number", "error line", "exit status", "gmin", "missing deck",
        "missing netlist", "missing cell"])
def test_run_that_gives_no_figures_fails(project, capsys, change, message):
    change(project)
    assert dim.main(arguments(project)) == 1
    assert re.search(message, capsys.readouterr().err)


def test_unknown_corner_fails(project, capsys):
    assert dim.main(arguments(project, "--corner", "tt", "--corner", "ff_warm")) == 1
    assert "unknown corner ff_warm" in capsys.readouterr().err


def test_missing_ngspice_fails(project, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(project / "out"))
    assert dim.main(arguments(project)) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


# one real run on the schematic netlists

TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}


def test_int_rise_at_200_fa_matches_the_integration_capacitance(deck, tmp_path):
    # The 200 fA frame integrates from 1.600 ms to the fall of SHS at 8.092 ms, 6.492 ms, so
    # 1.298 fC. On the schematic INT carries the 4 x 4 um MiM (34.4 fF), part of Mp1's gate and
    # two drain junctions, 34.4 to 38.5 fF, so we take 36.5 fF and a 35.6 mV rise. The 25 %
    # allowance holds the frame's charge loss at the reset and the dark frame's own rise, and
    # still refuses half or twice the capacitance.
    sky130 = kits.get("sky130")
    cell = tmp_path / "tobpix_cluster4.spice"
    cell.write_text(standin.stand_in(netlist.render(cluster4.topology(), sky130)))
    readout = tmp_path / "tobpix_column.spice"
    readout.write_text(netlist.render(column.topology(sky130), sky130))
    point = standin.Point("tt")
    text = standin.deck(TT, point, cell, standin.bench_body(deck, "dim.spice"), "dim", [readout])
    outcome = standin.run(point, text, tmp_path / "run", 1.8, None, bench="dim", post=dim.post)
    assert not outcome.error, f"{outcome.error} in {outcome.folder}"

    hand = 1e3 * 200e-15 * 6.492e-3 / 36.5e-15
    assert hand == pytest.approx(35.6, abs=0.05)
    assert outcome.figures["int_rise_f3_mv"] == pytest.approx(hand, rel=0.25)
