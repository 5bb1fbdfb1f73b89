"""Schematic netlists written from a topology through jinja2 templates."""

import pathlib

import jinja2

from ..primitives.devices import diffusion_ends, photodiode_area, photodiode_perimeter

TEMPLATES = pathlib.Path(__file__).parent / "templates"


class NetlistError(ValueError):
    pass


def number(value):
    return f"{value:.6g}"


def junctions(device, kit):
    """Source and drain diffusion as the generator draws it (um2 and um, full outline as extraction counts it).

    Without these the kit's model takes a fixed junction current at every temperature, which hides
    most of the hot leakage."""
    end, inner = diffusion_ends(kit.RULES)
    fingers = device.size.get("fingers", 1)
    w = device.size["w"] / fingers
    strips = [end] + [inner] * (fingers - 1) + [end]
    source, drain = strips[0::2], strips[1::2]
    return {
        "ad": sum(w * s for s in drain),
        "as": sum(w * s for s in source),
        "pd": sum(2 * (w + s) for s in drain),
        "ps": sum(2 * (w + s) for s in source),
    }


def parameters(device, kit):
    """Instance parameters under the kit subcircuit's own names; diffusion=False leaves out ad, as, pd and ps."""
    size = device.size
    names = kit.PARAMETERS.get(device.kind)
    if names is None:
        raise NetlistError(f"{device.name}: the kit has no parameters for a {device.kind}")
    if device.kind in ("nmos", "pmos"):
        values = {"w": size["w"], "l": size["l"]}
    elif device.kind == "photodiode":
        values = {"area": photodiode_area(size["side"], size["clip"], size["step"]),
                  "perimeter": photodiode_perimeter(size["side"], size["clip"], size["step"])}
    else:
        values = {"width": size["width"], "length": size["length"]}
    return " ".join(f"{names[key]}={number(value)}" for key, value in values.items())


def render(topology, kit, template="subckt.spice.j2"):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    try:
        source = environment.get_template(template)
    except jinja2.TemplateNotFound as missing:
        raise NetlistError(f"netlist template {missing.name} is missing from {TEMPLATES}") from None
    texts = []
    for cell in topology.cells() + [topology]:
        lines = [device_line(d, kit) for d in cell.devices]
        texts.append(source.render(name=cell.name, kit=kit.NAME, ports=cell.ports, devices=lines))
    return "".join(texts)


def device_line(device, kit, diffusion=True):
    """A device as the schematic netlist writes it; without diffusion, a transistor has W and L alone."""
    if device.kind == "instance":
        return f"X{device.name} {' '.join(device.pins)} {device.cell.name}"
    text = f"X{device.name} {' '.join(device.pins)} {kit.DEVICES[device.kind]} {parameters(device, kit)}"
    if diffusion and device.kind in ("nmos", "pmos"):
        text += "".join(f" {key}={number(value)}" for key, value in junctions(device, kit).items())
    return text
