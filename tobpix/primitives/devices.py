"""Transistors, taps, contacts, photodiodes and MiM capacitors drawn from the kit's rules."""

import dataclasses
import math

from .canvas import DrawingError, Rect


@dataclasses.dataclass
class Mos:
    kind: str
    w: float
    l: float
    fingers: int
    diffusion: Rect
    gate: Rect  # li pad on the poly bar
    terminals: dict  # "s" and "d": li strips, source first, alternating


def contact_rows(canvas, span, enclosure):
    """Centres of a column of licons that fits in span with the given enclosure."""
    size, space = canvas.rule["licon.size"], canvas.rule["licon.space"]
    count = max(1, int(math.floor((span - 2 * enclosure - size) / (size + space) + 1e-9)) + 1)
    if span - 2 * enclosure < size - 1e-9:
        raise DrawingError(f"{span:g} um leaves no room for a contact (licon.1 and its enclosure)")
    first = (span - (count - 1) * (size + space)) / 2
    return [first + i * (size + space) for i in range(count)]


def diffusion_ends(rule):
    """Diffusion beyond the outer gates and between two gates: a contact with its spacings."""
    end = rule["licon.diff_enclosure"] + rule["licon.size"] + rule["licon.gate_space"]
    inner = rule["licon.size"] + 2 * rule["licon.gate_space"]
    return end, inner


def mos_length(rule, l, fingers=1):
    """Diffusion length of a transistor along x as mos() draws it."""
    end, inner = diffusion_ends(rule)
    return 2 * end + fingers * l + (fingers - 1) * inner


def mos(canvas, kind, w, l, x, y, fingers=1):
    """A transistor with its gates vertical, diffusion's lower left at (x, y), gates joined by a poly bar on top."""
    r = canvas.rule
    if kind not in ("nmos", "pmos"):
        raise DrawingError(f"unknown transistor kind {kind}")
    if l < r["poly.width"] - 1e-9:
        raise DrawingError(f"L = {l:g} um is under the least poly width (poly.1a, {r['poly.width']:g} um)")
    if w < 0.42 - 1e-9:
        raise DrawingError(f"W = {w:g} um is under 0.42 um, the least width the generator draws with a contact (licon.5)")
    size, gap = r["licon.size"], r["licon.gate_space"]
    end, inner = diffusion_ends(r)
    length = mos_length(r, l, fingers)
    diffusion = canvas.rect("diff", x, y, x + length, y + w)
    implant = "nsdm" if kind == "nmos" else "psdm"
    canvas.cover(implant, [diffusion], r["implant.enclosure"])

    # contact columns
    rows = contact_rows(canvas, w, r["licon.diff_enclosure"])
    columns = [x + r["licon.diff_enclosure"] + size / 2]
    for finger in range(fingers):
        gate_right = x + end + finger * (l + inner) + l
        columns.append(gate_right + gap + size / 2 if finger < fingers - 1 else x + length - r["licon.diff_enclosure"] - size / 2)
    strips = []
    for cx in columns:
        for cy in rows:
            canvas.box("licon", cx, y + cy, size, size)
        strips.append(canvas.rect("li", cx - size / 2, y + rows[0] - size / 2 - r["li.licon_extension"],
                                  cx + size / 2, y + rows[-1] + size / 2 + r["li.licon_extension"]))

    # Gates and the bar that joins them. The bar sits 0.2 um above the diffusion, which keeps its
    # li pad 0.17 um clear of the drain strips.
    pad_bottom = y + w + 0.2
    pad_height = size + 2 * r["licon.poly_enclosure"]
    gates = []
    for finger in range(fingers):
        gx = x + end + finger * (l + inner)
        gates.append(canvas.rect("poly", gx, y - r["poly.endcap"], gx + l, pad_bottom + 0.01))
    middle = (gates[0].x0 + gates[-1].x1) / 2
    half = max(gates[-1].x1 - gates[0].x0, pad_height) / 2
    bar_x0, bar_x1 = middle - half, middle + half
    canvas.rect("poly", bar_x0, pad_bottom, bar_x1, pad_bottom + pad_height)
    span = bar_x1 - bar_x0
    count = max(1, int((span - 2 * r["licon.poly_enclosure"] - size) / (size + r["licon.space"])) + 1)
    first = bar_x0 + (span - (count - 1) * (size + r["licon.space"])) / 2
    cy = pad_bottom + pad_height / 2
    cuts = [canvas.box("licon", first + i * (size + r["licon.space"]), cy, size, size) for i in range(count)]
    canvas.cover("npc", cuts, r["licon.npc_enclosure"])
    gate = canvas.rect("li", bar_x0, pad_bottom, bar_x1, pad_bottom + pad_height)

    terminals = {"s": strips[0::2], "d": strips[1::2]}
    return Mos(kind, w, l, fingers, diffusion, gate, terminals)


