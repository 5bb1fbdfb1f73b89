"""Hold of M1's gate AZG and of the load's gate line PBIAS after auto-zero release, over the limits file's corners."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import sys

from .. import bench, netlist
from ..blocks import cluster4, column
from ..kits import get

# hold and leak decks
CLUSTER_DEVICES = ("SAZ", "SAZG", "SAZN", "CAZ1", "CAZ2", "M1", "MIAZN", "MIAZP")
COLUMN_DEVICES = ("CPB1", "CPB2", "CPB3", "CPB4")
INSIDE = ("AZG", "AZB", "PBIAS")
HELD = ("VSS", "VDDPIX", "VNW", "VCOM", "G", "PBD", "BUS", "TAIL", "N1", "AZ")
FIGURES = ("az_kick_mv", "pb_kick_mv", "az_drift_mv", "pb_drift_mv")
LEAK_FIGURES = ("pb_leak_fa", "sazg_leak_fa", "sazn_leak_fa", "pb_cap_ff")

# bias deck: the column's mirrors and reference half with the cluster's half of the gain stage
GAIN_HALF = ("M1", "M1C", "ML", "MLC")
REFERENCE_NETS = ("VDD", "VSS", "VCOM", "IREF", "TAIL", "PB", "PB2", "PCAS", "NCAS", "N1R", "N2R", "PBD")
BIAS_NETS = REFERENCE_NETS + ("VDDPIX", "N1", "N2", "AZG", "G", "PBIAS")
BIAS_FIGURES = ("pbias_v", "balance_fa", "load_ns", "input_ns")
IREF = 100e-9

LIMITS = bench.ROOT / "signoff" / "tobpix_sky130.limits.toml"

# at M1's gate, over the 8 ms of settle and integration
LIMIT_MV = 0.5

# held levels, V. G and PBIAS meet while AZ is asserted, where the bias deck puts them at 0.68 to 0.91 V.
G_LEVELS = (0.7, 0.85, 1.0, 1.15)
PBD_OFFSETS_MV = (0.0, 5.0, -5.0)
TAIL = 0.3
N1 = 0.5

# release and hold window, s
RELEASE = 50e-6
EDGE = 1e-6
EDGES = (100e-9, 1e-6, 2e-6)
START = RELEASE + 100e-6
STOP = RELEASE + 8e-3
STEP = 1e-6

# capacitance probe, far above the junctions' corner C/g
FREQUENCY = 1e3

# slopes of the balance, at DC in effect
BALANCE_FREQUENCY = 1.0

# the machine is shared
JOBS = min(4, os.cpu_count() or 1)


@dataclasses.dataclass(frozen=True)
class Case:
    corner: str
    g: float = 1.0
    pbd_mv: float = 0.0
    edge: float = EDGE

    @property
    def pbd(self):
        return self.g + self.pbd_mv / 1000

    def __str__(self):
        return f"{self.corner} G={self.g:g} PBD{self.pbd_mv:+g}mV edge={self.edge * 1e6:g}us"

    def folder(self):
        return f"{self.corner}_{self.g:g}_{self.pbd_mv:+g}_{self.edge * 1e9:g}ns"


@dataclasses.dataclass
class Verdict:
    passed: bool
    worst: str
    drift_mv: float
    gain: float
    input_mv: float
    limit_mv: float

    def __str__(self):
        state = "pass" if self.passed else "FAIL"
        return (f"az_hold {state}: worst {self.worst}, PBIAS drift {self.drift_mv:+.4f} mV times {self.gain:.3f} "
                f"is {self.input_mv:+.4f} mV at M1's gate against {self.limit_mv:g} mV")


def held_only(devices, inside, held):
    loose = sorted({net for d in devices for net in d.pins} - set(inside) - set(held))
    if loose:
        raise bench.BenchError(f"the bench's devices reach nets it does not hold: {', '.join(loose)}")
    return devices


def auto_zero_devices(kit, cluster=None, reference=None):
    cluster = cluster or cluster4.topology()
    reference = reference or column.topology(kit)
    devices = [cluster.device(name) for name in CLUSTER_DEVICES] + [reference.device(name) for name in COLUMN_DEVICES]
    return cluster.name, reference.name, held_only(devices, INSIDE, HELD)


def bias_devices(kit, cluster=None, reference=None):
    """The column's devices wholly on the reference nets, less dummies, and the cluster's half of the gain stage."""
    cluster = cluster or cluster4.topology()
    reference = reference or column.topology(kit)
    mirrors = [d for d in reference.devices
               if d.kind != "instance" and set(d.pins) <= set(REFERENCE_NETS) and len(set(d.pins)) > 1]
    half = held_only([cluster.device(name) for name in GAIN_HALF], BIAS_NETS, ())
    return cluster.name, reference.name, mirrors, half


def ammetered(device):
    """The device with its PBIAS terminal on a net of its own, which the leak deck joins back through a 0 V source."""
    nets = {terminal: f"PBIAS_{device.name}" if net == "PBIAS" else net for terminal, net in device.nets.items()}
    return dataclasses.replace(device, nets=nets)


def corner_values(corner, kit):
    return dict(corner=corner["name"], process=corner["process"], vdd=corner["vdd"], temp=corner["temp"],
                library=bench.model_library(kit, corner["process"]), vcom=kit.LEVELS["vcom"])


def values(corner, case, kit, cluster, reference, diffusion, split=()):
    cluster_name, column_name, devices = auto_zero_devices(kit, cluster, reference)
    devices = [ammetered(d) if d.name in split else d for d in devices]
    return dict(corner_values(corner, kit), cluster=cluster_name, column=column_name,
                devices=[netlist.device_line(d, kit, diffusion) for d in devices],
                g=case.g, pbd=f"{case.pbd:.6g}", bus=kit.LEVELS["vnw"], tail=TAIL, n1=N1)


def deck(corner, case=None, kit=None, cluster=None, reference=None, diffusion=True):
    kit = kit or get("sky130")
    case = case or Case(corner["name"])
    return bench.render("az_hold.spice.j2", release=RELEASE, edge=case.edge, start=START, stop=STOP, step=STEP,
                        **values(corner, case, kit, cluster, reference, diffusion))


def leak_deck(corner, case=None, pbias=None, kit=None, cluster=None, reference=None, diffusion=True):
    kit = kit or get("sky130")
    case = case or Case(corner["name"])
    return bench.render("az_leak.spice.j2", pbias=case.g if pbias is None else pbias, frequency=FREQUENCY,
                        **values(corner, case, kit, cluster, reference, diffusion, split=("SAZG", "SAZN")))


def bias_deck(corner, kit=None, cluster=None, reference=None, diffusion=True):
    kit = kit or get("sky130")
    cluster_name, column_name, mirrors, half = bias_devices(kit, cluster, reference)
    return bench.render("az_bias.spice.j2", cluster=cluster_name, column=column_name, iref=IREF,
                        frequency=BALANCE_FREQUENCY,
                        reference=[netlist.device_line(d, kit, diffusion) for d in mirrors],
                        half=[netlist.device_line(d, kit, diffusion) for d in half],
                        **corner_values(corner, kit))


def measure(corner, base, case=None, **options):
    case = case or Case(corner["name"])
    return bench.run(deck(corner, case, **options), base, f"az_hold_{case.folder()}", FIGURES)


def measure_leak(corner, base, case=None, pbias=None, **options):
    case = case or Case(corner["name"])
    return bench.run(leak_deck(corner, case, pbias, **options), base, f"az_leak_{case.folder()}", LEAK_FIGURES)


def measure_bias(corner, base, **options):
    return bench.run(bias_deck(corner, **options), base, f"az_bias_{corner['name']}", BIAS_FIGURES)


def load_gain(figures):
    """gm(ML) / gm(M1) as the balance sees it, the millivolts on AZG that undo one on PBIAS."""
    for name in ("load_ns", "input_ns"):
        if name not in figures:
            raise bench.BenchError(f"{name} is missing")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise bench.BenchError(f"{name} = {value!r} is not a positive number")
    return figures["load_ns"] / figures["input_ns"]


def hand_drift_mv(leak_fa, cap_ff, seconds=STOP - START):
    """Drift of a node that a constant current charges, I t / C."""
    return leak_fa / cap_ff * seconds * 1e3


def judge(figures, limit=LIMIT_MV):
    """Judges pb_drift_mv times load_gain of every case, keyed by case, and names the worst."""
    if not figures:
        raise bench.BenchError("no cases to judge")
    referred = {}
    for case, found in figures.items():
        for name in ("pb_drift_mv", "load_gain"):
            if name not in found:
                raise bench.BenchError(f"{case}: {name} is missing")
            value = found[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise bench.BenchError(f"{case}: {name} = {value!r} is not a number")
        if found["load_gain"] <= 0:
            raise bench.BenchError(f"{case}: load_gain = {found['load_gain']!r} is not a positive number")
        referred[case] = (found["pb_drift_mv"], found["load_gain"])
    worst = max(referred, key=lambda case: abs(referred[case][0] * referred[case][1]))
    drift, gain = referred[worst]
    return Verdict(abs(drift * gain) <= limit, worst, drift, gain, drift * gain, limit)


def hold_and_leak(corner, base, case, options):
    """The hold run, then the leak run with PBIAS where the release left it."""
    held = measure(corner, base, case, **options)
    pbias = case.g + held.figures["pb_kick_mv"] / 1000
    return held, measure_leak(corner, base, case, pbias, **options)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tobpix.checks.az_hold", description=__doc__)
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: every corner)")
    parser.add_argument("--g", type=float, action="append", help=f"level of G and PBIAS in V (default: {G_LEVELS})")
    parser.add_argument("--pbd", type=float, action="append",
                        help=f"PBD less PBIAS in mV (default: {PBD_OFFSETS_MV})")
    edges = " and ".join(f"{edge:g}" for edge in EDGES if edge != EDGE)
    parser.add_argument("--edge", type=float, action="append",
                        help=f"fall time of AZ in s (default: {EDGE:g}; the notes also run {edges})")
    parser.add_argument("--out", type=pathlib.Path, default=bench.ROOT / "build" / "bench" / "az_hold")
    parser.add_argument("--no-diffusion", action="store_true",
                        help="drop the drawn source and drain diffusion, as in the schematic netlist")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default: {JOBS})")
    arguments = parser.parse_args(argv)

    table = bench.corners(LIMITS)
    names = arguments.corner or list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        parser.error(f"corners not in {LIMITS.name}: {', '.join(unknown)}")
    cases = [Case(name, g, pbd, edge)
             for edge in arguments.edge or [EDGE]
             for g in arguments.g or G_LEVELS
             for pbd in arguments.pbd or PBD_OFFSETS_MV
             for name in names]
    options = dict(diffusion=not arguments.no_diffusion)

    with concurrent.futures.ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        biases = {name: pool.submit(measure_bias, table[name], arguments.out, **options) for name in names}
        holds = {case: pool.submit(hold_and_leak, table[case.corner], arguments.out, case, options) for case in cases}
        biases = {name: future.result() for name, future in biases.items()}
        holds = {case: future.result() for case, future in holds.items()}

    gains = {name: load_gain(result.figures) for name, result in biases.items()}
    print(f"{'corner':8} {'PBIAS (V)':>9} {'balance (fA)':>12} {'gm ML (nS)':>10} {'gm M1 (nS)':>10} {'ratio':>6}")
    for name, result in biases.items():
        found = result.figures
        print(f"{name:8} {found['pbias_v']:9.4f} {found['balance_fa']:+12.2f} {found['load_ns']:10.1f} "
              f"{found['input_ns']:10.1f} {gains[name]:6.3f}")
    print()

    print(f"{'corner':8} {'G (V)':>6} {'PBD (mV)':>8} {'edge (us)':>9} {'AZG kick':>9} {'PBIAS kick':>10} "
          f"{'AZG drift':>10} {'PBIAS drift':>11} {'I t / C':>8} {'at M1':>8} {'SAZG (fA)':>9} {'SAZN (fA)':>9} "
          f"{'net (fA)':>9} {'C (fF)':>7}")
    for case, (held, leak) in holds.items():
        found, probe = held.figures, leak.figures
        hand = hand_drift_mv(probe["pb_leak_fa"], probe["pb_cap_ff"])
        print(f"{case.corner:8} {case.g:6.3f} {case.pbd_mv:+8g} {case.edge * 1e6:9g} {found['az_kick_mv']:+9.4f} "
              f"{found['pb_kick_mv']:+10.4f} {found['az_drift_mv']:+10.4f} {found['pb_drift_mv']:+11.5f} "
              f"{hand:+8.5f} {found['pb_drift_mv'] * gains[case.corner]:+8.4f} {probe['sazg_leak_fa']:+9.3f} "
              f"{probe['sazn_leak_fa']:+9.3f} {probe['pb_leak_fa']:+9.3f} {probe['pb_cap_ff']:7.1f}")
    referred = {str(case): dict(held.figures, load_gain=gains[case.corner]) for case, (held, _) in holds.items()}
    verdict = judge(referred)
    print(verdict)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
