"""Figures of the pixel bench from one run's log: python -m tobpix.pixel RUN_LOG."""

import argparse
import os
import pathlib
import re
import sys

from .bench import BenchError, number

# operating points of the loop part, as the bench's control block runs them
POINTS = ("d0", "d1", "l0", "l1", "h0", "h1", "k0")
DARK = {"d0": "l0", "d1": "l1"}
PHOTOCURRENT = {"d0": 0.0, "d1": 0.0, "l0": 200e-15, "l1": 200e-15, "h0": 800e-15, "h1": 800e-15, "k0": 0.0}
MEASURES = ("bus_s", "bus_e", "vnw", "vddpix", "int_p", "int_s", "int_e", "charge", "g_s", "g_e",
            "n1_s", "n1_e", "tail_s", "tail_e", "supply")
READINGS = ("s", "e")

# integration window of the bench, s
WINDOW = 6.5e-3

# G within this of a rail means the gain stage has lost the loop
RAIL_MARGIN = 0.05

MARKER = re.compile(r"^pixel_point\s+(\S+)\s*$", re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def points(text):
    """{point: {measure: value}} from the lines that follow each pixel_point marker."""
    found = {}
    marks = list(MARKER.finditer(text))
    for mark, following in zip(marks, marks[1:] + [None]):
        name = mark.group(1)
        if name not in POINTS:
            raise BenchError(f"unknown point '{name}' in the run log")
        if name in found:
            raise BenchError(f"point {name} appears twice in the run log")
        body = text[mark.end():following.start() if following else len(text)]
        values = {}
        for line in body.splitlines():
            match = VALUE.match(line)
            if match and match.group(1) in MEASURES:
                values[match.group(1)] = match.group(2)
        found[name] = values
    missing = [name for name in POINTS if name not in found]
    if missing:
        raise BenchError(f"the run log has no point {', '.join(missing)}")
    problems = []
    for name, values in found.items():
        for measure in MEASURES:
            if measure not in values:
                problems.append(f"{name}.{measure} is missing")
                continue
            try:
                values[measure] = number(values[measure], f"{name}.{measure}")
            except BenchError as problem:
                problems.append(str(problem))
    if problems:
        raise BenchError("; ".join(problems))
    return found


def worst(values):
    """The value of largest magnitude, sign kept; the first of equals."""
    return max(values, key=abs)


def figures(found):
    """The bench's figures from its points; refuses a run whose G sits at a rail.

    The injection efficiency is read at the end of the window. At the end of the settle a dark
    point below 85 C still carries the tail of G creeping up through MIN's gate capacitance, which
    a lit point does not, so that reading is printed apart."""
    for name, point in found.items():
        low, high = RAIL_MARGIN, point["vddpix"] - RAIL_MARGIN
        for reading in READINGS:
            level = point[f"g_{reading}"]
            if not low < level < high:
                raise BenchError(f"G sits at a rail at point {name}: {level:.3f} V with VDDPIX at {point['vddpix']:.3f} V")

    lit = ("l0", "l1", "h0", "h1")
    bias = [1e3 * (found[name][f"bus_{reading}"] - found[name]["vnw"]) for name in POINTS[:6] for reading in READINGS]
    efficiency = {reading: [(found[lit][f"int_{reading}"] - found[dark][f"int_{reading}"]) / PHOTOCURRENT[lit]
                            for dark, lit in DARK.items()] for reading in READINGS}
    leak = [100 * (found["k0"][f"int_{reading}"] - found["d0"][f"int_{reading}"]) / 200e-15 for reading in READINGS]
    charge = [(found[lit_point]["charge"] - found[dark]["charge"]) / (PHOTOCURRENT[lit_point] * WINDOW)
              for dark, lit_point in DARK.items()]
    residue = [100 * abs(point["int_s"] - point["int_p"]) / 200e-15 for point in found.values()]
    return {
        "pd_bias_mv": worst(bias),
        "inj_eff": min(efficiency["e"]),
        "inj_eff_settle": min(efficiency["s"]),
        "leak_pct": worst(leak),
        "supply_ua": max(-1e6 * point["supply"] for point in found.values()),
        "m1_vds_mv": min(1e3 * (found[name][f"n1_{r}"] - found[name][f"tail_{r}"]) for name in lit for r in READINGS),
        "m1c_vds_mv": min(1e3 * (found[name][f"g_{r}"] - found[name][f"n1_{r}"]) for name in lit for r in READINGS),
        "g_low_v": min(point[f"g_{r}"] for point in found.values() for r in READINGS),
        "g_high_v": max(point[f"g_{r}"] for point in found.values() for r in READINGS),
        "charge_ratio": min(charge),
        "settle_residue_pct": max(residue),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tobpix.pixel", description=__doc__)
    parser.add_argument("log", nargs="?", type=pathlib.Path,
                        help="ngspice output of one run (default: $SIGNOFF_DIR/run.log)")
    arguments = parser.parse_args(argv)
    log = arguments.log
    if log is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("give the run log, or run under signoff with SIGNOFF_DIR set")
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        found = figures(points(log.read_text()))
    except OSError as error:
        print(f"pixel: cannot read {log}: {error.strerror}", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"pixel: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
