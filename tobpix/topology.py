"""Kit-free block descriptions: devices, their kinds, sizes and nets."""

import dataclasses

TERMINALS = {
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
    "photodiode": ("anode", "cathode"),
    "mim": ("top", "bottom"),
}


class TopologyError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    kind: str
    nets: dict
    size: dict

    def __post_init__(self):
        if self.kind not in TERMINALS:
            raise TopologyError(f"{self.name}: unknown device kind {self.kind}")
        if set(self.nets) != set(TERMINALS[self.kind]):
            raise TopologyError(f"{self.name}: a {self.kind} has terminals {', '.join(TERMINALS[self.kind])}")

    @property
    def pins(self):
        return [self.nets[t] for t in TERMINALS[self.kind]]


@dataclasses.dataclass
class Instance:
    """A block placed whole inside another, written as a subcircuit call."""

    name: str
    cell: "Topology"
    nets: dict
    kind: str = "instance"

    def __post_init__(self):
        if set(self.nets) != set(self.cell.ports):
            raise TopologyError(f"{self.name}: a {self.cell.name} has ports {', '.join(self.cell.ports)}")

    @property
    def pins(self):
        return [self.nets[p] for p in self.cell.ports]


@dataclasses.dataclass
class Topology:
    name: str
    ports: list
    devices: list

    def __post_init__(self):
        names = [d.name for d in self.devices]
        if len(names) != len(set(names)):
            raise TopologyError(f"{self.name}: device names repeat")
        used = {net for d in self.devices for net in d.nets.values()}
        missing = [p for p in self.ports if p not in used]
        if missing:
            raise TopologyError(f"{self.name}: ports with no device: {', '.join(missing)}")
        if len(self.ports) != len(set(self.ports)):
            raise TopologyError(f"{self.name}: ports repeat")

    def device(self, name):
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(name)

    def nets(self):
        found = []
        for d in self.devices:
            for net in d.pins:
                if net not in found:
                    found.append(net)
        return found

    def cells(self):
        """Blocks placed whole, innermost first, each once."""
        found = []
        for d in self.devices:
            if isinstance(d, Instance):
                for cell in d.cell.cells() + [d.cell]:
                    if cell.name not in [c.name for c in found]:
                        found.append(cell)
        return found

    def terminals(self, net):
        return [(d, t) for d in self.devices for t, n in d.nets.items() if n == net]


def mos(name, kind, d, g, s, b, w, l, fingers=1):
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": b}, {"w": w, "l": l, "fingers": fingers})


def embed(sub, prefix, connections):
    """Copies of sub's devices for use inside another topology, prefixed, with its ports on connections."""
    missing = [port for port in sub.ports if port not in connections]
    if missing:
        raise TopologyError(f"{sub.name}: no connection for ports {', '.join(missing)}")
    unknown = [net for net in connections if net not in sub.ports]
    if unknown:
        raise TopologyError(f"{sub.name} has no port named {', '.join(unknown)}")

    def outer(net):
        return connections[net] if net in sub.ports else f"{prefix}{net}"

    return [Device(f"{prefix}{d.name}", d.kind, {t: outer(n) for t, n in d.nets.items()}, dict(d.size))
            for d in sub.devices]
