"""Matched pairs, current mirrors, switch rows and MiM pairs as kit-free topologies."""

import numbers

from ..topology import Device, Topology, mos

TOLERANCE = 1e-9


class PrimitiveError(ValueError):
    pass


def whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def check_rule(kit, name, label, value, key):
    limit = kit.RULES[key]
    if value < limit - TOLERANCE:
        raise PrimitiveError(f"{name}: {label} = {value:g} um is under {key} ({kit.RULE_NAMES[key]}, {limit:g} um)")


def check_kind(name, kind):
    if kind not in ("nmos", "pmos"):
        raise PrimitiveError(f"{name}: kind {kind!r} is not a transistor, use nmos or pmos")


def check_mos(kit, name, w, l, label="W"):
    check_rule(kit, name, "L", l, "poly.width")
    check_rule(kit, name, label, w, "mos.width")


def check_count(name, label, value, least=1):
    if not whole(value) or value < least:
        raise PrimitiveError(f"{name}: {label} must be a whole number of at least {least}, got {value!r}")


def pair(kit, kind, w, l, units=2, name="tobpix_pair"):
    """Two sides of w in total each, split into units for a common centroid in two rows."""
    if not whole(units) or units < 2 or units % 2:
        raise PrimitiveError(f"{name}: a pair needs an even number of units of at least 2, got {units!r}")
    check_kind(name, kind)
    unit = w / units
    check_mos(kit, name, unit, l, "unit W")

    devices = []
    for side in "AB":
        for k in range(1, units + 1):
            devices.append(mos(f"{side}{k}", kind, f"D{side}", f"G{side}", "S", "B", unit, l))
    for k in range(1, 5):
        devices.append(mos(f"D{k}", kind, "S", "S", "S", "B", unit, l))
    return Topology(name, ["DA", "GA", "DB", "GB", "S", "B"], devices)


def mirror(kit, kind, w, l, ratios, dummies=2, name="tobpix_mirror"):
    """A diode reference of ratios[0] units and one output per further ratio."""
    ratios = list(ratios)
    if len(ratios) < 2:
        raise PrimitiveError(f"{name}: a mirror needs a reference and at least one output, got ratios {ratios}")
    for ratio in ratios:
        check_count(name, "each ratio", ratio)
    check_count(name, "dummies", dummies, least=0)
    check_kind(name, kind)
    check_mos(kit, name, w, l)

    devices = [mos(f"R{k}", kind, "IN", "IN", "S", "B", w, l) for k in range(1, ratios[0] + 1)]
    outputs = [f"OUT{i}" for i in range(1, len(ratios))]
    for i, (output, ratio) in enumerate(zip(outputs, ratios[1:]), start=1):
        devices += [mos(f"O{i}_{k}", kind, output, "IN", "S", "B", w, l) for k in range(1, ratio + 1)]
    devices += [mos(f"D{k}", kind, "S", "S", "S", "B", w, l) for k in range(1, dummies + 1)]
    return Topology(name, ["IN", *outputs, "S", "B"], devices)


def switch_row(kit, kind, count, w, l, name="tobpix_switch_row"):
    """count switches from A<k> to B<k> on one gate line, with its complement GB for cmos."""
    if kind not in ("n", "p", "cmos"):
        raise PrimitiveError(f"{name}: unknown switch kind {kind!r}: a switch row is n, p or cmos")
    check_count(name, "count", count)
    check_mos(kit, name, w, l)

    devices = []
    for k in range(1, count + 1):
        a, b = f"A{k}", f"B{k}"
        if kind == "n":
            devices.append(mos(f"S{k}", "nmos", a, "G", b, "BN", w, l))
        elif kind == "p":
            devices.append(mos(f"S{k}", "pmos", a, "G", b, "BP", w, l))
        else:
            devices.append(mos(f"N{k}", "nmos", a, "G", b, "BN", w, l))
            devices.append(mos(f"P{k}", "pmos", a, "GB", b, "BP", w, l))

    ends = [f"A{k}" for k in range(1, count + 1)] + [f"B{k}" for k in range(1, count + 1)]
    gates = ["G", "GB"] if kind == "cmos" else ["G"]
    bulks = {"n": ["BN"], "p": ["BP"], "cmos": ["BN", "BP"]}[kind]
    return Topology(name, ends + gates + bulks, devices)


def mim_pair(kit, width, length, units=(1, 1), name="tobpix_mim_pair"):
    """Two equal capacitors of unit MiMs in two rows, inside one ring of dummies on F."""
    first, second = units
    check_count(name, "units", first)
    check_count(name, "units", second)
    if first != second:
        raise PrimitiveError(f"{name}: a MiM pair needs equal units, got {first} and {second}")
    check_rule(kit, name, "MiM width", width, "capm.width")
    check_rule(kit, name, "MiM length", length, "capm.width")

    def unit(label, top, bottom):
        return Device(label, "mim", {"top": top, "bottom": bottom}, {"width": width, "length": length})

    devices = [unit(f"CA{k}", "TA", "BA") for k in range(1, first + 1)]
    devices += [unit(f"CB{k}", "TB", "BB") for k in range(1, second + 1)]
    ring = 2 * first + 8
    devices += [unit(f"CD{k}", "F", "F") for k in range(1, ring + 1)]
    return Topology(name, ["TA", "BA", "TB", "BB", "F"], devices)
