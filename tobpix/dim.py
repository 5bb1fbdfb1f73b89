"""The dim end of the transfer on the stand-in cluster: python -m tobpix.dim."""

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import sys
import time

from tobpix import pixel, standin
from tobpix.bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "sky130" / "bench" / "dim.spice"
OUT = ROOT / "build" / "dim"

# photocurrent on pixel 1 in each frame, A
PHOTOCURRENT = {"0": 0.0, "1": 20e-15, "2": 50e-15, "3": 200e-15}
FRAMES = tuple(PHOTOCURRENT)
DARK, BRIGHT = "0", "3"

# largest deviation from the line through the dark and 200 fA frames, %
TARGETS = {"1": 10.0, "2": 5.0}

NOTE = ("Dim end of the transfer: OUT - VREF and the rise of INT in frames of 0, 20, 50 and 200 fA on pixel 1, on the "
        "extracted cluster with the kit photodiode's rs_int set to zero and the column from its schematic. The "
        "deviation is that of OUT from the line through the dark and 200 fA frames, in % of the line's rise above "
        "dark. These are design targets and sign nothing off.")

TIME = re.compile(r"0|\{(?:(\d+)\*)?tf(\+10n)?\}")
LEVEL = re.compile(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


# deck

def level(text):
    found = LEVEL.fullmatch(text)
    if found is None:
        raise BenchError(f"Iph1f's pwl has a level '{text}' that is not a plain number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def schedule(text):
    """Pixel 1's photocurrent in each frame that the control block reads, from Iph1f's pwl."""
    text = re.sub(r"\n\+", " ", text)
    source = re.search(r"^Iph1f\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", text, re.IGNORECASE | re.MULTILINE)
    if source is None:
        raise BenchError("the deck has no pwl source Iph1f")
    words = source.group(1).split()
    if not words or len(words) % 2:
        raise BenchError("Iph1f's pwl does not pair its times and levels")

    # each corner of the pwl as (frame, after the step) and its level
    corners = []
    for moment, value in zip(words[::2], words[1::2]):
        found = TIME.fullmatch(moment)
        if found is None:
            raise BenchError(f"Iph1f's pwl has a time '{moment}' that is not a frame boundary")
        frame = 0 if moment == "0" else int(found.group(1) or 1)
        corners.append(((frame, bool(found.group(2))), level(value)))
    if [moment for moment, _ in corners] != sorted({moment for moment, _ in corners}):
        raise BenchError("Iph1f's pwl times do not rise")
    if corners[0][0] != (0, False):
        raise BenchError("Iph1f's pwl does not start at 0")

    loop = re.search(r"echo\s+pixel_frame\b", text)
    count = re.search(r"^\s*while\s+k\s*<\s*(\d+)\s*$", text, re.MULTILINE)
    if loop is None or count is None or count.start() > loop.start():
        raise BenchError("the deck's control block has no frame loop that echoes pixel_frame")

    currents = []
    for frame in range(int(count.group(1))):
        held = [index for index, ((start, _), _) in enumerate(corners) if start <= frame]
        index = held[-1]
        if index + 1 < len(corners) and corners[index + 1][1] != corners[index][1]:
            raise BenchError(f"Iph1f is not flat through frame {frame}")
        currents.append(corners[index][1])
    return currents


def check_schedule(text):
    currents = schedule(text)
    expected = list(PHOTOCURRENT.values())
    if len(currents) != len(expected) or not all(
            math.isclose(found, wanted, rel_tol=1e-9, abs_tol=1e-21) for found, wanted in zip(currents, expected)):
        read = ", ".join(f"{1e15 * current:g}" for current in currents)
        raise BenchError(f"the deck reads frames at {read} fA; this script takes "
                         f"{', '.join(f'{1e15 * current:g}' for current in expected)} fA")


# log

def frames(text):
    """{frame: {measure: value}}; a loop point, a frame too many or too few, or an unreadable reading is refused."""
    found = pixel.blocks(text)
    if found["point"]:
        raise BenchError(f"the run log holds loop points ({', '.join(found['point'])}), which the dim bench has not")
    extra = sorted(set(found["frame"]) - set(FRAMES))
    if extra:
        raise BenchError(f"the run log holds frame {', '.join(extra)}; the dim bench has {len(FRAMES)} frames")
    return pixel.readings(found["frame"], FRAMES, pixel.FRAME_MEASURES, "frame",
                          " (the transient did not reach its sample window)")


def deviation(out, name):
    """OUT of a frame against the line through the dark and 200 fA frames, in % of that line's rise above dark."""
    rise = (out[BRIGHT] - out[DARK]) * PHOTOCURRENT[name] / PHOTOCURRENT[BRIGHT]
    return 100 * (out[name] - out[DARK] - rise) / rise


def figures(found):
    """OUT - VREF and the INT rise of every frame in mV, and the deviation of each frame with a target."""
    for name, frame in found.items():
        for reading in ("g_pre", "g_end"):
            pixel.check_rails(frame[reading], frame["vddpix_w"], f"frame {name}")

    out = {name: 1e3 * (frame["dds_out"] - frame["vref_w"]) for name, frame in found.items()}
    if out[BRIGHT] <= out[DARK]:
        raise BenchError(f"OUT does not rise from the dark frame to the 200 fA frame ({out[DARK]:.2f} mV, "
                         f"{out[BRIGHT]:.2f} mV), so the line has no slope")

    result = {}
    for name, frame in found.items():
        result[f"out_f{name}_mv"] = out[name]
        result[f"int_rise_f{name}_mv"] = 1e3 * (frame["int_end"] - frame["int_start"])
    for name in TARGETS:
        result[f"dev_f{name}_pct"] = deviation(out, name)
    return result


def met(name, value):
    return abs(value) <= TARGETS[name]


def post(output):
    found = frames(output)
    return figures(found), [(f"frame {name}", frame["vddpix_w"]) for name, frame in found.items()]


# report

COLUMNS = ("corner", "frame", "I (fA)", "OUT - VREF (mV)", "INT rise (mV)", "deviation (%)", "target (%)", "verdict")


def rows(outcome):
    """The table rows of one corner's run."""
    corner = outcome.point.corner
    if not outcome.figures:
        return [[corner, "", "", "", "", "", "", f"run failed: {outcome.error}"]]
    lines = []
    for name in FRAMES:
        line = [corner, name, f"{1e15 * PHOTOCURRENT[name]:g}", f"{outcome.figures[f'out_f{name}_mv']:.2f}",
                f"{outcome.figures[f'int_rise_f{name}_mv']:.2f}", "", "", ""]
        if name in TARGETS:
            value = outcome.figures[f"dev_f{name}_pct"]
            line[5:] = [f"{value:+.2f}", f"{TARGETS[name]:g}", "met" if met(name, value) else "missed"]
        lines.append(line)
    return lines


def table(lines):
    widths = [max(len(title), *(len(line[index]) for line in lines)) for index, title in enumerate(COLUMNS)]
    text = ["  ".join(title.ljust(width) for title, width in zip(COLUMNS, widths)).rstrip()]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text)


def markdown(note, lines):
    text = [note, "", "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    text += ["| " + " | ".join(cell.replace("|", "/") for cell in line) + " |" for line in lines]
    return "\n".join(text) + "\n"


def record(outcome):
    entry = {"corner": outcome.point.corner, "folder": str(outcome.folder), "seconds": round(outcome.seconds, 2),
             "error": outcome.error, "note": outcome.note, "figures": outcome.figures, "frames": []}
    for name in FRAMES if outcome.figures else ():
        frame = {"frame": name, "photocurrent": PHOTOCURRENT[name], "out_mv": outcome.figures[f"out_f{name}_mv"],
                 "int_rise_mv": outcome.figures[f"int_rise_f{name}_mv"]}
        if name in TARGETS:
            value = outcome.figures[f"dev_f{name}_pct"]
            frame |= {"deviation_pct": value, "target_pct": TARGETS[name], "met": met(name, value)}
        entry["frames"].append(frame)
    return entry


# run

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m tobpix.dim", description=__doc__)
    parser.add_argument("--corner", action="append", help="run this corner only; may be repeated (default: all)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="runs at once (default: the cores this process may use, %(default)s)")
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="run folder (default: %(default)s)")
    parser.add_argument("--limits", type=pathlib.Path, default=standin.LIMITS,
                        help="limits file whose corners are run (default: %(default)s)")
    parser.add_argument("--deck", type=pathlib.Path, default=DECK, help="bench deck (default: %(default)s)")
    parser.add_argument("--netlist", type=pathlib.Path, default=standin.NETLIST,
                        help="netlist from 'signoff extract' (default: %(default)s)")
    parser.add_argument("--cell", type=pathlib.Path, action="append", dest="cells",
                        help="schematic netlist of a cell with no layout yet; may be repeated (default: the column's)")
    parser.add_argument("--timeout", type=float, default=standin.TIMEOUT,
                        help="seconds for one run (default: %(default)s)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    return options


def main(argv=None):
    options = arguments(argv)
    out = options.out
    shown = standin.shown

    # inputs
    try:
        out.mkdir(parents=True, exist_ok=True)
        standin.clear(out)
        if shutil.which("ngspice") is None:
            raise standin.StandinError("ngspice is not on PATH")
        corners, _ = standin.read_limits(options.limits)
        names = options.corner or list(corners)
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise standin.StandinError(f"unknown corner {', '.join(unknown)}; the limits file has {', '.join(corners)}")
        if not options.deck.is_file():
            raise standin.StandinError(f"bench deck {options.deck} is missing; run 'make build' first")
        text = options.deck.read_text()
        check_schedule(text)
        body = standin.bench_body(text, shown(options.deck))
        if not options.netlist.is_file():
            raise standin.StandinError(f"extracted netlist {options.netlist} is missing; run 'signoff extract' first")
        cells = [path.resolve() for path in (options.cells if options.cells is not None else standin.CELLS)]
        absent = [shown(path) for path in cells if not path.is_file()]
        if absent:
            raise standin.StandinError(f"schematic netlist {', '.join(absent)} is missing; run 'make build' first")
        netlist = out / f"{options.netlist.stem}.standin.spice"
        netlist.write_text(standin.stand_in(options.netlist.read_text()))
        points = [standin.Point(name) for name in dict.fromkeys(names)]
        jobs = [(point, standin.deck(corners[point.corner], point, netlist.resolve(), body, "dim", cells),
                 out / "runs" / point.name, standin.supply(corners[point.corner], point)) for point in points]
    except (standin.StandinError, BenchError) as problem:
        print(f"dim: {problem} (run folder {shown(out)})", file=sys.stderr)
        return 1

    # runs
    print(NOTE)
    print(f"Run folder: {shown(out)}; {len(points)} runs, {min(options.jobs, len(points))} at once")
    start = time.monotonic()
    outcomes = standin.run_all(jobs, options.jobs, options.timeout, None, "dim", post=post)
    total = time.monotonic() - start
    print(f"Total: {total:.1f} s for {len(points)} runs")

    # report
    ordered = [outcomes[point] for point in points]
    lines = [line for outcome in ordered for line in rows(outcome)]
    print()
    print(table(lines))
    (out / "table.md").write_text(markdown(f"{NOTE} Run folder: {shown(out)}. Total {total:.0f} s.", lines))
    report = {
        "note": NOTE, "folder": str(out.resolve()), "limits": str(options.limits), "deck": str(options.deck),
        "netlist": str(options.netlist), "standin_netlist": str(netlist), "cells": [str(path) for path in cells],
        "photocurrents": PHOTOCURRENT, "targets_pct": TARGETS, "total_seconds": round(total, 2),
        "runs": [record(outcome) for outcome in ordered],
    }
    (out / "report.json").write_text(json.dumps(report, indent=1) + "\n")

    failed = [outcome for outcome in ordered if not outcome.figures]
    if failed:
        print(f"dim: {len(failed)} of {len(ordered)} runs gave no figures (run folder {shown(out)}):", file=sys.stderr)
        for outcome in failed:
            print(f"  {shown(outcome.folder)}: {outcome.error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
