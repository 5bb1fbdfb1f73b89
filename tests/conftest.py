import pathlib

import pytest

from tobpix import build, kits

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def sky130():
    return kits.get("sky130")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every sky130 block, built once into a folder of the session's own."""
    out = tmp_path_factory.mktemp("build")
    build.build("sky130", out)
    return out / "sky130"
