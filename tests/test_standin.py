import json
import math
import os
import pathlib
import re
import tomllib

import pytest

from tobpix import pixel, standin

LIMITS = """
kind = "analog"
kit = "sky130"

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
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "bias"
figure = "pixel.pd_bias_mv"
min = -30
max = 30

[[spec]]
name = "bias_mismatch"
figure = "pixel.pd_bias_mv"
samples = 3
statistic = "3sigma"
min = -30
max = 30

[[spec]]
name = "efficiency_mismatch"
figure = "pixel.inj_eff"
samples = 3
min = 0.95

[[spec]]
name = "bias_low_vdd"
figure = "pixel.pd_bias_mv"
samples = 3
statistic = "3sigma"
at = {vdd = 1.62}
corners = ["tt"]
min = -30
max = 30

[[spec]]
name = "efficiency_low_vdd"
figure = "pixel.inj_eff"
samples = 3
at = {vdd = 1.62}
corners = ["tt"]
min = 0.95

[[spec]]
name = "leak"
figure = "pixel.leak_pct"
corners = ["ss_hot"]
max = 1
stretch = true

[[spec]]
name = "hold"
figure = "pixel.bus_hold_mv"
max = 30

[[spec]]
name = "pitch"
figure = "tobpix_cluster4.width_um"
max = 10
"""

NETLIST = """* cluster, extracted by Magic
.subckt tobpix_cluster4 VDDPIX VSS VNW PD1 PD2 BUS
* sky130_fd_pr__diode_pd2nw_05v5 in a comment stays as it is
X0 BUS SEL1 PD1 VNW sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X1 PD1 VNW sky130_fd_pr__diode_pd2nw_05v5 perim=22 area=28.81
X2 PD2 VNW
+ sky130_fd_pr__diode_pd2nw_05v5 perim=22
+ area=28.81
X3 azg BUS sky130_fd_pr__cap_mim_m3_1 l=5.6 w=9
D4 PD2 VNW sky130_fd_pr__diode_pd2nw_05v5 area=1
Cw0 BUS VNW 5.79e-15
.ends tobpix_cluster4
"""

DECK = """** pixel bench
.param vdd=1.8 vnw=1.2
Xdut VDDPIX 0 VNW PD1 PD2 BUS tobpix_cluster4
Vvddpix VDDPIX 0 {vdd}
.option gmin=1e-18 abstol=1e-18 reltol=1e-4
.control
tran 2u 8.08m
.endc
.end
"""


PROJECT = """
include = "limits.toml"

[[spec]]
name = "m1_vds"
figure = "pixel.m1_vds_mv"
unit = "mV"
about = "least drain-source voltage of M1"
min = 150

[[spec]]
name = "bias_hot"
figure = "pixel.pd_bias_mv"
unit = "mV"
about = "photodiode bias at the hot corner"
corners = ["ss_hot"]
reason = "the hot corner's budget"
min = -0.5
max = 0.5
stretch = true

[[spec]]
name = "efficiency_spread"
figure = "pixel.inj_eff"
samples = 2
statistic = "sigma"
max = 0.01

[[spec]]
name = "col_gain"
figure = "column.dds_gain"
cell = "tobpix_column"
min = 5.39
max = 5.61
"""

CORNERS = {corner["name"]: corner for corner in tomllib.loads(LIMITS)["corner"]}


def plan(folder, **options):
    (folder / "limits.toml").write_text(LIMITS)
    corners, specs = standin.read_limits(folder / "limits.toml")
    return standin.plan(corners, specs, built={"pd_bias_mv", "inj_eff", "leak_pct"}, **options)


def by_name(rows):
    return {row.name: row for row in rows}


def plan_own(folder, text=PROJECT, **options):
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "project.toml").write_text(text)
    corners, specs = standin.read_limits(folder / "limits.toml")
    own = standin.read_project(folder / "project.toml")
    return standin.plan(corners, specs, built={"pd_bias_mv", "inj_eff", "leak_pct", "m1_vds_mv"}, own=own, **options)


