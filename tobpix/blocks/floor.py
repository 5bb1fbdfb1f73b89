"""Band placement and rail routing shared by the blocks.

Devices sit in horizontal bands, one device a band. Every terminal is brought to a met1 pad of
its own height in the band, and a met1 stub runs from it to the net's vertical met2 rail. The
rails sit on fixed tracks, and nets share a track only where their spans part. Row lines run
across the block on met3. route() refuses to draw stubs of two nets that come within the met1
spacing of each other."""

import collections
import dataclasses
import math

from ..primitives import devices as dev
from ..primitives.canvas import DrawingError

TRACK = 0.46  # met2 rail pitch: a via pad (0.32) and a space (0.14)
SOURCE_DROP = 0.45  # source pads sit this far under the diffusion
BAND_GAP = 0.705  # from a band's diffusion top to where the next band starts: gate pad and li spacing
TAP_HEIGHT = 0.41
TAP_GAP = 0.175  # from a tap's top to where the next band starts


@dataclasses.dataclass
class Access:
    net: str
    x: float
    y: float
    layer: str = "met1"  # met1: a stub to the rail; met3: a via2 on the rail from a plate, a line or a strap


@dataclasses.dataclass
class Rail:
    net: str
    x: float
    y0: float
    y1: float


class Floor:
    def __init__(self, canvas):
        self.canvas = canvas
        self.access = collections.defaultdict(list)
        self.rails = {}
        self.drawn = {}

    # devices

    def mos(self, device, x, y, source_drop=SOURCE_DROP, mirror=False, swap=False):
        """Draw a transistor with its diffusion's lower left at (x, y); returns the y where the next band may start.

        mirror puts a one-finger device's drain on the left, and swap draws its drain as the source.
        Strips on the source's net are all dropped under the diffusion, so a dummy with its drain on
        its source has no drain pad."""
        c = self.canvas
        size, nets = device.size, device.nets
        if swap:
            nets = dict(nets, s=nets["d"], d=nets["s"])
        fingers = size.get("fingers", 1)
        width = size["w"] / fingers
        drawn = dev.mos(c, device.kind, width, size["l"], x, y, fingers)
        if mirror:
            if fingers > 1:
                raise DrawingError(f"{device.name}: only a one-finger device can be mirrored")
            drawn.terminals = {"s": drawn.terminals["d"], "d": drawn.terminals["s"]}
        self.drawn[device.name] = drawn

        # sources: strips dropped under the diffusion and joined by an li bar there
        sources, drains = drawn.terminals["s"], drawn.terminals["d"]
        if nets["d"] == nets["s"]:
            sources, drains = sorted(sources + drains, key=lambda strip: strip.x0), []
        ys = y - source_drop
        for strip in sources:
            c.rect("li", strip.x0, ys - 0.165, strip.x1, strip.y0 + 0.01)
        if len(sources) > 1:
            c.rect("li", sources[0].x0, ys - 0.165, sources[-1].x1, ys + 0.165)
        self.pad(nets["s"], sources[0].cx, ys)

        # drains: joined on met1 at mid width
        yd = y + width / 2
        for strip in drains:
            dev.via(c, strip.cx, yd, "li", "met1")
        if len(drains) > 1:
            c.rect("met1", drains[0].cx - 0.15, yd - 0.15, drains[-1].cx + 0.15, yd + 0.15)
        if drains:
            self.access[nets["d"]].append(Access(nets["d"], drains[0].cx, yd))

        # gate
        self.pad(nets["g"], drawn.gate.cx, drawn.gate.cy)
        return y + width + BAND_GAP

    def pad(self, net, x, y):
        dev.via(self.canvas, x, y, "li", "met1")
        self.access[net].append(Access(net, x, y))

    def tap(self, kind, net, x0, x1, y):
        """A tap strip with its lower edge at y; returns the y where the next band may start."""
        strip = dev.tap(self.canvas, kind, x0, y, x1, y + TAP_HEIGHT)
        self.pad(net, strip.x0 + 0.165, strip.cy)
        return y + TAP_HEIGHT + TAP_GAP

    # rails

    def assign(self, tracks, x0, spans=None):
        """Give the nets of each track a met2 rail, tracks at TRACK pitch from x0 rightwards; returns the x past the last.

        A rail runs over its net's terminals, or over the span given for it. Nets of one track
        must keep 0.6 um apart along it."""
        spans = spans or {}
        for index, nets in enumerate(tracks):
            taken = []
            for net in nets:
                ys = [a.y for a in self.access[net]]
                if net in spans:
                    ys += list(spans[net])
                if not ys:
                    raise DrawingError(f"net {net} has no terminal to route")
                low, high = min(ys) - 0.3, max(ys) + 0.3
                if net in spans:
                    low, high = max(low, spans[net][0]), min(high, spans[net][1])
                for other, a, b in taken:
                    if not (high + 0.6 < a or low - 0.6 > b):
                        raise DrawingError(f"rails of {other} and {net} meet on track {index} "
                                           f"between y = {max(a, low):g} and {min(b, high):g} um")
                taken.append((net, low, high))
                self.rails[net] = Rail(net, x0 + index * TRACK, low, high)
        return x0 + len(tracks) * TRACK

    def route(self):
        """Stubs from every met1 pad to its rail, the rails, and the via2 of every met3 access."""
        c = self.canvas
        stubs = collections.defaultdict(list)
        for net, points in self.access.items():
            if net not in self.rails:
                raise DrawingError(f"net {net} has terminals but no rail")
            rail = self.rails[net]
            landed = {"met1": [], "met3": []}
            for point in points:
                if point.layer == "met1":
                    stubs[point.y].append((net, min(point.x, rail.x) - 0.16, max(point.x, rail.x) + 0.16))
                    # a short stub is drawn as tall as its pads, to leave no notch between them
                    half = 0.16 if abs(point.x - rail.x) < 0.6 else 0.07
                    if abs(point.x - rail.x) > 1e-6:
                        c.rect("met1", min(point.x, rail.x), point.y - half, max(point.x, rail.x), point.y + half)
                    landed["met1"].append(point.y)
                elif not any(abs(y - point.y) < 0.4 for y in landed["met3"]):
                    # one via2 where two plates or lines land at about one height, since the cuts would overlap
                    dev.via(c, rail.x, point.y, "met2", "met3")
                    landed["met3"].append(point.y)

            # stubs landing close together share one met1 bar on the rail and its vias
            heights = sorted(landed["met1"])
            groups = [[heights[0]]] if heights else []
            for y in heights[1:]:
                if y - groups[-1][-1] < 0.6:
                    groups[-1].append(y)
                else:
                    groups.append([y])
            landed["met1"] = []
            for group in groups:
                if len(group) > 1:
                    c.rect("met1", rail.x - 0.13, group[0] - 0.16, rail.x + 0.13, group[-1] + 0.16)
                for y in group:
                    if not landed["met1"] or y - landed["met1"][-1] >= 0.35:
                        dev.via(c, rail.x, y, "met1", "met2")
                        landed["met1"].append(y)
            c.rect("met2", rail.x - 0.07, rail.y0, rail.x + 0.07, rail.y1)

            # pads close along a rail are joined, to leave no notch between them
            centres = sorted(set(landed["met1"] + landed["met3"]))
            for low, high in zip(centres, centres[1:]):
                if high - low < 0.8:
                    c.rect("met2", rail.x - 0.14, low, rail.x + 0.14, high)

        found = clashes([(net, x0, x1, y) for y, row in stubs.items() for net, x0, x1 in row])
        if found:
            raise DrawingError("met1 stubs meet: " + "; ".join(found))


def clashes(stubs, space=0.14, pad=0.32):
    """Pairs of stubs of different nets closer than the met1 spacing.

    A stub is (net, x0, x1, y): its pads' extent in x and its height; every stub is a pad tall."""
    for net, x0, x1, y in stubs:
        if not all(math.isfinite(v) for v in (x0, x1, y)) or x0 > x1:
            raise DrawingError(f"stub of {net} from x = {x0} to {x1} at y = {y} cannot be drawn")
    found = []
    for i, (net_a, a0, a1, ya) in enumerate(stubs):
        for net_b, b0, b1, yb in stubs[i + 1:]:
            if net_a != net_b and abs(ya - yb) < pad + space and a0 < b1 + space and b0 < a1 + space:
                found.append(f"{net_a} (y = {ya:g}) and {net_b} (y = {yb:g}) near x = {max(a0, b0):g} um")
    return found
