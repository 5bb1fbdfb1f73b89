"""Stand-in figures for the pixel rows of the limits file and the project's own, from our own pixel runs:
python -m tobpix.standin."""

import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib

from tobpix import pixel
from tobpix.bench import SPICEINIT, BenchError, floor_options

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tobpix_sky130.limits.toml"
PROJECT = ROOT / "signoff" / "tobpix_sky130.toml"
DECK = ROOT / "build" / "sky130" / "bench" / "pixel.spice"
NETLIST = ROOT / "build" / "extracted" / "tobpix_cluster4.spice"
# cells that have no layout yet, taken from their schematic netlists as signoff takes them
CELLS = [ROOT / "build" / "sky130" / "netlist" / "tobpix_column.spice"]
OUT = ROOT / "build" / "standin"

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
PHOTODIODE = "sky130_fd_pr__diode_pd2nw_05v5"
OVERRIDE = "rs_int=0"
TYPICAL = "tt"

# a crash guard; one run takes 9 to 11 s on one core
TIMEOUT = 600

# the measured VDDPIX must show the supply that the last .param asked for
SUPPLY_TOLERANCE = 1e-3

FAILURE = re.compile(r"^.*(\berror\b|timestep too small|simulation\(s\) aborted|\bmeas\w*\b.*\bfailed\b).*$",
                     re.IGNORECASE | re.MULTILINE)

# ngspice warns and goes on from a transient operating point when every DC homotopy fails
FALLBACK = re.compile(r"^\s*Warning: source stepping failed", re.IGNORECASE | re.MULTILINE)
FALLBACK_MARK = "[op]"

NOTE = ("Stand-in figures, not signoff's: our own {bench} bench on the extracted netlist (cells with no layout from "
        "their schematics), with the kit photodiode's series resistance (rs_int) set to zero at run time. They stand "
        "beside the open rows and sign nothing off. Rows marked 'locked' come from the limits file, and rows marked "
        "'own' are the project's own targets.")

STATISTICS = {
    "mean": lambda mean, sigma: [mean],
    "sigma": lambda mean, sigma: [sigma],
    "sigma/mean": lambda mean, sigma: [sigma / abs(mean) if mean else math.inf],
    "3sigma": lambda mean, sigma: [mean - 3 * sigma, mean + 3 * sigma],
}


class StandinError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True, order=True)
class Point:
    corner: str
    settings: tuple = ()
    seed: int = 0

    @property
    def name(self):
        parts = [self.corner] + [f"{key}{value:g}" for key, value in self.settings]
        if self.seed:
            parts.append(f"seed{self.seed:02d}")
        return "_".join(parts)


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    statistic: str = ""
    stretch: bool = False
    state: str = "run"
    source: str = "locked"
    groups: list = dataclasses.field(default_factory=list)

    @property
    def quantity(self):
        return self.figure.partition(".")[2]

    @property
    def limits(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is None and self.high is None:
            return ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} .. {self.high:g}{unit}"
        if self.low is not None:
            return f">= {self.low:g}{unit}"
        return f"<= {self.high:g}{unit}"


@dataclasses.dataclass
class Outcome:
    point: Point
    folder: pathlib.Path
    seconds: float
    figures: dict = None
    error: str = ""
    note: str = ""


# limits and project files

def read_table(path, kind):
    """The table of a TOML file and its spec rows, each with a name and a figure."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StandinError(f"{kind} file {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise StandinError(f"{kind} file {path} cannot be read: {problem}") from None
    specs = table.get("spec", [])
    if not isinstance(specs, list) or not all(isinstance(entry, dict) for entry in specs):
        raise StandinError(f"{kind} file {path} cannot be read: its spec rows must be [[spec]] tables")
    for number, entry in enumerate(specs, 1):
        missing = [key for key in ("name", "figure") if not isinstance(entry.get(key), str) or not entry[key]]
        if missing:
            label = entry.get("name") or f"number {number}"
            raise StandinError(f"{path}: spec row {label} lacks {' and '.join(missing)}; every row needs a name and "
                               "a figure")
    return table, specs


def read_limits(path):
    table, specs = read_table(path, "limits")
    corners = {}
    for entry in table.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise StandinError(f"{path}: a corner lacks {', '.join(missing)}")
        corners[entry["name"]] = entry
    if not corners:
        raise StandinError(f"{path} names no corners")
    return corners, specs


def read_project(path):
    """The project's own spec rows; its corners and the locked rows come from the limits file."""
    return read_table(path, "project")[1]