# planning

def test_points_shared_by_rows_run_once(tmp_path):
    rows, points = plan(tmp_path)
    assert len(points) == len(set(points)) == 3 + 3 + 3
    rows = by_name(rows)
    assert rows["bias_mismatch"].groups == rows["efficiency_mismatch"].groups
    assert rows["bias_low_vdd"].groups == rows["efficiency_low_vdd"].groups
    assert rows["leak"].groups == [[standin.Point("ss_hot")]]


def test_rows_take_their_corners_conditions_and_samples(tmp_path):
    rows = by_name(plan(tmp_path)[0])
    assert [group[0].corner for group in rows["bias"].groups] == ["tt", "ss_hot", "ff_cold"]
    assert rows["bias_mismatch"].groups == [[standin.Point("tt", (), seed) for seed in (1, 2, 3)]]
    assert rows["bias_low_vdd"].groups == [[standin.Point("tt", (("vdd", 1.62),), seed) for seed in (1, 2, 3)]]


SUPPLY_ROWS = [
    {"name": "bias_mismatch", "figure": "pixel.pd_bias_mv", "samples": 2, "statistic": "3sigma", "min": -30,
     "max": 30, "corners": ["ss_hot", "tt"]},
    {"name": "bias_low_vdd", "figure": "pixel.pd_bias_mv", "samples": 2, "statistic": "3sigma", "min": -30,
     "max": 30, "corners": ["ss_hot", "tt"], "at": {"vdd": 1.62}},
]


@pytest.mark.parametrize("rows", [SUPPLY_ROWS, SUPPLY_ROWS[::-1]], ids=["own first", "setting first"])
def test_a_setting_equal_to_the_corners_own_runs_once(rows):
    rows, points = standin.plan(CORNERS, rows, built={"pd_bias_mv"})
    own = [standin.Point("ss_hot", (), seed) for seed in (1, 2)]
    assert [point for point in points if point.corner == "ss_hot"] == own
    rows = by_name(rows)
    assert own in rows["bias_mismatch"].groups and own in rows["bias_low_vdd"].groups


def test_a_setting_that_differs_from_the_corners_own_runs_apart():
    rows, points = standin.plan(CORNERS, SUPPLY_ROWS, built={"pd_bias_mv"})
    typical = [point for point in points if point.corner == "tt"]
    assert typical == sorted([standin.Point("tt", (), seed) for seed in (1, 2)]
                             + [standin.Point("tt", (("vdd", 1.62),), seed) for seed in (1, 2)])
    groups = by_name(rows)["bias_low_vdd"].groups
    assert [standin.Point("tt", (("vdd", 1.62),), seed) for seed in (1, 2)] in groups


def test_rows_without_a_figure_yet_cause_no_run(tmp_path):
    rows = by_name(plan(tmp_path)[0])
    assert rows["hold"].state == "not built yet" and not rows["hold"].groups
    assert rows["pitch"].state == "not on the pixel bench" and not rows["pitch"].groups


def test_corner_and_sample_restriction(tmp_path):
    rows, points = plan(tmp_path, only=["ss_hot"], samples=2)
    assert points == [standin.Point("ss_hot")]
    assert by_name(rows)["bias_mismatch"].state == "left out by --corner"
    rows, points = plan(tmp_path, only=["tt"], samples=2)
    assert max(point.seed for point in points) == 2


def test_the_post_gives_the_figures_the_rows_read():
    assert {"pd_bias_mv", "inj_eff", "leak_pct", "supply_ua", "bus_hold_mv", "dds_nonlin_pct", "dds_swing_v",
            "dds_dark_mv", "pass"} <= standin.built_figures()


# the project's own rows

