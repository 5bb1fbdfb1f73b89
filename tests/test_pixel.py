import pathlib

import pytest

from tobpix import pixel

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tobpix_sky130.limits.toml"

# a settled point: BUS 0.4 mV under VNW, G mid-rail, M1 with 200 mV
BASE = {"bus_s": 1.1996, "bus_e": 1.1996, "vnw": 1.2, "vddpix": 1.8, "int_p": 0.0, "int_s": 0.0, "int_e": 0.0,
        "charge": 0.0, "g_s": 0.9, "g_e": 0.9, "n1_s": 0.5, "n1_e": 0.5, "tail_s": 0.3, "tail_e": 0.3,
        "supply": -60e-9}
CURRENT = {"d0": 10e-15, "d1": 12e-15, "l0": 205e-15, "l1": 204e-15, "h0": 805e-15, "h1": 806e-15, "k0": 11e-15}

# six frames: OUT above VREF and the rise of INT, worked out in the tests below
FRAME = {"bus_pre": 1.1990, "g_pre": 0.9, "bus_w": 1.1995, "vnw_w": 1.2, "vddpix_w": 1.8, "int_start": 0.245,
         "vrst_w": 0.25, "int_end": 0.245, "g_end": 0.9, "col_s": 1.2, "col_r": 1.15, "dds_out": 0.15,
         "vref_w": 0.15}
OUT = {"0": 0.010, "1": 0.180, "2": 0.353, "3": 0.518, "4": 0.690, "5": 0.182}
RISE = {"0": 0.001, "1": 0.030, "2": 0.0615, "3": 0.093, "4": 0.1245, "5": 0.0303}


