"""ngspice benches, each run in a folder of its own, with figures read back from the run's output."""

import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import time
import tomllib

import jinja2


ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# gmin and abstol ceiling, because the default gmin puts picoamperes across every junction
FLOOR = 1e-18

# a crash guard only, far above the longest bench
TIMEOUT = 600

# The kit's own ngspice init asks for HSPICE compatibility and skips the model checks.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

FAILURE = re.compile(r"^.*(\berror\b|timestep too small|simulation\(s\) aborted|singular matrix).*$",
                     re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Result:
    figures: dict
    folder: pathlib.Path
    seconds: float
    output: str


def model_library(kit, process):
    if process not in PROCESSES:
        raise BenchError(f"unknown process corner '{process}': the kit's library holds {', '.join(PROCESSES)}")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, so the kit's model library cannot be found")
    library = pathlib.Path(os.path.expandvars(kit.MODEL_LIBRARY))
    if not library.is_file():
        raise BenchError(f"model library {library} is missing (PDK_ROOT={os.environ['PDK_ROOT']})")
    return f".lib {library} {process}"


def corners(limits):
    with open(limits, "rb") as source:
        table = tomllib.load(source)
    found = table.get("corner", [])
    if not found:
        raise BenchError(f"{limits} names no corners")
    return {corner["name"]: corner for corner in found}


def floor_options(deck, name):
    """The deck's .option text, refused unless it sets gmin and abstol at or below FLOOR."""
    options = " ".join(re.findall(r"^\s*\.options?\s+(.*)$", deck, re.IGNORECASE | re.MULTILINE))
    for option in ("gmin", "abstol"):
        setting = re.search(rf"\b{option}\s*=\s*(\S+)", options, re.IGNORECASE)
        if setting is None or float(setting.group(1)) > FLOOR:
            raise BenchError(f"{name} must set {option} at or below {FLOOR:g}")
    return options


def render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCHES)), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters["number"] = lambda value: f"{value:.9g}"
    try:
        deck = environment.get_template(template).render(**values)
    except jinja2.TemplateNotFound as missing:
        raise BenchError(f"bench template {missing.name} is missing from {BENCHES}") from None
    if not deck.strip() or deck.lstrip().startswith("."):
        raise BenchError(f"{template} must begin with a title line")
    options = floor_options(deck, template)
    if not re.search(r"\bseed\s*=\s*\d+", options, re.IGNORECASE):
        raise BenchError(f"{template} must fix the seed of the kit's random functions")
    return deck


def number(text, name):
    """A printed value as a finite float, or an error that names it."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {text} is not finite")
    return value


def figures(output, names):
    """The last `name = number` line of each figure, or an error naming every figure missing or unreadable."""
    found, problems = {}, []
    for name in names:
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", output, re.MULTILINE)
        if not lines:
            problems.append(f"{name} is missing")
            continue
        try:
            found[name] = number(lines[-1].strip(), name)
        except BenchError as problem:
            problems.append(str(problem))
    if problems:
        raise BenchError("; ".join(problems))
    return found


def tail(text, count=15):
    return "\n".join(text.strip().splitlines()[-count:])


def run(deck, base, name, names, timeout=TIMEOUT):
    """Runs one deck with ngspice in a new folder under base and returns the named figures."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    base = pathlib.Path(base)
    base.mkdir(parents=True, exist_ok=True)
    folder = pathlib.Path(tempfile.mkdtemp(prefix=f"{name}.", dir=base))
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench.spice").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    start = time.monotonic()
    try:
        process = subprocess.run([ngspice, "-b", "bench.spice"], cwd=folder, env=environment, capture_output=True,
                                 text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice was stopped after {timeout} s in {folder}") from None
    seconds = time.monotonic() - start
    output = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(output)

    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {process.returncode} in {folder}\n{tail(output)}")
    failure = FAILURE.search(output)
    if failure:
        raise BenchError(f"{name}: ngspice reported '{failure.group(0).strip()}' in {folder}")
    try:
        found = figures(output, names)
    except BenchError as problem:
        raise BenchError(f"{name}: {problem} in {folder}/ngspice.log") from None
    return Result(found, folder, seconds, output)