def test_own_rows_are_planned_like_the_locked_ones(tmp_path):
    rows = by_name(plan_own(tmp_path)[0])
    assert [row.source for row in rows.values()] == ["locked"] * 8 + ["own"] * 4
    assert [group[0].corner for group in rows["m1_vds"].groups] == ["tt", "ss_hot", "ff_cold"]
    assert rows["bias_hot"].groups == [[standin.Point("ss_hot")]] and rows["bias_hot"].stretch
    assert rows["efficiency_spread"].groups == [[standin.Point("tt", (), seed) for seed in (1, 2)]]
    assert rows["col_gain"].state == "not on the pixel bench" and not rows["col_gain"].groups


def test_own_rows_share_the_points_of_the_locked_ones(tmp_path):
    assert plan_own(tmp_path)[1] == plan(tmp_path)[1]


def test_own_rows_follow_the_corner_restriction(tmp_path):
    rows, points = plan_own(tmp_path, only=["tt"])
    rows = by_name(rows)
    assert rows["bias_hot"].state == "left out by --corner"
    assert rows["m1_vds"].groups == [[standin.Point("tt")]]


BAD_ROWS = [
    ('[[spec]]\nfigure = "pixel.m1_vds_mv"\nmin = 150\n', "spec row number 1 lacks name"),
    ('[[spec]]\nname = "m1_vds"\nmin = 150\n', "spec row m1_vds lacks figure"),
    ('[[spec]]\nname = "m1_vds"\nfigure = "pixel.m1_vds_mv"\ncorners = ["nokit_corner"]\nmin = 150\n',
     "own row m1_vds names unknown corner nokit_corner"),
    ('[[spec]]\nname = "m1_vds"\nfigure = "pixel.m1_vds_mv"\ncorners = "tt"\nmin = 150\n',
     "own row m1_vds: corners must be a list"),
    ('[[spec]]\nname = "spread"\nfigure = "pixel.inj_eff"\nsamples = 2\nstatistic = "2sigma"\nmax = 1\n',
     "own row spread: unknown statistic '2sigma'"),
    ('[[spec]]\nname = "spread"\nfigure = "column.dds_gain"\nsamples = 2\nstatistic = "2sigma"\nmax = 1\n',
     "own row spread: unknown statistic '2sigma'"),
    ('[[spec]]\nname = "spread"\nfigure = "pixel.inj_eff"\nsamples = "forty"\nstatistic = "sigma"\nmax = 1\n',
     "own row spread: samples must be a whole number"),
    ('[[spec]]\nname = "m1_vds"\nfigure = "pixel.m1_vds_mv"\n', "own row m1_vds has neither min nor max"),
    ('[[spec]]\nname = "bias"\nfigure = "pixel.pd_bias_mv"\nmax = 1\n', "row bias is named twice"),
    ('spec = "m1_vds"\n', "cannot be read: its spec rows must be"),
]


@pytest.mark.parametrize("text, message", BAD_ROWS,
                         ids=["no name", "no figure", "unknown corner", "corners not a list", "unknown statistic",
                              "unknown statistic off the bench", "garbled samples", "no limit", "named twice",
                              "spec not a table"])
def test_a_garbled_own_row_fails(tmp_path, text, message):
    with pytest.raises(standin.StandinError, match=re.escape(message)):
        plan_own(tmp_path, text)


def test_a_project_file_without_rows_adds_none(tmp_path):
    rows, points = plan_own(tmp_path, 'include = "limits.toml"\n')
    assert [row.source for row in rows] == ["locked"] * 8
    assert points == plan(tmp_path)[1]


# stand-in netlist

def test_every_photodiode_and_nothing_else_gets_rs_int():
    lines = standin.stand_in(NETLIST).splitlines()
    changed = [line for line, old in zip(lines, NETLIST.splitlines()) if line != old]
    assert len(lines) == len(NETLIST.splitlines())
    assert changed == ["X1 PD1 VNW sky130_fd_pr__diode_pd2nw_05v5 perim=22 area=28.81 rs_int=0",
                       "+ area=28.81 rs_int=0"]


def test_netlist_without_a_photodiode_is_refused():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("X1", "X2", "+")))
    with pytest.raises(standin.StandinError, match="no instance of sky130_fd_pr__diode_pd2nw_05v5"):
        standin.stand_in(text)