def built_figures():
    """The figure names that the pixel post gives, asked of the post itself on neutral readings."""
    points = {point: dict.fromkeys(pixel.MEASURES, 0.5) | {"vddpix": 1.0} for point in pixel.POINTS}
    frames = {frame: dict.fromkeys(pixel.FRAME_MEASURES, 0.5) | {
        "vddpix_w": 1.0, "vref_w": 0.0, "col_r": 0.0, "dds_out": 0.1 * int(frame), "int_end": 0.1 * int(frame),
        "col_s": 0.1 * int(frame)} for frame in pixel.FRAMES}
    return set(pixel.loop_figures(points)) | set(pixel.readout_figures(frames)) | {pixel.PASS}


def typical(corners):
    if TYPICAL in corners:
        return TYPICAL
    for name, corner in corners.items():
        if corner["process"] == TYPICAL:
            return name
    raise StandinError("the limits file has no typical corner for the mismatch samples")


def own_value(corner, key):
    value = corner.get(key) if key in ("vdd", "temp") else corner.get("params", {}).get(key)
    try:
        return float(value)
    except (TypeError, ValueError):
        return None


def own_settings(corner, settings):
    """The settings that differ from the corner's own; one equal to it names the corner's own run."""
    return tuple((key, value) for key, value in settings if own_value(corner, key) != value)


def checked(entry, source, corners):
    """A row as its entry gives it, refused where its limits, statistic, samples or corners cannot be read."""
    row = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
              entry.get("statistic", ""), bool(entry.get("stretch", False)), source=source)
    title = f"{source} row {row.name}"
    if row.low is None and row.high is None:
        raise StandinError(f"{title} has neither min nor max")
    if row.statistic and row.statistic not in STATISTICS:
        raise StandinError(f"{title}: unknown statistic '{row.statistic}'; the stand-in knows "
                           f"{', '.join(STATISTICS)}")
    count = entry.get("samples", 0)
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise StandinError(f"{title}: samples must be a whole number, not '{count}'")
    named = entry.get("corners", [])
    if not isinstance(named, list) or not all(isinstance(name, str) for name in named):
        raise StandinError(f"{title}: corners must be a list of corner names")
    unknown = [name for name in named if name not in corners]
    if unknown:
        raise StandinError(f"{title} names unknown corner {', '.join(unknown)}; the limits file has "
                           f"{', '.join(corners)}")
    return row


def plan(corners, specs, bench="pixel", built=None, only=None, samples=None, own=()):
    """The rows of the bench, the locked ones and then the project's own, each with its points grouped by corner
    and condition, and every point once."""
    built = built_figures() if built is None else built
    if only:
        unknown = [name for name in only if name not in corners]
        if unknown:
            raise StandinError(f"unknown corner {', '.join(unknown)}; the limits file has {', '.join(corners)}")
    rows, points, names = [], set(), set()
    for source, entry in [("locked", entry) for entry in specs] + [("own", entry) for entry in own]:
        row = checked(entry, source, corners)
        if row.name in names:
            raise StandinError(f"row {row.name} is named twice among the locked rows and the project's own")
        names.add(row.name)
        rows.append(row)
        if not row.figure.startswith(f"{bench}."):
            row.state = f"not on the {bench} bench"
            continue
        if row.quantity not in built:
            row.state = "not built yet"
            continue

        count = entry.get("samples", 0)
        if count and samples:
            count = min(count, samples)
        if row.statistic and count < 2:
            raise StandinError(f"{source} row {row.name} takes a {row.statistic} over samples and needs at least 2 "
                               "of them")
        named = entry.get("corners") or ([typical(corners)] if count else list(corners))
        named = [name for name in named if not only or name in only]
        if not named:
            row.state = "left out by --corner"
            continue

        conditions = entry.get("at", {})
        keys = sorted(conditions)
        choices = [value if isinstance(value, list) else [value] for value in (conditions[key] for key in keys)]
        if not all(isinstance(value, (int, float)) for choice in choices for value in choice):
            raise StandinError(f"{source} row {row.name}: the stand-in takes only numbers in 'at'")
        for corner in named:
            for combination in itertools.product(*choices):
                settings = own_settings(corners[corner], zip(keys, map(float, combination)))
                group = [Point(corner, settings, seed) for seed in (range(1, count + 1) if count else [0])]
                row.groups.append(group)
                points.update(group)
    return rows, sorted(points)


