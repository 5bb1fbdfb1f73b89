"""Charge that each logic edge couples into the cluster's quiet nodes, from the wiring capacitances of the extraction."""

import argparse
import dataclasses
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "extracted" / "tobpix_cluster4.spice"
EXTRACT = "signoff extract signoff/tobpix_sky130.toml tobpix_cluster4"

# names as the project writes them, keyed by the extraction's name in lower case
QUIET = {"bus": "BUS", "azg": "AZG", "g": "G", "int": "INT"}
LINES = {name.lower(): name for name in (
    "RST", "AZ", "AZB", "PREB", "SEL1", "SEL2", "SEL3", "SEL4", "SEL1B", "SEL2B", "SEL3B", "SEL4B", "RSEL")}

WINDOW, SETTLE, FRAME_START = "window", "settle", "frame start"
PHASES = {"RST": WINDOW, "AZ": SETTLE, "AZB": SETTLE, "PREB": SETTLE}
PHASE_ORDER = (WINDOW, SETTLE, FRAME_START)

# edge that matters in the settle, +1 rising and -1 falling
EDGE_SIGN = {"AZ": -1, "AZB": +1, "PREB": +1}

# budgets
SWING = 1.8  # V, the nominal logic swing; the 1.62 V corners couple less
FRAME_CURRENT = 200e-15  # A, the frame the window budgets are taken from
INTEGRATION = 6.5e-3  # s, RST's fall at 1591 us to SHS at 8092 us
WINDOW_SHARE = 0.01  # BUS, AZG and G carry a kick in RST's fall into INT as signal
INT_SHARE = 0.10  # the DDS subtracts the same kick on INT at both resets (review case DR-4)
DIM_CURRENT = 20e-15  # A, the dim frame that must refill a downward kick before the window
SETTLE_TIME = 1.5e-3  # s, 80 us to 1580 us

WINDOW_BUDGET = FRAME_CURRENT * INTEGRATION * WINDOW_SHARE
INT_BUDGET = FRAME_CURRENT * INTEGRATION * INT_SHARE
SETTLE_BUDGET = DIM_CURRENT * SETTLE_TIME

WITHIN, OVER, REZEROED = "within", "over", "re-zeroed"
ATTO = 1e18

CAPACITOR = re.compile(r"cw\S*", re.IGNORECASE)


class CouplingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Coupling:
    line: str
    node: str
    farads: float

    @property
    def charge(self):
        return self.farads * SWING

    @property
    def phase(self):
        return PHASES.get(self.line, FRAME_START)

    @property
    def budget(self):
        """Coulombs the edge may couple, or None where no budget applies."""
        if self.phase == WINDOW:
            return INT_BUDGET if self.node == "INT" else WINDOW_BUDGET
        if self.phase == SETTLE and EDGE_SIGN[self.line] < 0:
            return SETTLE_BUDGET
        return None

    @property
    def verdict(self):
        if self.phase == FRAME_START:
            return REZEROED
        if self.budget is None:
            return WITHIN
        return WITHIN if self.charge < self.budget else OVER


def element_lines(text):
    """The netlist's lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def capacitance(field, line):
    try:
        value = float(field)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise CouplingError(f"'{field}' is not a capacitance in farads: {line}")
    return value


def read(text):
    """Summed wiring capacitance of every logic line to every quiet node, in farads."""
    lines = element_lines(text)
    if not lines:
        raise CouplingError("the netlist is empty")

    nets = set()
    for line in lines:
        fields = line.split()
        if fields[0].lower().startswith(".subckt"):
            nets.update(field.lower() for field in fields[2:] if "=" not in field)
        elif not fields[0].startswith("."):
            nets.update(field.lower() for field in fields[1:] if "=" not in field)
    missing = [name for key, name in QUIET.items() if key not in nets]
    if missing:
        raise CouplingError(f"the netlist has no net {', '.join(missing)}")

    wires = [line for line in lines if CAPACITOR.fullmatch(line.split()[0])]
    if not wires:
        raise CouplingError("the netlist holds no wiring capacitance (Cw line)")

    sums = {}
    for line in wires:
        fields = line.split()
        if len(fields) != 4:
            raise CouplingError(f"a wiring capacitance has {len(fields)} fields where 4 are expected: {line}")
        value = capacitance(fields[3], line)
        first, second = fields[1].lower(), fields[2].lower()
        for logic, quiet in ((first, second), (second, first)):
            if logic in LINES and quiet in QUIET:
                key = (LINES[logic], QUIET[quiet])
                sums[key] = sums.get(key, 0.0) + value
    return sums


def couplings(text):
    lines, nodes = list(LINES.values()), list(QUIET.values())
    rows = [Coupling(line, node, farads) for (line, node), farads in read(text).items()]
    return sorted(rows, key=lambda row: (PHASE_ORDER.index(row.phase), lines.index(row.line), nodes.index(row.node)))


def budget_text(row):
    if row.budget is None:
        return "none" if row.phase == FRAME_START else "no limit"
    return f"{row.budget * ATTO:.0f}"


def table(rows):
    """The rows as a reStructuredText simple table, and a last line with the count over budget."""
    head = ("line", "node", "C (aF)", "charge per edge (aC)", "phase", "budget (aC)", "verdict")
    body = [(row.line, row.node, f"{row.farads * ATTO:.1f}", f"{row.charge * ATTO:.1f}", row.phase,
             budget_text(row), row.verdict) for row in rows]
    widths = [max(len(cells[column]) for cells in [head] + body) for column in range(len(head))]
    border = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    over = sum(row.verdict == OVER for row in rows)
    return "\n".join([border, line(head), border, *map(line, body), border, "",
                      f"{over} of {len(rows)} couplings over budget"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tobpix.checks.coupling", description=__doc__)
    parser.add_argument("netlist", nargs="?", type=pathlib.Path, default=NETLIST,
                        help="extracted netlist of the cluster (default: %(default)s)")
    arguments = parser.parse_args(argv)

    if not arguments.netlist.is_file():
        print(f"coupling: netlist {arguments.netlist} is missing; run '{EXTRACT}' first", file=sys.stderr)
        return 1
    try:
        rows = couplings(arguments.netlist.read_text())
    except CouplingError as problem:
        print(f"coupling: {arguments.netlist}: {problem}", file=sys.stderr)
        return 1

    # Over-budget rows are figures for the notes, so they leave the exit status at 0.
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