# header

def kit_library():
    return os.path.join(os.environ["PDK_ROOT"], standin.LIBRARY)


def section_cards(name):
    """The kit section's cards as ngspice would read them through a .lib line, includes with whole paths."""
    library = pathlib.Path(kit_library())
    text = re.search(rf"^\.lib {name}\s*$(.*?)^\.endl", library.read_text(), re.MULTILINE | re.DOTALL).group(1)
    cards = []
    for line in text.splitlines():
        if line.startswith(".include "):
            cards.append(f".include {library.parent / line.split()[1]}")
        elif line.startswith("."):
            cards.append(line.strip())
    return cards


def test_header_of_a_plain_corner():
    lines = standin.header(CORNERS["tt"], standin.Point("tt"), "/runs/cluster.spice")
    assert lines == section_cards("tt") + [".option seed=1", ".temp 27", ".include /runs/cluster.spice"]
    assert not any(line.startswith(".lib") for line in lines)


def test_header_of_a_mismatch_sample():
    lines = standin.header(CORNERS["tt"], standin.Point("tt", (("vdd", 1.62),), 7), "/runs/cluster.spice")
    assert lines == section_cards("tt_mm") + [".option seed=7", ".temp 27", ".include /runs/cluster.spice"]
    assert ".param MC_MM_SWITCH=1" in lines
    deck = standin.deck(CORNERS["tt"], standin.Point("tt", (("vdd", 1.62),), 7), "/runs/cluster.spice",
                        standin.bench_body(DECK))
    assert deck.splitlines()[-2:] == [".param vdd=1.62", ".end"]


def test_header_of_a_passive_corner_swaps_resistors_and_capacitors():
    lines = standin.header(CORNERS["ss_hot"], standin.Point("ss_hot"), "/runs/cluster.spice")
    includes = [line.split()[1] for line in lines if line.startswith(".include ")][:-1]
    assert all(os.path.isfile(path) for path in includes)
    assert any(path.endswith("continuous/parameters_fet_ss.spice") for path in includes)
    assert any(path.endswith("continuous/parameters_res_high.spice") for path in includes)
    assert any(path.endswith("continuous/parameters_cap_high.spice") for path in includes)
    assert any(path.endswith("rescap/res_high__cap_high.spice") for path in includes)
    assert not any("_nom" in path or "typical" in path for path in includes)
    assert lines[-3:] == [".option seed=1", ".temp 85", ".include /runs/cluster.spice"]


@pytest.mark.parametrize("line", [".lib /kit/models.lib tt", ".include other.spice", ".temp 85"])
def test_deck_with_its_own_models_or_temperature_is_refused(line):
    with pytest.raises(standin.StandinError, match="has its own"):
        standin.bench_body(DECK.replace(".option", f"{line}\n.option"))


# statistics

def row(low=None, high=None, statistic="", groups=()):
    return standin.Row("row", "pixel.pd_bias_mv", low, high, "mV", statistic, groups=list(groups))


def plain(*corners):
    return [[standin.Point(corner)] for corner in corners]


def judged(limits, values, statistic=""):
    points = [standin.Point("tt", (), seed) for seed in range(1, len(values) + 1)]
    verdict = standin.judge(row(*limits, statistic, [points]), dict(zip(points, values)))
    return verdict


@pytest.mark.parametrize("limits, inside, outside", [
    ((-30, 30), 29.999, 30.001), ((-30, 30), -29.999, -30.001), ((0.95, None), 0.95, 0.9499), ((None, 1), 1.0, 1.0001),
])
def test_just_past_each_limit(limits, inside, outside):
    assert judged(limits, [inside])["within"]
    assert not judged(limits, [outside])["within"]


