import math
import re

import gdstk
import pytest

from tobpix import netlist
from tobpix.blocks import cluster4

SIDE, CLIP, STEP = 5.5, 0.8, 0.1


@pytest.fixture(scope="module")
def cell(built):
    library = gdstk.read_gds(str(built / "gds" / "tobpix_cluster4.gds"))
    (top,) = library.top_level()
    return top


def polygons(cell, layer, datatype):
    return [p for p in cell.get_polygons(layer=layer, datatype=datatype)]


def photodiodes(cell):
    found = []
    for polygon in polygons(cell, 65, 20):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs(x1 - x0 - SIDE) < 1e-6 and abs(y1 - y0 - SIDE) < 1e-6:
            found.append(polygon)
    return found


def perimeter(points):
    return sum(math.dist(a, b) for a, b in zip(points, list(points[1:]) + [points[0]]))


def test_four_photodiodes_of_the_hand_area(cell):
    # square less four staircase corners: 5.5^2 - 2 (0.8^2 + 0.8 * 0.1) = 28.81 um2, edge 4 * 5.5 = 22 um
    found = photodiodes(cell)
    assert len(found) == 4
    for polygon in found:
        assert polygon.area() == pytest.approx(28.81, abs=1e-6)
        assert perimeter(polygon.points) == pytest.approx(22.0, abs=1e-6)
        assert polygon.area() >= 28.0


def test_photodiode_corners_follow_the_45_degree_line(cell):
    for polygon in photodiodes(cell):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        corners = [(x0, y0, 1, 1), (x1, y0, -1, 1), (x0, y1, 1, -1), (x1, y1, -1, -1)]
        for cx, cy, sx, sy in corners:
            near = [(x, y) for x, y in polygon.points if sx * (x - cx) + sy * (y - cy) < CLIP + STEP + 1e-6]
            # two vertices a step and the end of the cut, each within a step of the cut line
            assert len(near) == 2 * round(CLIP / STEP) + 1
            for x, y in near:
                assert abs(sx * (x - cx) + sy * (y - cy) - CLIP) <= STEP + 1e-6
            # the cut runs at 135 degrees to both edges: as far along x as along y
            xs = [abs(x - cx) for x, _ in near]
            ys = [abs(y - cy) for _, y in near]
            assert max(xs) == pytest.approx(max(ys)) == pytest.approx(CLIP)


def test_no_metal_over_photodiodes(cell):
    diodes = photodiodes(cell)
    for layer in (68, 69, 70, 71, 72):
        metal = polygons(cell, layer, 20)
        overlap = gdstk.boolean(diodes, metal, "and") if metal else []
        assert overlap == [], f"metal {layer} lies over a photodiode"


def test_every_port_is_labelled_on_its_metal(cell):
    drawn = {5: None}
    names = {}
    for label in cell.labels:
        if label.texttype != 5:
            continue
        assert label.layer in (68, 69, 70, 71)
        metal = polygons(cell, label.layer, 20)
        assert any(gdstk.inside([label.origin], p)[0] for p in metal), label.text
        names[label.text] = names.get(label.text, 0) + 1
    assert sorted(names) == sorted(cluster4.PORTS)
    assert set(names.values()) == {1}


def test_pixels_stack_along_the_column(cell):
    centres = sorted(p.bounding_box()[0][1] for p in photodiodes(cell))
    xs = {round(p.bounding_box()[0][0], 6) for p in photodiodes(cell)}
    assert len(xs) == 1
    steps = {round(b - a, 6) for a, b in zip(centres, centres[1:])}
    assert len(steps) == 1
    (x0, y0), (x1, y1) = cell.bounding_box()
    boundary = polygons(cell, 235, 4)
    assert len(boundary) == 1
    (bx0, by0), (bx1, by1) = boundary[0].bounding_box()
    assert by1 - by0 == pytest.approx(4 * steps.pop())


def test_block_keeps_within_its_size(cell):
    # the edge tracks past C_AZ (G, and TAIL beyond it) widened it by two tracks and the clamps' row
    # lines raised each slot by one line pitch; it may shrink, not grow
    (bx0, by0), (bx1, by1) = polygons(cell, 235, 4)[0].bounding_box()
    assert bx1 - bx0 <= 17.06 + 1e-6
    assert by1 - by0 <= 48.96 + 1e-6


LINE = re.compile(r"^X(\S+) (.*) (sky130_fd_pr__\S+) (.*)$")


def parse(text):
    devices = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            name, nets, model, params = match.groups()
            devices[name] = (nets.split(), model, dict(p.split("=") for p in params.split()))
    return devices


