"""Drift of the auto-zero node AZG while C_AZ holds the gain-stage offset, over the limits file's corners."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import sys

from .. import bench, netlist
from ..blocks import cluster4
from ..kits import get

DEVICES = ("SAZ", "SAZG", "SAZX", "SAZD", "CAZ", "M1", "MIAZN", "MIAZP", "MIAZDN", "MIAZDP")
HELD = ("VSS", "VDDPIX", "VNW", "VCOM", "G", "BUS", "TAIL", "N1", "AZ")
FIGURES = ("az_kick_mv", "az_drift_mv", "az_bias_mv")
LEAK_FIGURES = ("az_leak_fa", "az_cap_ff")
LIMITS = bench.ROOT / "signoff" / "tobpix_sky130.limits.toml"

# 6 fA on 100 fF for the 8 ms of settle and integration
DRIFT_LIMIT_MV = 0.5

# held levels, V; G sits at VCOM plus the pair's offset
G = 0.85
G_LEVELS = (0.8475, 0.85, 0.8525)
TAIL = 0.3
N1 = 0.5

# release and hold window, s
RELEASE = 50e-6
EDGE = 1e-6
START = RELEASE + 100e-6
STOP = RELEASE + 8e-3
STEP = 1e-6

# capacitance probe, well above the junction corner C/g
FREQUENCY = 1e3


@dataclasses.dataclass
class Verdict:
    passed: bool
    worst: str
    drift_mv: float
    limit_mv: float

    def __str__(self):
        state = "pass" if self.passed else "FAIL"
        return f"az_hold {state}: worst {self.worst}, drift {self.drift_mv:+.4f} mV against {self.limit_mv:g} mV"


def path_lines(kit, topology=None, diffusion=True):
    topology = topology or cluster4.topology()
    devices = [topology.device(name) for name in DEVICES]
    inside = {"AZG", "AZB", "AZD", "AZX"}
    loose = sorted({net for d in devices for net in d.pins} - inside - set(HELD))
    if loose:
        raise bench.BenchError(f"the auto-zero path reaches nets the bench does not hold: {', '.join(loose)}")
    return topology.name, [netlist.device_line(d, kit, diffusion) for d in devices]


def values(corner, g, kit, topology, diffusion):
    cell, lines = path_lines(kit, topology, diffusion)
    return dict(corner=corner["name"], process=corner["process"], vdd=corner["vdd"], temp=corner["temp"],
                library=bench.model_library(kit, corner["process"]), cell=cell, devices=lines, g=g,
                bus=kit.LEVELS["vnw"], vcom=kit.LEVELS["vcom"], tail=TAIL, n1=N1)


def deck(corner, g=G, kit=None, topology=None, diffusion=True):
    kit = kit or get("sky130")
    return bench.render("az_hold.spice.j2", release=RELEASE, edge=EDGE, start=START, stop=STOP, step=STEP,
                        **values(corner, g, kit, topology, diffusion))


def leak_deck(corner, bias_mv, g=G, kit=None, topology=None, diffusion=True):
    kit = kit or get("sky130")
    return bench.render("az_leak.spice.j2", bias_mv=bias_mv, frequency=FREQUENCY,
                        **values(corner, g, kit, topology, diffusion))


def measure(corner, base, g=G, kit=None, topology=None, diffusion=True):
    return bench.run(deck(corner, g, kit, topology, diffusion), base, f"az_hold_{corner['name']}_{g:g}", FIGURES)


def measure_leak(corner, bias_mv, base, g=G, kit=None, topology=None, diffusion=True):
    return bench.run(leak_deck(corner, bias_mv, g, kit, topology, diffusion), base,
                     f"az_leak_{corner['name']}_{g:g}", LEAK_FIGURES)


def relaxed_drift_mv(bias_mv, leak_fa, cap_ff, seconds=STOP - START):
    """Drift of a node relaxing towards G through a junction that is linear at this bias."""
    tau = cap_ff * bias_mv / leak_fa * 1e-3
    return -bias_mv * (1 - math.exp(-seconds / tau))


def judge(figures, limit=DRIFT_LIMIT_MV):
    """Judges az_drift_mv of every corner, keyed by corner, and names the worst."""
    if not figures:
        raise bench.BenchError("no corners to judge")
    drifts = {}
    for corner, found in figures.items():
        if "az_drift_mv" not in found:
            raise bench.BenchError(f"{corner}: az_drift_mv is missing")
        value = found["az_drift_mv"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise bench.BenchError(f"{corner}: az_drift_mv = {value!r} is not a number")
        drifts[corner] = value
    worst = max(drifts, key=lambda corner: abs(drifts[corner]))
    return Verdict(abs(drifts[worst]) <= limit, worst, drifts[worst], limit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tobpix.checks.az_hold", description=__doc__)
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: every corner)")
    parser.add_argument("--g", type=float, action="append", help=f"level of G in V (default: {G_LEVELS})")
    parser.add_argument("--out", type=pathlib.Path, default=bench.ROOT / "build" / "bench" / "az_hold")
    parser.add_argument("--no-diffusion", action="store_true",
                        help="drop the drawn source and drain diffusion, as in the schematic netlist")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    table = bench.corners(LIMITS)
    names = arguments.corner or list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        parser.error(f"corners not in {LIMITS.name}: {', '.join(unknown)}")
    levels = arguments.g or list(G_LEVELS)
    runs = [(name, g) for g in levels for name in names]

    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {run: pool.submit(measure, table[run[0]], arguments.out, run[1],
                                    diffusion=not arguments.no_diffusion) for run in runs}
        results = {run: future.result() for run, future in futures.items()}

    print(f"{'corner':8} {'G (V)':>7} {'kick (mV)':>10} {'drift (mV)':>11} {'run (s)':>8}")
    for (name, g), result in results.items():
        found = result.figures
        print(f"{name:8} {g:7.4f} {found['az_kick_mv']:10.3f} {found['az_drift_mv']:11.4f} {result.seconds:8.1f}")
    verdict = judge({f"{name} G={g:g}": result.figures for (name, g), result in results.items()})
    print(verdict)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