# netlist and deck

def stand_in(text):
    """The extracted netlist with rs_int=0 appended to every instance of the kit photodiode."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    count = 0
    for statement in statements:
        if not statement[0][:1].lower() == "x":
            continue
        words = re.sub(r"\s*=\s*", "=", " ".join(line.lstrip("+") for line in statement)).split()
        positional = [word for word in words if "=" not in word]
        if positional[-1].lower() != PHOTODIODE:
            continue
        if any(word.lower().startswith("rs_int=") for word in words):
            raise StandinError(f"photodiode {words[0]} already sets rs_int")
        statement[-1] += f" {OVERRIDE}"
        count += 1
    if not count:
        raise StandinError(f"the netlist has no instance of {PHOTODIODE}")
    return "\n".join(line for statement in statements for line in statement) + "\n"


def bench_body(text, name="deck"):
    """The deck without its title line and its .end, refused where it brings its own models or temperature."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise StandinError(f"{name} must begin with a title line")
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.end\s*$", line, re.IGNORECASE):
            break
        if re.match(r"\s*\.(lib|include|inc|temp)\b", line, re.IGNORECASE):
            raise StandinError(f"{name} has its own '{line.strip()}'; models, netlist and temperature come per run")
        body.append(line)
    try:
        floor_options("\n".join(body), name)
    except BenchError as problem:
        raise StandinError(str(problem)) from None
    return "\n".join(body)


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StandinError("PDK_ROOT is not set, so the kit's model library cannot be found")
    path = pathlib.Path(root) / LIBRARY
    if not path.is_file():
        raise StandinError(f"model library {path} is missing")
    return path


def section(path, name):
    """The cards of one section of the kit's library, its includes with whole paths."""
    found = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl\b", path.read_text(), re.MULTILINE | re.DOTALL)
    if found is None:
        raise StandinError(f"{path} has no section {name}")
    cards = []
    for line in found.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or not words[0].startswith("."):
            continue
        if words[0].lower() in (".include", ".inc"):
            cards.append(f".include {path.parent / words[1]}")
        elif words[0].lower() == ".lib":
            cards.append(f".lib {path.parent / words[1]} {words[2]}")
        else:
            cards.append(line.strip())
    return cards


def models(corner, mismatch=False):
    # Every section is written out as its own cards. ngspice takes about 3.4 s over a .lib line of
    # the kit's library, and 0.15 s over the same section's cards and files named one by one.
    path = library()
    name = corner["process"] + ("_mm" if mismatch else "")
    cards = section(path, name)
    resistance, capacitance = corner.get("res", "typ"), corner.get("cap", "typ")
    if resistance == capacitance == "typ":
        return cards

    # The kit pairs its passive corners with typical transistors only, so the passive files are
    # swapped here, and the MiM capacitors follow the corner.
    text = "\n".join(cards)
    if "parameters_res_nom" not in text or "parameters_cap_nom" not in text:
        raise StandinError(f"section {name} of {path} names no passive corner to replace")
    files = {"typ": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}
    for part, value in (("res", resistance), ("cap", capacitance)):
        if value not in files:
            raise StandinError(f"corner {corner['name']}: {part} is one of {', '.join(files)}, not '{value}'")
    text = text.replace("parameters_res_nom", f"parameters_res_{files[resistance][0]}")
    text = text.replace("parameters_cap_nom", f"parameters_cap_{files[capacitance][0]}")
    text = text.replace("res_typical__cap_typical", f"res_{files[resistance][1]}__cap_{files[capacitance][1]}")
    cards = text.split("\n")
    for card in cards:
        if card.startswith(".include ") and not pathlib.Path(card.split(None, 1)[1]).is_file():
            raise StandinError(f"corner {corner['name']}: the kit has no {card.split(None, 1)[1]}")
    return cards