def test_three_sigma_just_past_a_limit():
    # two samples at -a and +a: mean 0, sigma a * sqrt(2), so a = 10 / sqrt(2) puts the ends at -30 and +30
    edge = 10 / math.sqrt(2)
    assert judged((-30, 30), [-0.9999 * edge, 0.9999 * edge], "3sigma")["within"]
    assert not judged((-30, 30), [-1.0001 * edge, 1.0001 * edge], "3sigma")["within"]
    assert not judged((-30, None), [-1.0001 * edge, 1.0001 * edge], "3sigma")["within"]
    assert not judged((None, 30), [-1.0001 * edge, 1.0001 * edge], "3sigma")["within"]


@pytest.mark.parametrize("limits, values, expected", [
    ((-30, 30), [-29, 12], -29), ((0.95, None), [0.97, 0.96], 0.96), ((None, 1), [0.2, 0.5], 0.5),
    ((0.95, 1.05), [1.04, 0.97], 1.04),
])
def test_worst_is_picked_in_either_order(limits, values, expected):
    forward, backward = judged(limits, values), judged(limits, values[::-1])
    assert forward["numbers"] == backward["numbers"] == {"value": expected}


def test_worst_corner_is_named_in_either_order():
    points = plain("tt", "ss_hot")
    forward = standin.judge(row(-30, 30, "", points), {points[0][0]: 3.0, points[1][0]: -21.0})
    backward = standin.judge(row(-30, 30, "", points[::-1]), {points[0][0]: 3.0, points[1][0]: -21.0})
    assert forward["where"] == backward["where"] == "ss_hot (worst of 2)"
    assert forward["numbers"] == backward["numbers"] == {"value": -21.0}


def test_worst_sample_is_named():
    verdict = judged((0.95, None), [0.99, 0.94, 0.97])
    assert verdict["where"] == "tt, 3 samples, worst seed 2"
    assert verdict["numbers"] == {"value": 0.94} and not verdict["within"]


def test_statistics_worked_by_hand():
    # 1, 2, 3, 4: mean 2.5, sample sigma sqrt(5/3) = 1.2910
    numbers, text, extra = standin.summary("3sigma", [1, 2, 3, 4])
    assert extra["mean"] == 2.5
    assert extra["sigma"] == pytest.approx(1.290994, abs=1e-6)
    assert numbers == pytest.approx([-1.372983, 6.372983], abs=1e-6)
    assert text == "mean 2.5, sigma 1.291, -1.373/6.373"
    assert standin.summary("sigma", [1, 2, 3, 4])[0] == pytest.approx([1.290994], abs=1e-6)
    assert standin.summary("mean", [0, 1, 1, 1])[0] == [0.75]
    assert standin.summary("sigma/mean", [-1, -2, -3, -4])[0] == pytest.approx([1.290994 / 2.5], abs=1e-6)


# refusals and runs

