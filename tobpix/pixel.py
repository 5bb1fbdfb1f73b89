"""Figures of the pixel bench from one run's log: python -m tobpix.pixel [RUN_LOG]."""

import argparse
import os
import pathlib
import re
import sys
import tomllib

from .bench import BenchError, number

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tobpix_sky130.limits.toml"

# operating points of the loop part, as the bench's control block runs them
POINTS = ("d0", "d1", "l0", "l1", "h0", "h1", "k0")
DARK = {"d0": "l0", "d1": "l1"}
PHOTOCURRENT = {"d0": 0.0, "d1": 0.0, "l0": 200e-15, "l1": 200e-15, "h0": 800e-15, "h1": 800e-15, "k0": 0.0}
MEASURES = ("bus_s", "bus_e", "vnw", "vddpix", "int_p", "int_s", "int_e", "charge", "g_s", "g_e",
            "n1_s", "n1_e", "tail_s", "tail_e", "supply")
READINGS = ("s", "e")

# Frames of the readout transient: photocurrent on pixel 1, pixels 2 to 4 lit at 800 fA. In frame 5
# the selection moves from pixel 1, lit, to pixel 2 at 200 fA.
FRAMES = ("0", "1", "2", "3", "4", "5")
FRAME_PHOTOCURRENT = {"0": 0.0, "1": 200e-15, "2": 400e-15, "3": 600e-15, "4": 800e-15, "5": 200e-15}
FRAME_MEASURES = ("bus_pre", "g_pre", "bus_w", "vnw_w", "vddpix_w", "int_start", "vrst_w", "int_end", "g_end",
                  "col_s", "col_r", "dds_out", "vref_w")

# integration window of the bench, s
WINDOW = 6.5e-3

# G within this of a rail means the gain stage has lost the loop
RAIL_MARGIN = 0.05

# the figure that says whether this run meets every per-sample row
PASS = "pass"

MARKER = re.compile(r"^pixel_(point|frame)\s+(\S+)\s*$", re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def blocks(text):
    """{kind: {name: {measure: text}}} from the lines that follow each pixel_point and pixel_frame marker."""
    found = {"point": {}, "frame": {}}
    known = {"point": (POINTS, MEASURES), "frame": (FRAMES, FRAME_MEASURES)}
    marks = list(MARKER.finditer(text))
    for mark, following in zip(marks, marks[1:] + [None]):
        kind, name = mark.group(1), mark.group(2)
        names, measures = known[kind]
        if name not in names:
            raise BenchError(f"unknown {kind} '{name}' in the run log")
        if name in found[kind]:
            raise BenchError(f"{kind} {name} appears twice in the run log")
        body = text[mark.end():following.start() if following else len(text)]
        values = {}
        for line in body.splitlines():
            match = VALUE.match(line)
            if match and match.group(1) in measures:
                values[match.group(1)] = match.group(2)
        found[kind][name] = values
    return found


def readings(found, names, measures, kind, missing_words):
    absent = [name for name in names if name not in found]
    if absent:
        raise BenchError(f"the run log has no {kind} {', '.join(absent)}{missing_words}")
    problems = []
    for name, values in found.items():
        for measure in measures:
            if measure not in values:
                problems.append(f"{kind} {name}: {measure} is missing")
                continue
            try:
                values[measure] = number(values[measure], f"{name}.{measure}")
            except BenchError as problem:
                problems.append(str(problem))
    if problems:
        raise BenchError("; ".join(problems))
    return found


def points(text):
    """{point: {measure: value}} of the loop part."""
    return readings(blocks(text)["point"], POINTS, MEASURES, "point", "")


def frames(text):
    """{frame: {measure: value}} of the readout transient; a frame whose window the run never reached is refused."""
    return readings(blocks(text)["frame"], FRAMES, FRAME_MEASURES, "frame",
                    " (the readout transient did not reach its sample window)")


def worst(values):
    """The value of largest magnitude, sign kept; the first of equals."""
    return max(values, key=abs)


def check_rails(level, vddpix, where):
    if not RAIL_MARGIN < level < vddpix - RAIL_MARGIN:
        raise BenchError(f"G sits at a rail at {where}: {level:.3f} V with VDDPIX at {vddpix:.3f} V")


def loop_figures(found):
    """The loop part's figures; refuses a run whose G sits at a rail.

    The injection efficiency is read at the end of the window. At the end of the settle a dark
    point below 85 C still carries the tail of G creeping up through MIN's gate capacitance, which
    a lit point does not, so that reading is printed apart."""
    for name, point in found.items():
        for reading in READINGS:
            check_rails(point[f"g_{reading}"], point["vddpix"], f"point {name}")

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
        # net dark current into the held INT at the end of the window, bottom and top of the range (review case INT-1)
        "int_dark_fa": worst([1e15 * found[name]["int_e"] for name in DARK]),
        # its change from the bottom to the top of the INT range (review case DR-4)
        "int_leak_change_fa": 1e15 * (found["d1"]["int_e"] - found["d0"]["int_e"]),
    }