def header(corner, point, netlist, cells=()):
    settings = dict(point.settings)
    lines = models(corner, mismatch=bool(point.seed))
    lines += [f".option seed={point.seed or 1}", f".temp {settings.get('temp', corner['temp']):g}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    lines += [f".param {key}={value:g}" for key, value in point.settings if key not in ("vdd", "temp")]
    lines += [f".include {path}" for path in [netlist, *cells]]
    return lines


def supply(corner, point):
    return dict(point.settings).get("vdd", corner["vdd"])


def deck(corner, point, netlist, body, bench="pixel", cells=()):
    # The last .param wins in ngspice, so the supply line after the body overrides the bench's default.
    title = f"* stand-in {bench} at {point.name} (kit photodiode with rs_int=0)"
    lines = [title, *header(corner, point, netlist, cells), body, f".param vdd={supply(corner, point):g}", ".end"]
    return "\n".join(lines) + "\n"


# runs

def pixel_post(rows):
    """The pixel bench's figures of a log, judged for pass by `rows`, and the VDDPIX of every point and frame."""
    def post(output):
        figures = pixel.figures(output, rows)
        supplies = [(f"point {name}", values["vddpix"]) for name, values in pixel.points(output).items()]
        supplies += [(f"frame {name}", values["vddpix_w"]) for name, values in pixel.frames(output).items()]
        return figures, supplies
    return post


def run(point, text, folder, expected_vdd, rows, timeout=TIMEOUT, bench="pixel", post=None):
    """One run; `rows` are the per-sample rows that its pass figure is judged by, unless `post` reads the log."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{bench}.spice").write_text(text)
    log = folder / "run.log"
    outcome = Outcome(point, folder, 0.0)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        outcome.error = "ngspice is not on PATH"
        return outcome

    start = time.monotonic()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with log.open("w") as output:
            process = subprocess.run([ngspice, "-b", f"{bench}.spice"], cwd=folder, env=environment, stdout=output,
                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        outcome.seconds = time.monotonic() - start
        outcome.error = f"stopped after the time-out of {timeout} s"
        return outcome
    outcome.seconds = time.monotonic() - start

    output = log.read_text(errors="replace")
    if process.returncode != 0:
        outcome.error = f"ngspice exited with {process.returncode}"
        return outcome
    failure = FAILURE.search(output)
    if failure:
        outcome.error = f"ngspice reported '{failure.group(0).strip()}'"
        return outcome
    try:
        figures, supplies = (post or pixel_post(rows))(output)
    except pixel.BenchError as problem:
        outcome.error = str(problem)
        return outcome
    for where, level in supplies:
        if abs(level - expected_vdd) > SUPPLY_TOLERANCE:
            outcome.error = f"VDDPIX is {level:.4f} V at {where}, not the {expected_vdd:g} V asked for"
            return outcome
    fallbacks = len(FALLBACK.findall(output))
    if fallbacks:
        outcome.note = (f"{FALLBACK_MARK} gmin and source stepping failed at {fallbacks} analyses; "
                        "ngspice went on from a transient op")
    outcome.figures = figures
    return outcome


def run_all(jobs, count, timeout, rows, bench="pixel", report=print, post=None):
    """Runs (point, deck, folder, vdd) jobs, `count` at once, and reports each as it ends."""
    outcomes = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(run, point, text, folder, vdd, rows, timeout, bench, post)
                   for point, text, folder, vdd in jobs]
        for future in concurrent.futures.as_completed(futures):
            outcome = future.result()
            outcomes[outcome.point] = outcome
            state = f"ok {outcome.note}".strip() if outcome.figures else f"FAILED: {outcome.error}"
            report(f"  {outcome.seconds:6.1f} s  {outcome.point.name:<24} {state}")
    return outcomes


# judging

def margin(value, low, high):
    """Distance inside the nearer limit; negative outside."""
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def summary(statistic, values):
    """The judged numbers of a statistic over samples, and their text."""
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    judged = STATISTICS[statistic](mean, sigma)
    if statistic == "3sigma":
        text = f"mean {mean:.4g}, sigma {sigma:.4g}, {judged[0]:.4g}/{judged[1]:.4g}"
    elif statistic == "sigma/mean":
        text = f"sigma/mean {judged[0]:.4g} (mean {mean:.4g}, sigma {sigma:.4g})"
    elif statistic == "sigma":
        text = f"sigma {sigma:.4g} (mean {mean:.4g})"
    else:
        text = f"mean {mean:.4g}"
    return judged, text, {"mean": mean, "sigma": sigma}


def place(group):
    point = group[0]
    words = [point.corner] + [f"{key} {value:g}" for key, value in point.settings]
    if point.seed:
        words.append(f"{len(group)} samples")
    return ", ".join(words)


def judge(row, values):
    """Verdict of a row from {point: value}: its value nearest a limit or furthest past one, the first of equals."""
    candidates = []
    for group in row.groups:
        numbers = [values[point] for point in group]
        where = place(group)
        if row.statistic:
            judged, text, extra = summary(row.statistic, numbers)
            candidates.append((min(margin(number, row.low, row.high) for number in judged), where, text,
                               dict(extra, judged=judged)))
        else:
            for point, number in zip(group, numbers):
                label = f"{where}, worst seed {point.seed}" if point.seed else where
                candidates.append((margin(number, row.low, row.high), label, f"{number:.4g}", {"value": number}))
    least, where, text, numbers = min(candidates, key=lambda candidate: candidate[0])
    plain = [group for group in row.groups if not group[0].seed]
    if not row.statistic and len(plain) > 1:
        where = f"{where} (worst of {len(plain)})"
    return {"where": where, "value": text, "numbers": numbers, "within": least >= 0}


def verdicts(rows, outcomes):
    lines = []
    for row in rows:
        entry = {"row": row.name, "source": row.source, "figure": row.figure, "where": "", "value": "",
                 "limits": row.limits, "stretch": row.stretch}
        if row.state != "run":
            entry["verdict"] = row.state
            lines.append(entry)
            continue
        points = [point for group in row.groups for point in group]
        failed = [point.name for point in points if not outcomes[point].figures]
        if failed:
            entry["where"] = ", ".join(sorted({place(group) for group in row.groups}))
            entry["verdict"] = f"no figure: {len(failed)} of {len(points)} runs failed"
            lines.append(entry)
            continue
        verdict = judge(row, {point: outcomes[point].figures[row.quantity] for point in points})
        state = "within" if verdict.pop("within") else "outside"
        state = f"{state} (stretch)" if row.stretch else state
        if any(outcomes[point].note for point in points):
            state = f"{state} {FALLBACK_MARK}"
        entry.update(verdict, verdict=state)
        lines.append(entry)
    return lines


def by_corner(rows, outcomes):
    """Every row over samples judged at each of its corners and conditions on its own."""
    lines = []
    for row in rows:
        if row.state != "run" or len(row.groups) < 2 or not row.groups[0][0].seed:
            continue
        for group in row.groups:
            single = dataclasses.replace(row, groups=[group])
            (entry,) = verdicts([single], outcomes)
            lines.append(entry)
    return lines


# report

# source is "locked" for a row of the limits file and "own" for one of the project's file
COLUMNS = (("row", "row"), ("source", "source"), ("figure", "figure"), ("where", "where"), ("value", "value"),
           ("limits", "limits"), ("verdict", "verdict"))


def table(entries):
    widths = [max(len(title), *(len(str(entry[key])) for entry in entries)) for key, title in COLUMNS]
    lines = ["  ".join(title.ljust(width) for (key, title), width in zip(COLUMNS, widths)).rstrip()]
    for entry in entries:
        lines.append("  ".join(str(entry[key]).ljust(width) for (key, title), width in zip(COLUMNS, widths)).rstrip())
    return lines


def markdown(note, entries):
    lines = [note, "", "| " + " | ".join(title for key, title in COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for entry in entries:
        lines.append("| " + " | ".join(str(entry[key]).replace("|", "/") for key, title in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def shown(path):
    try:
        return str(pathlib.Path(path).resolve().relative_to(pathlib.Path.cwd()))
    except ValueError:
        return str(path)


def clear(out):
    for name in ("report.json", "table.md"):
        (out / name).unlink(missing_ok=True)
    if (out / "runs").is_dir():
        shutil.rmtree(out / "runs")
    for netlist in out.glob("*.standin.spice"):
        netlist.unlink()


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m tobpix.standin", description=__doc__)
    parser.add_argument("--limits", type=pathlib.Path, default=LIMITS, help="limits file (default: %(default)s)")
    parser.add_argument("--project", type=pathlib.Path, default=PROJECT,
                        help="project file whose own spec rows run as well (default: %(default)s)")
    parser.add_argument("--deck", type=pathlib.Path, default=DECK, help="bench deck (default: %(default)s)")
    parser.add_argument("--bench", default="pixel", help="bench whose rows are run (default: %(default)s)")
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST,
                        help="netlist from 'signoff extract' (default: %(default)s)")
    parser.add_argument("--cell", type=pathlib.Path, action="append", dest="cells",
                        help="schematic netlist of a cell with no layout yet; may be repeated (default: the column's)")
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="run folder (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="runs at once (default: the cores this process may use, %(default)s)")
    parser.add_argument("--corner", action="append", help="run this corner only; may be repeated")
    parser.add_argument("--samples", type=int, help="cap on the mismatch samples of a row")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds for one run (default: %(default)s)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if options.samples is not None and options.samples < 1:
        parser.error("--samples must be 1 or more")
    return options


def main(argv=None):
    options = arguments(argv)
    out = options.out
    note = NOTE.format(bench=options.bench)

    # inputs
    try:
        out.mkdir(parents=True, exist_ok=True)
        clear(out)
        if shutil.which("ngspice") is None:
            raise StandinError("ngspice is not on PATH")
        corners, specs = read_limits(options.limits)
        own = read_project(options.project)
        rows, points = plan(corners, specs, options.bench, only=options.corner, samples=options.samples, own=own)
        if not points:
            raise StandinError(f"no row of the {options.bench} bench has a point to run")
        if not options.deck.is_file():
            raise StandinError(f"bench deck {options.deck} is missing")
        body = bench_body(options.deck.read_text(), shown(options.deck))
        if not options.netlist.is_file():
            raise StandinError(f"extracted netlist {options.netlist} is missing; run 'signoff extract' first")
        cells = [path.resolve() for path in (options.cells if options.cells is not None else CELLS)]
        absent = [shown(path) for path in cells if not path.is_file()]
        if absent:
            raise StandinError(f"schematic netlist {', '.join(absent)} is missing; run 'make build' first")
        pass_rows = pixel.per_sample_rows(options.limits)
        netlist = out / f"{options.netlist.stem}.standin.spice"
        netlist.write_text(stand_in(options.netlist.read_text()))
        jobs = [(point, deck(corners[point.corner], point, netlist.resolve(), body, options.bench, cells),
                 out / "runs" / point.name, supply(corners[point.corner], point)) for point in points]
    except (StandinError, pixel.BenchError) as problem:
        print(f"standin: {problem} (run folder {shown(out)})", file=sys.stderr)
        return 1

    # runs
    print(note)
    print(f"Run folder: {shown(out)}; {len(points)} runs, {min(options.jobs, len(points))} at once")
    start = time.monotonic()
    outcomes = run_all(jobs, options.jobs, options.timeout, pass_rows, options.bench)
    total = time.monotonic() - start
    print(f"Total: {total:.1f} s for {len(points)} runs")

    # report
    entries = verdicts(rows, outcomes)
    print()
    print(note)
    print(f"Run folder: {shown(out)}")
    print("\n".join(table(entries)))
    corners_seen = by_corner(rows, outcomes)
    if corners_seen:
        print()
        print("Rows over samples at each corner they run:")
        print("\n".join(table(corners_seen)))
    fallen = sorted(outcome.point.name for outcome in outcomes.values() if outcome.note)
    footnote = (f"{FALLBACK_MARK}: ngspice found the operating point only through a transient op, after gmin and "
                f"source stepping failed, in {', '.join(fallen)}." if fallen else "")
    if footnote:
        print(footnote)
    (out / "table.md").write_text(markdown(f"{note} Run folder: {shown(out)}. Total {total:.0f} s.", entries)
                                  + (f"\n{footnote}\n" if footnote else "")
                                  + (f"\n{markdown('Rows over samples at each corner they run.', corners_seen)}"
                                     if corners_seen else ""))
    record = {
        "note": note, "folder": str(out.resolve()), "limits": str(options.limits), "project": str(options.project),
        "deck": str(options.deck),
        "netlist": str(options.netlist), "standin_netlist": str(netlist), "cells": [str(path) for path in cells],
        "total_seconds": round(total, 2),
        "rows": entries,
        "rows_by_corner": corners_seen,
        "runs": [{"point": outcome.point.name, "corner": outcome.point.corner, "seed": outcome.point.seed,
                  "settings": dict(outcome.point.settings), "folder": str(outcome.folder),
                  "seconds": round(outcome.seconds, 2), "figures": outcome.figures, "error": outcome.error,
                  "note": outcome.note}
                 for outcome in sorted(outcomes.values(), key=lambda outcome: outcome.point)],
    }
    (out / "report.json").write_text(json.dumps(record, indent=1) + "\n")

    failed = [outcome for outcome in outcomes.values() if not outcome.figures]
    if failed:
        print(f"standin: {len(failed)} of {len(outcomes)} runs gave no figures (run folder {shown(out)}):",
              file=sys.stderr)
        for outcome in sorted(failed, key=lambda outcome: outcome.point):
            print(f"  {shown(outcome.folder)}: {outcome.error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
