"""xschem symbols of blocks, so that benches drawn in xschem can place a block by name."""

PITCH = 20
HALF_WIDTH = 100
LEAD = 40
VERSION = "xschem version=3.4.5 file_version=1.2"


def render(topology):
    """A symbol whose pins follow the topology's ports, half on the left and half on the right.

    The symbol is a primitive that prints its own instance line: as a subcircuit, xschem would look
    for a schematic of the block and write its body into the bench."""
    rows = (len(topology.ports) + 1) // 2
    top = -PITCH * rows // 2 - PITCH // 2
    bottom = top + PITCH * (rows + 1)
    lines = [
        "v {" + VERSION,
        f"* {topology.name}: written by tobpix.build from the block topology, edits are lost on the next build",
        "}",
        "G {}",
        "K {type=primitive",
        f'format="@name @pinlist {topology.name}"',
        'template="name=X1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body
    corners = [(-HALF_WIDTH, top), (HALF_WIDTH, top), (HALF_WIDTH, bottom), (-HALF_WIDTH, bottom)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    # pins in port order
    for index, port in enumerate(topology.ports):
        side = -1 if index < rows else 1
        y = top + PITCH * (index % rows + 1)
        end = side * (HALF_WIDTH + LEAD)
        lines.append(f"L 4 {end} {y} {side * HALF_WIDTH} {y} {{}}")
        lines.append(f"B 5 {end - 2.5} {y - 2.5} {end + 2.5} {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"T {{{port}}} {side * (HALF_WIDTH - 5)} {y - 6} 0 {int(side > 0)} 0.2 0.2 {{}}")

    # names
    lines.append(f"T {{@symname}} 0 {bottom + 5} 0 0 0.25 0.25 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {top - 30} 0 0 0.25 0.25 {{hcenter=true}}")
    return "\n".join(lines) + "\n"
