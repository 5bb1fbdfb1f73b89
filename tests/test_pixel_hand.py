"""One real run of the pixel bench on the schematic netlists of the cluster and the column, its figures against hand values."""

import math
import pathlib

import pytest

from tobpix import kits, netlist, pixel, standin
from tobpix.blocks import cluster4, column

ROOT = pathlib.Path(__file__).resolve().parents[1]
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}


@pytest.fixture(scope="module")
def figures(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pixel_hand")
    cell = folder / "tobpix_cluster4.spice"
    cell.write_text(standin.stand_in(netlist.render(cluster4.topology(), kits.get("sky130"))))
    readout = folder / "tobpix_column.spice"
    readout.write_text(netlist.render(column.topology(kits.get("sky130")), kits.get("sky130")))
    deck = ROOT / "build" / "sky130" / "bench" / "pixel.spice"
    body = standin.bench_body(deck.read_text(), str(deck))
    point = standin.Point("tt")
    rows = pixel.per_sample_rows(ROOT / "signoff" / "tobpix_sky130.limits.toml")
    outcome = standin.run(point, standin.deck(TT, point, cell, body, cells=[readout]), folder / "run", 1.8, rows)
    assert not outcome.error, f"{outcome.error} in {outcome.folder}"
    return outcome.figures


def test_supply_is_half_the_pair_current(figures):
    # The tail mirrors 2 x 100 nA, of which the NCAS diode takes 100 nA, so each half of the pair,
    # and the cluster's load from VDDPIX, carries about 50 nA.
    assert figures["supply_ua"] == pytest.approx(0.05, rel=0.3)


def test_efficiency_at_room_temperature_is_near_one(figures):
    # At 27 C the photodiode conducts Is / (n Vt) = 11.7 fA / (1.363 x 25.9 mV) = 0.33 pS, so a
    # bias change of a millivolt between dark and 200 fA loses 0.3 fA, under 0.2 %. What remains
    # is the dark point's settling, a few fA at 1.58 ms.
    conductance = 11.7e-15 / (1.363 * 0.02585)
    assert conductance * 1e-3 / 200e-15 < 2e-3
    assert 0.97 < figures["inj_eff"] <= 1.005


def test_window_charge_agrees_with_the_averaged_currents(figures):
    # Two readings of the same current: its integral over the window and its averages at either end.
    assert figures["charge_ratio"] == pytest.approx(figures["inj_eff"], abs=0.02)


def test_deselected_pixels_leak_nothing_measurable(figures):
    # Three 0.42/1 switches held off by 0.45 V or more of Vgs pass well under a femtoampere at 27 C.
    assert abs(figures["leak_pct"]) < 0.5


def test_m1_headroom_matches_the_bias_network(figures):
    # NCAS sits one Vgs of the 0.42/16 diode (100 nA) above TAIL, and N1 one Vgs of M1C (2/1,
    # 50 nA) below NCAS. In weak inversion the difference is n Vt ln of the ratio of current
    # densities: 1.3 x 25.85 mV x ln((100 / 0.02625) / (50 / 2)) = 169 mV.
    hand = 1.3 * 25.85 * math.log((100 / (0.42 / 16)) / (50 / 2))
    assert figures["m1_vds_mv"] == pytest.approx(hand, rel=0.3)
    assert figures["m1c_vds_mv"] > 0


def test_dds_gain_is_the_capacitor_ratio(figures):
    # OUT = VREF + (C / 2 C_F)(V_s - V_r) with C = 11 units and C_F = 1 unit of one MiM: 5.5. The
    # frames' sampled differences are read on COL, so the sample switches' charge counts as signal.
    ratio = column.SIZES["sample_units"] / 2
    assert figures["dds_gain"] == pytest.approx(ratio, rel=0.02)


def test_int_step_matches_the_integration_capacitance(figures):
    # 200 fA for 6.5 ms is 1.3 fC. On INT sit the 4 x 4 um MiM, which the kit's model card makes
    # 2 fF/um2 over (4 + 0.15 um)^2, 34.4 fF; Mp1's gate, of which little counts because the
    # follower carries its source with INT; and the drain junctions of MIN and the reset device,
    # under 0.3 fF each: 35 to 38 fF in all on the schematic, which has no wiring, so each 200 fA
    # adds 34 to 37 mV.
    step = figures["int_rise_f4_mv"] - figures["int_rise_f3_mv"]
    assert 1.3e-15 / 38.5e-15 * 1e3 < step < 1.3e-15 / 34.4e-15 * 1e3


def test_swing_is_gain_times_the_int_span(figures):
    # The follower passes INT to COL at a little under one, so the swing is at most 5.5 times the
    # rise of INT from the dark frame to the 800 fA frame and not far under it.
    rise = (figures["int_rise_f4_mv"] - figures["int_rise_f0_mv"]) / 1e3
    assert 0.8 * 5.5 * rise < figures["dds_swing_v"] < 5.5 * rise
