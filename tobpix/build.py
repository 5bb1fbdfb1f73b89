"""Build every layout, netlist and bench symbol of a kit: python -m tobpix.build --kit sky130 --out build."""

import argparse
import pathlib
import sys

import klayout.db as db

from . import kits, netlist
from .blocks import array, cluster4, column, slice as slice_block
from .netlist import symbol
from .primitives.canvas import DrawingError
from .primitives.cells import PrimitiveError


def build(kit_name, out):
    """Draw every cell, then write them all; a cell that cannot be drawn leaves no file behind."""
    kit = kits.get(kit_name)
    topo = cluster4.topology()
    canvas = cluster4.draw(kit, topo)
    tiles = array.draw(canvas)
    cells = {
        cluster4.NAME: (canvas.cell, netlist.render(topo, kit)),
        array.NAME: (tiles, array.netlist()),
    }
    symbols = {topo.name: symbol.render(topo)}

    # Blocks and primitives that have no layout yet: schematic netlists and symbols only. The
    # column's netlist holds the OTA's subcircuit too, so a bench can place the OTA alone; the
    # slice's holds the cluster's and the column's.
    schematics = {}
    dds = column.topology(kit)
    for block in [dds] + column.primitives(kit):
        schematics[block.name] = netlist.render(block, kit)
        symbols[block.name] = symbol.render(block)
    for cell in dds.cells():
        symbols[cell.name] = symbol.render(cell)
    whole = slice_block.topology(kit, topo, dds)
    schematics[whole.name] = netlist.render(whole, kit)
    symbols[whole.name] = symbol.render(whole)

    root = pathlib.Path(out) / kit_name
    (root / "gds").mkdir(parents=True, exist_ok=True)
    (root / "netlist").mkdir(parents=True, exist_ok=True)
    (root / "xschem").mkdir(parents=True, exist_ok=True)
    for name, (cell, text) in cells.items():
        options = db.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        canvas.layout.write(str(root / "gds" / f"{name}.gds"), options)
        (root / "netlist" / f"{name}.spice").write_text(text)
    for name, text in schematics.items():
        (root / "netlist" / f"{name}.spice").write_text(text)
    for name, text in symbols.items():
        (root / "xschem" / f"{name}.sym").write_text(text)
    return {"canvas": canvas, "topology": topo, "cells": cells}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tobpix.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        made = build(args.kit, args.out)
    except (kits.UnknownKit, DrawingError, netlist.NetlistError, PrimitiveError) as error:
        print(f"tobpix.build: {error}", file=sys.stderr)
        return 2
    for name, (cell, _) in made["cells"].items():
        box = cell.dbbox()
        line = f"{args.kit} {name}: {box.width():.2f} x {box.height():.2f} um"
        if name == cluster4.NAME:
            line += f", fill factor {100 * cluster4.fill_factor(made['canvas'], made['topology']):.1f} %"
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
