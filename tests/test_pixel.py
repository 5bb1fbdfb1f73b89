import pytest

from tobpix import pixel

# a settled point: BUS 0.4 mV under VNW, G mid-rail, M1 with 200 mV
BASE = {"bus_s": 1.1996, "bus_e": 1.1996, "vnw": 1.2, "vddpix": 1.8, "int_p": 0.0, "int_s": 0.0, "int_e": 0.0,
        "charge": 0.0, "g_s": 0.9, "g_e": 0.9, "n1_s": 0.5, "n1_e": 0.5, "tail_s": 0.3, "tail_e": 0.3,
        "supply": -60e-9}
CURRENT = {"d0": 10e-15, "d1": 12e-15, "l0": 205e-15, "l1": 204e-15, "h0": 805e-15, "h1": 806e-15, "k0": 11e-15}


def log(points=None, skip=(), **changes):
    """A run log with the pixel_point markers and print lines the bench writes."""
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
    return "\n".join(lines) + "\n"


def figures(text):
    return pixel.figures(pixel.points(text))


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
    with pytest.raises(pixel.BenchError, match="d0.g_e is missing"):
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
    assert float(printed["inj_eff"]) == pytest.approx(0.96)


def test_post_script_reads_the_signoff_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pixel.main([]) == 0
    assert "pd_bias_mv = -0.4" in capsys.readouterr().out