def log(g=0.9, vddpix=1.8):
    lines = []
    for point in pixel.POINTS:
        lines.append(f"pixel_point {point}")
        values = dict.fromkeys(pixel.MEASURES, 0.0) | {"bus_s": 1.2, "bus_e": 1.2, "vnw": 1.2, "vddpix": vddpix,
                                                      "g_s": g, "g_e": g, "n1_s": 0.5, "n1_e": 0.5}
        if pixel.PHOTOCURRENT[point]:
            values.update(int_s=pixel.PHOTOCURRENT[point], int_e=pixel.PHOTOCURRENT[point],
                          int_p=pixel.PHOTOCURRENT[point])
        lines += [f"{name} = {value:e}" for name, value in values.items()]
    for frame in pixel.FRAMES:
        lines.append(f"pixel_frame {frame}")
        level = 0.1 * int(frame)
        values = dict.fromkeys(pixel.FRAME_MEASURES, 0.0) | {
            "bus_pre": 1.2, "bus_w": 1.2, "vnw_w": 1.2, "vddpix_w": vddpix, "g_pre": g, "g_end": g, "int_start": 0.25,
            "vrst_w": 0.25, "int_end": 0.25 + level / 5, "col_s": 1.2 + level / 5, "col_r": 1.2, "dds_out": 0.15 + level,
            "vref_w": 0.15}
        lines += [f"{name} = {value:e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


SMALL = LIMITS[:LIMITS.index("[[corner]]\nname = \"ss_hot\"")] + """[[spec]]
name = "bias"
figure = "pixel.pd_bias_mv"
min = -30
max = 30
"""


# the first row of PROJECT alone; the fake log gives m1_vds_mv = 1e3 * (n1 - tail) = 500 mV
SMALL_PROJECT = PROJECT[:PROJECT.index("[[spec]]", PROJECT.index("min = 150"))].rstrip() + "\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """One locked row and one own row at tt, a deck, a netlist, and a fake ngspice that prints bin/log.txt."""
    (tmp_path / "limits.toml").write_text(SMALL)
    (tmp_path / "project.toml").write_text(SMALL_PROJECT)
    (tmp_path / "pixel.spice").write_text(DECK)
    (tmp_path / "cluster.spice").write_text(NETLIST)
    (tmp_path / "column.spice").write_text(".subckt tobpix_column A B\n.ends\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text('#!/bin/sh\ncat "$(dirname "$0")/log.txt"\n')
    (tools / "ngspice").chmod(0o755)
    (tools / "log.txt").write_text(log())
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return tmp_path


def arguments(folder, *more):
    return ["--limits", str(folder / "limits.toml"), "--project", str(folder / "project.toml"),
            "--deck", str(folder / "pixel.spice"),
            "--netlist", str(folder / "cluster.spice"), "--cell", str(folder / "column.spice"),
            "--out", str(folder / "out"), "--jobs", "1", *more]


def test_fake_run_reports_a_stand_in(project, capsys):
    assert standin.main(arguments(project)) == 0
    out = capsys.readouterr().out
    assert "Stand-in figures, not signoff's" in out and "within" in out
    report = json.loads((project / "out" / "report.json").read_text())
    assert report["rows"][0]["value"] == "0" and report["rows"][0]["verdict"] == "within"
    assert "Stand-in figures" in (project / "out" / "table.md").read_text()
    run = project / "out" / "runs" / "tt"
    assert "set num_threads=1" in (run / ".spiceinit").read_text()
    deck = (run / "pixel.spice").read_text()
    assert deck.endswith(".param vdd=1.8\n.end\n")
    assert f".include {(project / 'column.spice').resolve()}" in deck
    assert "rs_int=0" in (project / "out" / "cluster.standin.spice").read_text()


def test_figure_outside_its_limits_does_not_fail_the_run(project, capsys):
    text = log().replace("bus_s = 1.200000e+00", "bus_s = 1.250000e+00")
    (project / "bin" / "log.txt").write_text(text)
    assert standin.main(arguments(project)) == 0
    assert "outside" in capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "limits.toml").write_text("[[corner]\nname = "), "cannot be read"),
    (lambda folder: (folder / "pixel.spice").unlink(), "bench deck .* is missing"),
    (lambda folder: (folder / "cluster.spice").unlink(), "extracted netlist .* is missing"),
    (lambda folder: (folder / "column.spice").unlink(), "schematic netlist .*column.spice is missing"),
    (lambda folder: (folder / "bin" / "log.txt").write_text(log()[:log().index("pixel_frame 3")]),
     "no frame 3, 4, 5 .*sample window"),
    (lambda folder: (folder / "bin" / "ngspice").write_text("#!/bin/sh\necho 'bus_s = 1.2'\nexit 1\n"),
     "ngspice exited with 1"),
    (lambda folder: (folder / "bin" / "ngspice").write_text(
        "#!/bin/sh\ncat \"$(dirname \"$0\")/log.txt\"\necho 'Error: measure  bus_s  (AVG) : out of interval'\n"),
     "out of interval"),
    (lambda folder: (folder / "bin" / "ngspice").write_text(
        "#!/bin/sh\ncat \"$(dirname \"$0\")/log.txt\"\necho ' meas tran bus_s avg v(BUS) from=1.48m to=1.58m failed!'\n"
    ),
     "meas tran bus_s .* failed"),
    (lambda folder: (folder / "bin" / "log.txt").write_text(log(g=1.79)), "G sits at a rail"),
    (lambda folder: (folder / "bin" / "log.txt").write_text(log().replace("int_e", "int_x", 1)), "int_e is missing"),
    (lambda folder: (folder / "bin" / "log.txt").write_text(log(vddpix=1.62)), "not the 1.8 V asked for"),
], ids=["garbled limits", "missing deck", "missing netlist", "missing cell", "short readout", "exit status", "error line", "failed measure",
        "G at a rail", "garbled log", "supply not overridden"])
def test_a_run_that_cannot_run_fails(project, capsys, change, message):
    change(project)
    assert standin.main(arguments(project)) == 1
    error = capsys.readouterr().err
    assert "run folder" in error
    assert re.search(message, error)


def test_unknown_corner_fails(project, capsys):
    assert standin.main(arguments(project, "--corner", "nokit_corner")) == 1
    assert "unknown corner nokit_corner" in capsys.readouterr().err


def test_missing_ngspice_fails(project, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(project / "out"))
    assert standin.main(arguments(project)) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_time_out_fails(project, capsys):
    (project / "bin" / "ngspice").write_text("#!/bin/sh\nexec sleep 5\n")
    assert standin.main(arguments(project, "--timeout", "0.5")) == 1
    assert "time-out of 0.5 s" in capsys.readouterr().err


def test_operating_point_from_a_transient_op_is_marked_not_failed(project, capsys):
    warnings = ["Warning: Dynamic gmin stepping failed", "Warning: source stepping failed",
                "Note: Transient op finished successfully"]
    (project / "bin" / "log.txt").write_text("\n".join(warnings) + "\n" + log())
    assert standin.main(arguments(project)) == 0
    out = capsys.readouterr().out
    assert "within [op]" in out and "transient op, after gmin and source stepping failed, in tt." in out


def test_rows_over_samples_are_shown_at_each_corner_in_either_order():
    groups = [[standin.Point(corner, (), seed) for seed in (1, 2)] for corner in ("tt", "ss_hot")]
    values = {groups[0][0]: 0.97, groups[0][1]: 0.96, groups[1][0]: 0.96, groups[1][1]: 0.9499}
    outcomes = {point: standin.Outcome(point, None, 0.0, figures={"inj_eff": value}) for point, value in values.items()}
    for order in (groups, groups[::-1]):
        sampled = standin.Row("inj_eff_mismatch", "pixel.inj_eff", 0.95, groups=list(order))
        entries = {entry["where"].split(",")[0]: entry for entry in standin.by_corner([sampled], outcomes)}
        assert entries["tt"]["value"] == "0.96" and entries["tt"]["verdict"] == "within"
        assert entries["ss_hot"]["value"] == "0.9499" and entries["ss_hot"]["verdict"] == "outside"
        (whole,) = standin.verdicts([sampled], outcomes)
        assert whole["verdict"] == "outside" and whole["where"].startswith("ss_hot")


def test_rows_without_samples_are_not_shown_by_corner():
    points = plain("tt", "ss_hot")
    outcomes = {group[0]: standin.Outcome(group[0], None, 0.0, figures={"pd_bias_mv": 1.0}) for group in points}
    assert standin.by_corner([row(-30, 30, "", points)], outcomes) == []


def test_a_corner_whose_runs_failed_shows_no_figure():
    groups = [[standin.Point(corner, (), seed) for seed in (1, 2)] for corner in ("tt", "ss_hot")]
    outcomes = {point: standin.Outcome(point, None, 0.0, figures={"inj_eff": 0.97}) for group in groups for point in group}
    outcomes[groups[1][1]] = standin.Outcome(groups[1][1], None, 0.0, error="ngspice exited with 1")
    sampled = standin.Row("inj_eff_mismatch", "pixel.inj_eff", 0.95, groups=groups)
    verdicts = [entry["verdict"] for entry in standin.by_corner([sampled], outcomes)]
    assert verdicts == ["within", "no figure: 1 of 2 runs failed"]


def test_own_rows_are_marked_in_the_tables_and_the_report(project, capsys):
    assert standin.main(arguments(project)) == 0
    out = capsys.readouterr().out
    header = next(line for line in out.splitlines() if line.startswith("row "))
    assert header.split()[:3] == ["row", "source", "figure"]
    lines = {line.split()[0]: line.split() for line in out.splitlines() if line.startswith(("bias ", "m1_vds "))}
    assert lines["bias"][1] == "locked" and lines["m1_vds"][1] == "own"
    report = json.loads((project / "out" / "report.json").read_text())
    assert [(entry["row"], entry["source"], entry["value"], entry["verdict"]) for entry in report["rows"]] == [
        ("bias", "locked", "0", "within"), ("m1_vds", "own", "500", "within")]
    assert report["project"] == str(project / "project.toml")
    table = (project / "out" / "table.md").read_text()
    assert "| row | source | figure |" in table and "| m1_vds | own | pixel.m1_vds_mv |" in table


@pytest.mark.parametrize("limit, verdict", [("min = 499.999", "within"), ("min = 500.001", "outside"),
                                            ("max = 500.001", "within"), ("max = 499.999", "outside")])
def test_own_row_just_past_its_limit(project, capsys, limit, verdict):
    (project / "project.toml").write_text(SMALL_PROJECT.replace("min = 150", limit))
    assert standin.main(arguments(project)) == 0
    report = json.loads((project / "out" / "report.json").read_text())
    (own,) = [entry for entry in report["rows"] if entry["source"] == "own"]
    assert own["verdict"] == verdict


def test_a_failing_own_row_leaves_pass_alone(project):
    (project / "project.toml").write_text(SMALL_PROJECT.replace("min = 150", "min = 600"))
    assert standin.main(arguments(project)) == 0
    report = json.loads((project / "out" / "report.json").read_text())
    assert report["rows"][1]["verdict"] == "outside"
    assert report["runs"][0]["figures"]["pass"] == 1


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "project.toml").unlink(), "project file .*project.toml is missing"),
    (lambda folder: (folder / "project.toml").write_text("[[spec]\nname = "), "project file .* cannot be read"),
    (lambda folder: (folder / "project.toml").write_text(SMALL_PROJECT.replace('name = "m1_vds"\n', "")),
     "spec row number 1 lacks name"),
    (lambda folder: (folder / "project.toml").write_text(SMALL_PROJECT.replace("min = 150", 'corners = ["ss_hot"]\nmin = 150')),
     "own row m1_vds names unknown corner ss_hot; the limits file has tt"),
], ids=["missing", "garbled", "row without a name", "unknown corner"])
def test_a_project_file_that_cannot_be_read_fails(project, capsys, change, message):
    change(project)
    assert standin.main(arguments(project)) == 1
    error = capsys.readouterr().err
    assert re.search(message, error)
    assert not (project / "out" / "report.json").exists()


def test_own_rows_over_samples_are_shown_at_each_corner_in_either_order():
    groups = [[standin.Point(corner, (), seed) for seed in (1, 2)] for corner in ("tt", "ss_hot")]
    values = {groups[0][0]: 0.97, groups[0][1]: 0.96, groups[1][0]: 0.96, groups[1][1]: 0.9499}
    outcomes = {point: standin.Outcome(point, None, 0.0, figures={"inj_eff": value}) for point, value in values.items()}
    for order in (groups, groups[::-1]):
        sampled = standin.Row("inj_eff_own", "pixel.inj_eff", 0.95, groups=list(order), source="own")
        entries = standin.by_corner([sampled], outcomes)
        assert {entry["source"] for entry in entries} == {"own"}
        (whole,) = standin.verdicts([sampled], outcomes)
        assert whole["source"] == "own" and whole["value"] == "0.9499" and whole["where"].startswith("ss_hot")
