"""Kit lookup."""

import importlib

KITS = ("sky130",)


class UnknownKit(ValueError):
    pass


def get(name):
    if name not in KITS:
        raise UnknownKit(f"unknown kit '{name}': tobpix draws on {', '.join(KITS)}")
    return importlib.import_module(f"{__name__}.{name}")
