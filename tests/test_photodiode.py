import math

import pytest
from scipy.constants import e, k

from tobpix import bench, netlist
from tobpix.blocks import cluster4
from tobpix.primitives.devices import photodiode_area, photodiode_perimeter

TEMPERATURES = (27, 85)
CATHODE = 1.2
REVERSE = 0.03
FREQUENCY = 1e6
KELVIN = 273.15

# sky130_fd_pr__diode_pd2nw_05v5 at tt, in um2 and um
JS = 2.1483e-17
JSW = 8.04e-16
N = 1.3632
EG = 1.05
XTI = 5.2
TREF = 30.0
CJ = 0.0007408 * 1e-12
CJSW = 9.88e-11 * 1e-6 * (0.0007408 / 7.3802e-4)
MJ, PB, TPB, CTA = 0.34629, 0.6587, 0.0020386, 0.0012407
MJSW, PHP, TPHP, CTP = 0.29781, 0.7418, 0.001246, 0.00037357

# With tlevc=1 ngspice moves cj, cjsw, pb and php from its own 27 C, not from the card's tref.
CAPACITANCE_REFERENCE = 27.0


# hand figures

def thermal_voltage(celsius):
    return k * (celsius + KELVIN) / e


def saturation_current(celsius, area, perimeter):
    ratio = (celsius + KELVIN) / (TREF + KELVIN)
    vt = thermal_voltage(celsius)

    def warming(emission):
        return math.exp((ratio - 1) * EG / (emission * vt) + XTI / emission * math.log(ratio))

    # The card sets no ns, so ngspice warms the sidewall current with an emission of 1;
    # it still adds it to the bottom current and drives both with n.
    return JS * area * warming(N) + JSW * perimeter * warming(1.0)


def reverse_current(celsius, area, perimeter):
    return saturation_current(celsius, area, perimeter) * (1 - math.exp(-REVERSE / (N * thermal_voltage(celsius))))


def capacitance(celsius, area, perimeter, reverse=REVERSE):
    rise = celsius - CAPACITANCE_REFERENCE
    bottom = CJ * area * (1 + CTA * rise) / (1 + reverse / (PB - TPB * rise)) ** MJ
    sidewall = CJSW * perimeter * (1 + CTP * rise) / (1 + reverse / (PHP - TPHP * rise)) ** MJSW
    return bottom + sidewall


# simulation

@pytest.fixture(scope="module")
def photodiode(sky130):
    topology = cluster4.topology()
    text = netlist.render(topology, sky130)
    model = sky130.DEVICES["photodiode"]
    lines = [line for line in text.splitlines() if line.split()[3:4] == [model]]
    assert len(lines) == 4, f"expected four {model} lines in the cluster netlist"

    size = next(device.size for device in topology.devices if device.kind == "photodiode")
    area = photodiode_area(size["side"], size["clip"], size["step"])
    perimeter = photodiode_perimeter(size["side"], size["clip"], size["step"])
    return lines[0], area, perimeter


def probe(line, tag):
    """The diode line as written, on a pair of sources of its own."""
    _, _, _, *device = line.split()
    return "\n".join([
        f"X{tag} {tag}_a {tag}_c {' '.join(device)}",
        f"V{tag}_a {tag}_a 0 dc {CATHODE - REVERSE} ac 1",
        f"V{tag}_c {tag}_c 0 dc {CATHODE}",
    ])


@pytest.fixture(scope="module", params=TEMPERATURES, ids=lambda celsius: f"{celsius}C")
def simulated(request, photodiode, sky130, tmp_path_factory):
    line, area, perimeter = photodiode
    celsius = request.param
    faulty = line.replace(" perim=", " pj=")
    assert faulty != line

    # Both currents are read at the cathode source. The kit puts rs_int = 600e-12 ohm on the anode
    # side, and the anode source's current, taken from the drop across it, rounds to zero at fA.
    deck = "\n".join([
        f"photodiode against hand figures at {celsius} C",
        bench.model_library(sky130, "tt"),
        f".option gmin={bench.FLOOR:g} abstol={bench.FLOOR:g} reltol=1e-6",
        f".temp {celsius}",
        probe(line, "schematic"),
        probe(faulty, "faulty"),
        ".control",
        "set numdgt=9",
        "op",
        "let schematic_current = -i(vschematic_c)",
        "let faulty_current = -i(vfaulty_c)",
        "print schematic_current faulty_current",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let schematic_capacitance = imag(i(vschematic_c)) / (2 * pi * {FREQUENCY:g})",
        "print schematic_capacitance",
        ".endc",
        ".end",
        "",
    ])
    names = ("schematic_current", "faulty_current", "schematic_capacitance")
    result = bench.run(deck, tmp_path_factory.mktemp("photodiode"), f"photodiode_{celsius}c", names)
    return celsius, area, perimeter, result.figures


# checks

def test_current_and_capacitance_match_the_hand_figures(simulated):
    celsius, area, perimeter, figures = simulated

    current = reverse_current(celsius, area, perimeter)
    assert figures["schematic_current"] == pytest.approx(current, rel=0.10), (
        f"{celsius} C: {figures['schematic_current']:.4g} A simulated, {current:.4g} A by hand")

    expected = capacitance(celsius, area, perimeter)
    assert figures["schematic_capacitance"] == pytest.approx(expected, rel=0.05), (
        f"{celsius} C: {figures['schematic_capacitance']:.4g} F simulated, {expected:.4g} F by hand")


def test_perimeter_under_a_wrong_name_is_caught(simulated):
    celsius, area, perimeter, figures = simulated

    ratio = reverse_current(celsius, area, perimeter) / figures["faulty_current"]
    assert ratio > 2 or ratio < 0.5, f"{celsius} C: pj= in place of perim= moves the current only {ratio:.3g} times"