def test_netlist_follows_the_topology(built, sky130):
    text = (built / "netlist" / "tobpix_cluster4.spice").read_text()
    assert text.splitlines()[1].split()[2:] == cluster4.PORTS
    devices = parse(text)
    topo = cluster4.topology()
    assert sorted(devices) == sorted(d.name for d in topo.devices)
    for device in topo.devices:
        nets, model, params = devices[device.name]
        assert model == sky130.DEVICES[device.kind]
        assert nets == device.pins
        if device.kind in ("nmos", "pmos"):
            assert float(params["W"]) == pytest.approx(device.size["w"])
            assert float(params["L"]) == pytest.approx(device.size["l"])


def test_netlist_sizes_of_the_plan(built):
    devices = parse((built / "netlist" / "tobpix_cluster4.spice").read_text())
    assert devices["MRI1"][0] == ["BUS", "SEL1", "PD1", "VNW"]
    # drawn diffusion: 0.06 + 0.17 + 0.055 = 0.285 um beyond the gate, 0.28 um between two gates
    assert devices["MRI1"][2] == {"W": "0.42", "L": "1", "ad": "0.1197", "as": "0.1197", "pd": "1.41", "ps": "1.41"}
    assert devices["MP1"][2] == {"W": "4", "L": "0.5", "ad": "0.56", "as": "1.14", "pd": "4.56", "ps": "9.14"}
    assert devices["MIN"][0] == ["INT", "G", "BUS", "VNW"]
    # the row line drives the precharge gate itself
    assert devices["MPRE"][0] == ["BUS", "PREB", "VNW", "VNW"]
    # auto-zero: M1's gate to VCOM in the VCOM well, G to the load's gate line in the VNW well
    assert devices["SAZ"][0] == ["AZG", "AZB", "VCOM", "VCOM"]
    assert devices["SAZG"][0] == ["PBIAS", "AZB", "G", "VNW"]
    assert devices["SAZN"][0] == ["PBIAS", "AZ", "G", "VSS"]
    assert "SAZX" not in devices and "SAZD" not in devices
    assert devices["MP1"][0][2:] == ["SF", "SF"]
    assert float(devices["PD1"][2]["area"]) == pytest.approx(28.81)
    # C_AZ in two plates, about 200 fF at the kit's nominal 2 fF/um2
    assert 2 * 2 * 9.0 * 5.6 == pytest.approx(201.6)
    for name in ("CAZ1", "CAZ2"):
        assert devices[name][0] == ["AZG", "BUS"]
        assert devices[name][2] == {"W": "9", "L": "5.6"}


def test_gates_in_layout_match_transistors(cell):
    topo = cluster4.topology()
    gates = gdstk.boolean(polygons(cell, 66, 20), polygons(cell, 65, 20), "and")
    fingers = sum(d.size.get("fingers", 1) for d in topo.devices if d.kind in ("nmos", "pmos"))
    assert len(gates) == fingers


def test_auto_zero_switches_are_of_minimum_size(cell):
    # SAZ and SAZN in the column, the only gates of 0.15 by 0.42 um besides the inverter's two; SAZG is 0.5 long
    gates = gdstk.boolean(polygons(cell, 66, 20), polygons(cell, 65, 20), "and")
    boxes = [g.bounding_box() for g in gates]
    small = [b for b in boxes if b[1][0] - b[0][0] == pytest.approx(0.15) and b[1][1] - b[0][1] == pytest.approx(0.42)]
    assert len(small) == 4
    assert cluster4.SIZES["SAZG"] == (0.42, 0.5)


def test_gain_stage_output_rail_is_far_from_the_gate_of_m1(sky130):
    # G's rail takes an edge track, right of the logic rails, so no stub of AZG crosses it (a
    # capacitance from G to AZG caps the loop gain at C_AZ over it), and past C_AZ's bottom plates,
    # whose capacitance to G carries every move of G into BUS
    assert ["G"] in cluster4.EDGE_TRACKS and all("G" not in nets for nets in cluster4.TRACKS)
    azg = next(i for i, nets in enumerate(cluster4.TRACKS) if "AZG" in nets)
    logic = [i for i, nets in enumerate(cluster4.TRACKS) if set(nets) & {"AZ", "AZB", "RST", "RSEL"}]
    assert azg < min(logic)
    assert all(net not in ("RST", "AZ", "AZB", "RSEL") for nets in cluster4.EDGE_TRACKS for net in nets)


def test_fill_factor_against_the_gds(cell, sky130):
    # second reader: photodiode polygons and the boundary from gdstk
    (bx0, by0), (bx1, by1) = polygons(cell, 235, 4)[0].bounding_box()
    by_hand = sum(p.area() for p in photodiodes(cell)) / ((bx1 - bx0) * (by1 - by0))
    topo = cluster4.topology()
    assert cluster4.fill_factor(cluster4.draw(sky130, topo), topo) == pytest.approx(by_hand, rel=1e-6)
    assert by_hand == pytest.approx(4 * 28.81 / ((bx1 - bx0) * (by1 - by0)))
