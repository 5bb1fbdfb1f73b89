import re
import shutil
import subprocess

import pytest

from tobpix import bench

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def check_lines(text, first):
    """The lines of one check in the column bench, from its first line to its closing end."""
    match = re.search(rf"^{re.escape(first)}.*?^end$", text, re.MULTILINE | re.DOTALL)
    assert match, f"the column bench has no check starting '{first}'"
    return match.group(0)


def run(tmp_path, deck):
    (tmp_path / ".spiceinit").write_text(bench.SPICEINIT)
    (tmp_path / "check.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def sweep_deck(check, column):
    return f"""* COL against INT with a made-up follower
Iinta 0 INTA 0.25m
Rinta INTA 0 1k
Bcol COL 0 V={column}
Rcol COL 0 1k
.option gmin=1e-18 abstol=1e-18
.control
dc iinta 0.25m 0.55m 10u
let colv = v(col)
{check}
echo sweep passed
.endc
.end
"""


@pytest.mark.parametrize("column, passes", [
    ("v(inta) + 0.9", True),
    ("0.9 + 0.01 * v(inta)", True),
    ("1.2", False),
    ("v(inta) + 0.9 - 0.2 * (v(inta) > 0.4)", False),
])
def test_sweep_check(column_bench, tmp_path, column, passes):
    output = run(tmp_path, sweep_deck(check_lines(column_bench, "let slope"), column))
    assert ("sweep passed" in output) == passes, output
    assert ("Error: COL against INT is not rising" in output) != passes


def offset_deck(check, shift):
    return f"""* X read before and after the threshold shift
.subckt stand ground
Ix ground x 0.15m
Rx x ground 1k
.ends
Xdut 0 stand
.option gmin=1e-18 abstol=1e-18
.control
tran 1u 200u
meas tran x_reset avg v(xdut.x) from=100u to=120u
alter @i.xdut.ix[dc] = {0.15e-3 + shift * 1e-3:.9g}
tran 1u 200u
meas tran x_shifted avg v(xdut.x) from=100u to=120u
{check}
echo offset passed
.endc
.end
"""


@pytest.mark.parametrize("shift, passes", [
    (0.010, True),
    (0.0091, True),
    (0.0109, True),
    (0.0089, False),
    (0.0111, False),
    (-0.010, False),
    (0.0, False),
])
def test_offset_check(column_bench, tmp_path, shift, passes):
    output = run(tmp_path, offset_deck(check_lines(column_bench, "let offset_applied_mv"), shift))
    assert ("offset passed" in output) == passes, output
    assert ("Error: the threshold shift moved X" in output) != passes, output