def log(points=None, frames=None, skip=(), skip_frames=()):
    """A run log with the pixel_point and pixel_frame markers and print lines the bench writes."""
    lines = ["Circuit: * pixel"]
    for name in pixel.POINTS:
        if name in skip:
            continue
        values = dict(BASE, int_s=CURRENT[name], int_e=CURRENT[name], int_p=CURRENT[name],
                      charge=CURRENT[name] * pixel.WINDOW)
        values.update((points or {}).get(name, {}))
        lines.append(f"pixel_point {name}")
        lines.append(f"bus_s               =  {values['bus_s']} from=  1.48e-03 to=  1.58e-03")
        lines += [f"{key} = {value}" for key, value in values.items()]
    for name in pixel.FRAMES:
        if name in skip_frames:
            continue
        values = dict(FRAME, dds_out=FRAME["vref_w"] + OUT[name], int_end=FRAME["int_start"] + RISE[name],
                      col_s=FRAME["col_r"] + OUT[name] / 5)
        values.update((frames or {}).get(name, {}))
        lines.append(f"pixel_frame {name}")
        lines.append(f"bus_w               =  {values['bus_w']} from=  1.592e-03 to=  8.092e-03")
        lines += [f"{key} = {value}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def rows():
    return pixel.per_sample_rows(LIMITS)


def figures(text, rows=None):
    return pixel.figures(text, rows if rows is not None else pixel.per_sample_rows(LIMITS))


# arithmetic against hand values

def test_figures_of_a_hand_worked_run():
    found = figures(log())
    assert found["pd_bias_mv"] == pytest.approx(-0.4)
    # (205 - 10) / 200 and (204 - 12) / 200: the lesser is the top of the INT range
    assert found["inj_eff"] == pytest.approx(0.96)
    assert found["leak_pct"] == pytest.approx(100 * 1e-15 / 200e-15)
    assert found["supply_ua"] == pytest.approx(0.06)
    assert found["m1_vds_mv"] == pytest.approx(200)
    assert found["m1c_vds_mv"] == pytest.approx(400)
    assert found["charge_ratio"] == pytest.approx(0.96)


def test_settle_residue_is_the_largest_late_change():
    found = figures(log({"h1": {"int_p": 806e-15 - 3e-15}, "d0": {"int_p": 10e-15 + 1e-15}}))
    assert found["settle_residue_pct"] == pytest.approx(1.5)


@pytest.mark.parametrize("order", [("d0", "h1"), ("h1", "d0")])
def test_bias_keeps_the_sign_of_the_largest_either_way(order):
    first, second = order
    found = figures(log({first: {"bus_e": 1.2 + 0.7e-3}, second: {"bus_s": 1.2 - 0.9e-3}}))
    assert found["pd_bias_mv"] == pytest.approx(-0.9)


@pytest.mark.parametrize("order", [("l0", "l1"), ("l1", "l0")])
def test_efficiency_is_the_least_either_way(order):
    low, high = order
    found = figures(log({low: {"int_e": 180e-15}, high: {"int_e": 209e-15}}))
    dark = {"l0": 10e-15, "l1": 12e-15}[low]
    assert found["inj_eff"] == pytest.approx((180e-15 - dark) / 200e-15)


def test_efficiency_is_read_at_the_window_end_and_the_settle_apart():
    # a dark point still settling: 40 fA at the end of the settle, 10 fA at the end of the window
    found = figures(log({"d0": {"int_s": 40e-15}}))
    assert found["inj_eff"] == pytest.approx(min((205 - 10) / 200, (204 - 12) / 200))
    assert found["inj_eff_settle"] == pytest.approx((205 - 40) / 200)


def test_largest_supply_and_least_headroom_are_picked():
    found = figures(log({"k0": {"supply": -90e-9}, "h0": {"n1_e": 0.44, "g_s": 0.6}}))
    assert found["supply_ua"] == pytest.approx(0.09)
    assert found["m1_vds_mv"] == pytest.approx(140)
    assert found["m1c_vds_mv"] == pytest.approx(100)


def test_dark_point_headroom_is_left_out():
    # M1's Vds is specified at 200 and 800 fA, so a dark point may have less
    found = figures(log({"d0": {"n1_s": 0.35}}))
    assert found["m1_vds_mv"] == pytest.approx(200)


# G at a rail

@pytest.mark.parametrize("level", [pixel.RAIL_MARGIN - 1e-3, 1.8 - pixel.RAIL_MARGIN + 1e-3])
def test_g_just_past_a_rail_margin_is_refused(level):
    with pytest.raises(pixel.BenchError, match="G sits at a rail at point h0"):
        figures(log({"h0": {"g_e": level}}))


@pytest.mark.parametrize("level", [pixel.RAIL_MARGIN + 1e-3, 1.8 - pixel.RAIL_MARGIN - 1e-3])
def test_g_just_inside_a_rail_margin_passes(level):
    found = figures(log({"h0": {"g_e": level}}))
    assert found["g_low_v"] <= level <= found["g_high_v"]


# bad logs

def test_missing_point_is_refused():
    with pytest.raises(pixel.BenchError, match="no point k0"):
        figures(log(skip=("k0",)))


def test_missing_value_is_refused():
    text = log().replace("g_e = 0.9\n", "", 1)
    with pytest.raises(pixel.BenchError, match="point d0: g_e is missing"):
        figures(text)


@pytest.mark.parametrize("value, message", [("1.2O3e-01", "is not a number"), ("nan", "is not finite")])
def test_garbled_value_is_refused(value, message):
    with pytest.raises(pixel.BenchError, match=f"l1.tail_s = .* {message}"):
        figures(log({"l1": {"tail_s": value}}))


def test_unknown_or_repeated_point_is_refused():
    with pytest.raises(pixel.BenchError, match="unknown point 'x9'"):
        figures(log() + "pixel_point x9\n")
    with pytest.raises(pixel.BenchError, match="point d0 appears twice"):
        figures(log() + "pixel_point d0\n")
    with pytest.raises(pixel.BenchError, match="unknown frame '6'"):
        figures(log() + "pixel_frame 6\n")


def test_empty_log_is_refused():
    with pytest.raises(pixel.BenchError, match="no point d0"):
        figures("")


def test_post_script_fails_on_a_bad_log(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(skip=("d1",)))
    assert pixel.main([str(path)]) == 1
    assert "no point d1" in capsys.readouterr().err
    assert pixel.main([str(tmp_path / "absent.log")]) == 1


def test_post_script_prints_every_figure(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log())
    assert pixel.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(figures(log()))
    assert printed["pass"] == "1"
    assert float(printed["inj_eff"]) == pytest.approx(0.96)


def test_post_script_reads_the_signoff_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pixel.main([]) == 0
    assert "pd_bias_mv = -0.4" in capsys.readouterr().out


# the readout transient

def test_readout_figures_of_a_hand_worked_run():
    found = figures(log())
    assert found["dds_dark_mv"] == pytest.approx(10)
    assert found["dds_swing_v"] == pytest.approx(0.680)
    # the line through 0.180 and 0.690 gives 0.350 and 0.520 at 400 and 600 fA: 3 mV and 2 mV off, span 510 mV
    assert found["dds_nonlin_pct"] == pytest.approx(100 * 3 / 510)
    assert found["bus_hold_mv"] == pytest.approx(-0.5)
    assert found["bus_first_rst_mv"] == pytest.approx(-1.0)
    assert found["int_kick_mv"] == pytest.approx(-5.0)
    # (30 - 1) mV over the 800 fA frame's rise less the 600 fA frame's, 31.5 mV
    assert found["charge_ratio_f1"] == pytest.approx(29 / 31.5)
    # frame 5 rises 0.3 mV more than frame 1, over the same 31.5 mV
    assert found["crosstalk_pct"] == pytest.approx(100 * 0.3 / 31.5)
    assert found["int_top_v"] == pytest.approx(0.245 + 0.1245)
    assert found["out_top_v"] == pytest.approx(0.15 + 0.690)
    assert found["dds_out_f3_mv"] == pytest.approx(518)
    assert found["int_rise_f2_mv"] == pytest.approx(61.5)
    # (690 - 10) mV over (690 - 10) / 5 mV of sampled difference
    assert found["dds_gain"] == pytest.approx(5)
    assert found["pass"] == 1


@pytest.mark.parametrize("rise, expected", [(0.0290, -100 * 1.0 / 31.5), (0.0315, 100 * 1.5 / 31.5)])
def test_crosstalk_keeps_its_sign(rise, expected):
    found = figures(log(frames={"5": {"int_end": FRAME["int_start"] + rise}}))
    assert found["crosstalk_pct"] == pytest.approx(expected)


def test_a_log_without_the_moved_selection_frame_fails():
    with pytest.raises(pixel.BenchError, match="frame 5"):
        figures(log(skip_frames=("5",)))


@pytest.mark.parametrize("order", [("2", "3"), ("3", "2")])
def test_nonlinearity_takes_the_larger_deviation_either_way(order):
    # frame 2 ideal 0.350, frame 3 ideal 0.520
    larger, smaller = order
    ideal = {"2": 0.350, "3": 0.520}
    out = {larger: ideal[larger] - 0.008, smaller: ideal[smaller] + 0.001}
    found = figures(log(frames={name: {"dds_out": 0.15 + value} for name, value in out.items()}))
    assert found["dds_nonlin_pct"] == pytest.approx(100 * 8 / 510)


@pytest.mark.parametrize("order", [("0", "4"), ("4", "0")])
def test_bus_hold_keeps_the_sign_of_the_largest_window_either_way(order):
    first, second = order
    found = figures(log(frames={first: {"bus_w": 1.2 + 2.5e-3}, second: {"bus_w": 1.2 - 3.5e-3}}))
    assert found["bus_hold_mv"] == pytest.approx(-3.5)


@pytest.mark.parametrize("order", [("1", "3"), ("3", "1")])
def test_reset_kick_keeps_the_sign_of_the_largest_either_way(order):
    first, second = order
    found = figures(log(frames={first: {"int_start": 0.259, "int_end": 0.259 + RISE[first]},
                                second: {"int_start": 0.238, "int_end": 0.238 + RISE[second]}}))
    assert found["int_kick_mv"] == pytest.approx(-12)


@pytest.mark.parametrize("order", [("d0", "d1"), ("d1", "d0")])
def test_dark_current_keeps_the_sign_of_the_larger_either_way(order):
    larger, smaller = order
    found = figures(log({larger: {"int_e": -300e-15}, smaller: {"int_e": 290e-15}}))
    assert found["int_dark_fa"] == pytest.approx(-300)
    change = 590 if larger == "d0" else -590
    assert found["int_leak_change_fa"] == pytest.approx(change)


@pytest.mark.parametrize("order", [("0", "2"), ("2", "0")])
def test_tops_are_the_greatest_either_way(order):
    high, low = order
    values = {high: {"int_end": 0.60, "dds_out": 1.40}, low: {"int_end": 0.59, "dds_out": 1.39}}
    found = figures(log(frames=values))
    assert found["int_top_v"] == pytest.approx(0.60)
    assert found["out_top_v"] == pytest.approx(1.40)


@pytest.mark.parametrize("swing, held", [(0.5001, 1), (0.4999, 0)])
def test_pass_just_either_side_of_the_swing_limit(swing, held):
    # frames 1 to 4 on one line from 180 mV, so that only the swing is near its limit
    top = OUT["0"] + swing
    line = {name: 0.15 + OUT["1"] + (top - OUT["1"]) * (int(name) - 1) / 3 for name in ("2", "3", "4")}
    found = figures(log(frames={name: {"dds_out": value} for name, value in line.items()}))
    assert found["dds_nonlin_pct"] == pytest.approx(0, abs=1e-9)
    assert found["dds_swing_v"] == pytest.approx(swing)
    assert found["pass"] == held


@pytest.mark.parametrize("bus, held", [(1.2 - 29.9e-3, 1), (1.2 - 30.1e-3, 0)])
def test_pass_just_either_side_of_the_bus_hold_limit(bus, held):
    assert figures(log(frames={"2": {"bus_w": bus}}))["pass"] == held


def test_pass_follows_a_missed_loop_row():
    # inj_eff (205 - 10) / 200 = 0.975; the l0 point at 195 fA gives 0.925
    assert figures(log({"l0": {"int_e": 195e-15}}))["pass"] == 0


def test_pass_leaves_out_the_spread_and_stretch_rows(rows):
    names = {row for row, _, _, _ in rows}
    assert {"pd_bias", "bus_hold", "inj_eff", "dds_nonlin", "dds_swing", "dds_nonlin_mismatch"} <= names
    assert not names & {"dark_spread", "yield_low_vdd", "pd_bias_low_vdd", "leak_deselected", "cluster_supply"}
    # a deselected leak far past its stretch limit leaves pass at 1
    found = figures(log({"k0": {"int_e": 100e-15}}))
    assert found["leak_pct"] > 1 and found["pass"] == 1


def test_g_at_a_rail_in_a_frame_is_refused():
    with pytest.raises(pixel.BenchError, match="G sits at a rail at frame 3"):
        figures(log(frames={"3": {"g_end": 1.8 - pixel.RAIL_MARGIN + 1e-3}}))
    with pytest.raises(pixel.BenchError, match="G sits at a rail at frame 0"):
        figures(log(frames={"0": {"g_pre": pixel.RAIL_MARGIN - 1e-3}}))


def test_frame_missing_from_the_run_is_refused():
    with pytest.raises(pixel.BenchError, match="no frame 3, 4 .*sample window"):
        figures(log(skip_frames=("3", "4")))


def test_frame_with_a_missing_sample_is_refused():
    text = log().replace("pixel_frame 2\n", "pixel_frame 2\nskipped = 1\n").replace("dds_out = 0.503", "", 1)
    with pytest.raises(pixel.BenchError, match="frame 2: dds_out is missing"):
        figures(text)


@pytest.mark.parametrize("value, message", [("0.5O3", "is not a number"), ("inf", "is not finite")])
def test_garbled_frame_value_is_refused(value, message):
    with pytest.raises(pixel.BenchError, match=f"4.dds_out = .* {message}"):
        figures(log(frames={"4": {"dds_out": value}}))


def test_readout_without_span_is_refused():
    with pytest.raises(pixel.BenchError, match="OUT does not rise"):
        figures(log(frames={"4": {"dds_out": 0.15 + OUT["1"]}}))
    with pytest.raises(pixel.BenchError, match="sampled difference"):
        figures(log(frames={"4": {"col_s": FRAME["col_r"]}}))


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("[[spec]\nname = ", "cannot be read"),
    ('[[spec]]\nname = "x"\nfigure = "pixel.dds_swing_v"\n', "row x has neither min nor max"),
    ('[[spec]]\nname = "x"\nfigure = "column.dds_gain"\nmin = 1\n', "no per-sample row"),
], ids=["missing", "garbled", "no bound", "no pixel row"])
def test_limits_that_cannot_serve_pass_are_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pixel.BenchError, match=message):
        pixel.per_sample_rows(path)


def test_limits_naming_a_figure_the_post_lacks_are_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\nfigure = "pixel.nokit_mv"\nmin = 1\n')
    with pytest.raises(pixel.BenchError, match="does not give: nokit_mv"):
        figures(log(), pixel.per_sample_rows(path))


def test_post_script_fails_on_missing_limits(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log())
    assert pixel.main([str(path), "--limits", str(tmp_path / "absent.toml")]) == 1
    assert "limits file" in capsys.readouterr().err
