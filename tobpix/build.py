"""Build every layout and netlist of a kit: python -m tobpix.build --kit sky130 --out build."""

import argparse
import pathlib
import sys

from . import kits, netlist
from .blocks import cluster4
from .primitives.canvas import DrawingError

BLOCKS = {"tobpix_cluster4": cluster4}


def build(kit_name, out):
    kit = kits.get(kit_name)
    # draw everything first, so that a block that cannot be drawn leaves no file behind
    made = {}
    for name, block in BLOCKS.items():
        topo = block.topology()
        made[name] = (block.draw(kit, topo), netlist.render(topo, kit))
    root = pathlib.Path(out) / kit_name
    (root / "gds").mkdir(parents=True, exist_ok=True)
    (root / "netlist").mkdir(parents=True, exist_ok=True)
    for name, (canvas, text) in made.items():
        canvas.write(root / "gds" / f"{name}.gds")
        (root / "netlist" / f"{name}.spice").write_text(text)
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tobpix.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        made = build(args.kit, args.out)
    except (kits.UnknownKit, DrawingError, netlist.NetlistError) as error:
        print(f"tobpix.build: {error}", file=sys.stderr)
        return 2
    for name, (canvas, _) in made.items():
        x0, y0, x1, y1 = canvas.bbox()
        line = f"{args.kit} {name}: {x1 - x0:.2f} x {y1 - y0:.2f} um"
        if hasattr(BLOCKS[name], "fill_factor"):
            line += f", fill factor {100 * BLOCKS[name].fill_factor(canvas, BLOCKS[name].topology()):.1f} %"
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