def readout_figures(found):
    """The readout transient's figures; refuses a run whose G sits at a rail in any frame."""
    for name, frame in found.items():
        for reading in ("g_pre", "g_end"):
            check_rails(frame[reading], frame["vddpix_w"], f"frame {name}")

    hold = {name: 1e3 * (frame["bus_w"] - frame["vnw_w"]) for name, frame in found.items()}
    out = {name: frame["dds_out"] - frame["vref_w"] for name, frame in found.items()}
    rise = {name: frame["int_end"] - frame["int_start"] for name, frame in found.items()}
    first, last = out["1"], out["4"]
    span = last - first
    if span <= 0:
        raise BenchError(f"OUT does not rise from the 200 fA frame to the 800 fA frame ({1e3 * first:.2f} mV, "
                         f"{1e3 * last:.2f} mV), so the transfer has no span")
    deviation = [abs(out[name] - (first + span * (FRAME_PHOTOCURRENT[name] - 200e-15) / 600e-15)) for name in ("2", "3")]
    step = rise["4"] - rise["3"]
    if step <= 0:
        raise BenchError("INT rises no more in the 800 fA frame than in the 600 fA frame")
    sampled = {name: frame["col_s"] - frame["col_r"] for name, frame in found.items()}
    if sampled["4"] - sampled["0"] <= 0:
        raise BenchError("the sampled difference V_s - V_r is no larger in the 800 fA frame than in the dark one")
    figures = {
        "bus_hold_mv": worst(hold.values()),
        "dds_dark_mv": 1e3 * out["0"],
        "dds_swing_v": out["4"] - out["0"],
        "dds_nonlin_pct": 100 * max(deviation) / span,
        # the column's gain on the frames' sampled differences, C / (2 C_F) = 5.5 by design
        "dds_gain": (out["4"] - out["0"]) / (sampled["4"] - sampled["0"]),
        # BUS against VNW just before the reset that starts the first integration after power-up (review case DR-8)
        "bus_first_rst_mv": 1e3 * (found["0"]["bus_pre"] - found["0"]["vnw_w"]),
        # INT against VRST 9 us after each integration-start reset is released (review case DR-4)
        "int_kick_mv": worst([1e3 * (frame["int_start"] - frame["vrst_w"]) for frame in found.values()]),
        # frame 1's signal over 200 fA's worth, taken between the two brightest frames (review case DR-9)
        "charge_ratio_f1": (rise["1"] - rise["0"]) / step,
        # what the just-deselected lit anode adds to the next pixel's 200 fA frame (review case R3-4)
        "crosstalk_pct": 100 * (rise["5"] - rise["1"]) / step,
        "int_top_v": max(frame["int_end"] for frame in found.values()),
        "out_top_v": max(frame["dds_out"] for frame in found.values()),
    }
    for name in FRAMES:
        figures[f"bus_hold_f{name}_mv"] = hold[name]
        figures[f"dds_out_f{name}_mv"] = 1e3 * out[name]
        figures[f"int_rise_f{name}_mv"] = 1e3 * rise[name]
    return figures


def per_sample_rows(path=LIMITS):
    """(row, figure, min, max) of every row that each run must meet alone: the pixel bench's rows with no
    statistic over samples, stretch rows and the pass row itself left out."""
    path = pathlib.Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"limits file {path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise BenchError(f"limits file {path} cannot be read: {problem}") from None
    rows = []
    for entry in table.get("spec", []):
        figure = str(entry.get("figure", ""))
        bench, _, name = figure.partition(".")
        if bench != "pixel" or name == PASS or entry.get("statistic") or entry.get("stretch"):
            continue
        low, high = entry.get("min"), entry.get("max")
        if low is None and high is None:
            raise BenchError(f"limits file {path}: row {entry.get('name')} has neither min nor max")
        rows.append((entry.get("name"), name, low, high))
    if not rows:
        raise BenchError(f"limits file {path} has no per-sample row of the pixel bench")
    return rows


def passes(figures, rows):
    """1 when every per-sample row holds, else 0; a row whose figure this script does not give is an error."""
    unknown = sorted({name for _, name, _, _ in rows if name not in figures})
    if unknown:
        raise BenchError(f"the limits name figures that the pixel post does not give: {', '.join(unknown)}")
    held = all((low is None or figures[name] >= low) and (high is None or figures[name] <= high)
               for _, name, low, high in rows)
    return 1 if held else 0


def figures(text, rows):
    """Every figure of one run's log, pass included."""
    found = loop_figures(points(text)) | readout_figures(frames(text))
    found[PASS] = passes(found, rows)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tobpix.pixel", description=__doc__)
    parser.add_argument("log", nargs="?", type=pathlib.Path,
                        help="ngspice output of one run (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--limits", type=pathlib.Path, default=LIMITS,
                        help="the project's copy of the limits file, for pass (default: %(default)s)")
    arguments = parser.parse_args(argv)
    log = arguments.log
    if log is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("give the run log, or run under signoff with SIGNOFF_DIR set")
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        found = figures(log.read_text(), per_sample_rows(arguments.limits))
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