def tap(canvas, kind, x0, y0, x1, y1):
    """A substrate (ptap) or well (ntap) tap strip with its contacts and li."""
    r = canvas.rule
    body = canvas.rect("tap", x0, y0, x1, y1)
    canvas.cover("psdm" if kind == "ptap" else "nsdm", [body], r["implant.enclosure"])
    size = r["licon.size"]
    horizontal = body.width >= body.height
    along, across = (body.width, body.height) if horizontal else (body.height, body.width)
    if across < size + 2 * r["licon.diff_enclosure"] - 1e-9:
        raise DrawingError(f"tap {across:g} um across is too narrow for a contact (licon.5)")
    if along < size + 2 * r["licon.tap_enclosure"] - 1e-9:
        raise DrawingError(f"tap {along:g} um long is too short for a contact (licon.7)")
    positions = contact_rows(canvas, along, r["licon.tap_enclosure"])
    for p in positions:
        if horizontal:
            canvas.box("licon", x0 + p, body.cy, size, size)
        else:
            canvas.box("licon", body.cx, y0 + p, size, size)
    if horizontal:
        return canvas.rect("li", x0 + positions[0] - size / 2 - 0.08, body.cy - size / 2, x0 + positions[-1] + size / 2 + 0.08, body.cy + size / 2)
    return canvas.rect("li", body.cx - size / 2, y0 + positions[0] - size / 2 - 0.08, body.cx + size / 2, y0 + positions[-1] + size / 2 + 0.08)


def via(canvas, x, y, lower, upper):
    """Cuts and pads from layer lower up to layer upper, centred at (x, y); returns the pads by layer."""
    stack = canvas.kit.STACK
    if lower not in stack or upper not in stack or stack.index(lower) >= stack.index(upper):
        raise DrawingError(f"no via from {lower} to {upper}")
    pads = {}
    for index in range(stack.index(lower), stack.index(upper)):
        below, above = stack[index], stack[index + 1]
        cut, size, pad_below, pad_above = canvas.kit.CUTS[(below, above)]
        canvas.box(cut, x, y, size, size)
        pads[below] = canvas.box(below, x, y, *pad_below)
        pads[above] = canvas.box(above, x, y, *pad_above)
    return pads


def photodiode_area(side, clip, step):
    """Area of the clipped square: each corner loses a staircase of columns step wide and clip high at the corner."""
    return side * side - 2 * (clip * clip + clip * step)


def photodiode_perimeter(side, clip, step):
    """A staircase is Manhattan, so the junction edge is as long as the square's."""
    return 4 * side


def photodiode(canvas, x, y, side, clip, step, anode_x):
    """P+ in N-well photodiode, lower left of its square at (x, y), anode contact under the top edge at anode_x.

    The 135-degree corner cuts are drawn as staircases of step-wide columns along the 45-degree line,
    because the kit's Magic rules allow only right angles on diffusion (x.2)."""
    import klayout.db as db

    r = canvas.rule
    if step <= 0 or clip < 2 * step or clip >= side / 2:
        raise DrawingError(f"photodiode clip {clip:g} um must be at least two steps of {step:g} um and under half the side {side:g} um")
    if abs(round(clip / step) * step - clip) > 1e-6:
        raise DrawingError(f"photodiode clip {clip:g} um is not a whole number of {step:g} um steps")
    if not x + clip + 0.2 <= anode_x <= x + side - clip - 0.2:
        raise DrawingError(f"anode contact at x = {anode_x:g} um lies in a clipped corner (licon.5)")
    square = db.Region(db.Box(canvas.nm(x), canvas.nm(y), canvas.nm(x + side), canvas.nm(y + side)))
    cut = db.Region()
    count = round(clip / step)
    for i in range(count):
        height = clip - i * step
        for sx, sy in ((1, 1), (-1, 1), (1, -1), (-1, -1)):
            cx0 = x + (i * step if sx > 0 else side - (i + 1) * step)
            cy0 = y if sy > 0 else y + side - height
            cut.insert(db.Box(canvas.nm(cx0), canvas.nm(cy0), canvas.nm(cx0 + step), canvas.nm(cy0 + height)))
    body = (square - cut).merged()
    canvas.cell.shapes(canvas.index("diff")).insert(body)
    canvas.rect("diode", x, y, x + side, y + side)
    canvas.cover("psdm", [Rect("diff", x, y, x + side, y + side)], r["implant.enclosure"])
    size = r["licon.size"]
    cy = y + side - r["licon.diff_enclosure"] - size / 2
    canvas.box("licon", anode_x, cy, size, size)
    anode = canvas.box("li", anode_x, cy, size, size + 0.16)
    return {"anode": anode, "area": photodiode_area(side, clip, step), "perimeter": photodiode_perimeter(side, clip, step),
            "box": Rect("diff", x, y, x + side, y + side)}


def mim(canvas, x, y, width, length):
    """cap_mim_m3_1: capm of width by length with its lower left at (x, y); met3 below, met4 above."""
    r = canvas.rule
    if min(width, length) < r["capm.width"] - 1e-9:
        raise DrawingError(f"MiM side {min(width, length):g} um is under capm.1 ({r['capm.width']:g} um)")
    plate = canvas.rect("capm", x, y, x + width, y + length)
    bottom = canvas.cover("met3", [plate], r["capm.met3_enclosure"])
    _, size, _, _ = canvas.kit.CUTS[("met3", "met4")]
    pitch = 2 * size
    margin = r["capm.via3_enclosure"]
    nx = max(1, int((width - 2 * margin - size) / pitch) + 1)
    ny = max(1, int((length - 2 * margin - size) / pitch) + 1)
    x_first = x + (width - (nx - 1) * pitch) / 2
    y_first = y + (length - (ny - 1) * pitch) / 2
    cuts = [canvas.box("via3", x_first + i * pitch, y_first + j * pitch, size, size) for i in range(nx) for j in range(ny)]
    top = canvas.cover("met4", cuts, r["met4.via3_enclosure"] + 0.0)
    return {"top": top, "bottom": bottom, "plate": plate}
