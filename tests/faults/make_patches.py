"""Writes the fault patches of tests/faults from the current generator sources.

Run it after a change to the cluster's or the column's generator: python3 tests/faults/make_patches.py"""

import pathlib
import shutil
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CLUSTER = "tobpix/blocks/cluster4.py"
COLUMN = "tobpix/blocks/column.py"

FAULTS = {
 "bus_int_short": (CLUSTER, "Deliberate test bug: draws metal between BUS and INT in tobpix_cluster4.\nSignoff plants it in a copy of the project; LVS must fail on it.\n",
   '''    floor.route()
''', '''    floor.route()

    # BUS joined to INT on met1 at the foot of the BUS rail
    bus, node = floor.rails["BUS"], floor.rails["INT"]
    join_y = max(bus.y0, node.y0) + 0.2
    c.rect("met1", bus.x - 0.13, join_y - 0.16, node.x + 0.13, join_y + 0.16)
    dev.via(c, bus.x, join_y, "met1", "met2")
    dev.via(c, node.x, join_y, "met1", "met2")
'''),
 "open_select": (CLUSTER, "Deliberate test bug: leaves out the via stack from the SEL1 row line to the gate of MRI1,\nso pixel 1 can never be selected. Signoff plants it in a copy of the project; LVS must fail on it.\n",
   '''        gate = floor.access.pop(f"SEL{k + 1}")[0]
        dev.via(c, gate.x, gate.y, "met1", "met3")
''', '''        gate = floor.access.pop(f"SEL{k + 1}")[0]
        if k != 0:
            dev.via(c, gate.x, gate.y, "met1", "met3")
'''),
 "well_spacing": (CLUSTER, "Deliberate test bug: stretches the follower (MP1) well to 1.0 um from the VNW well,\nunder the kit's N-well spacing. Signoff plants it in a copy of the project; DRC must fail on it.\n",
   '''            wells.append(c.rect("nwell", x0 - 0.3, start - 0.3, x1 + 0.3, top + 0.3))
''', '''            wells.append(c.rect("nwell", x0 - 0.3, start - 0.3, x1 + 0.3, top + 0.3))
            if tap_net == "SF":
                # the follower's well reaches 1.0 um from the VNW well, under the 1.27 um of nwell.2a
                c.rect("nwell", STRIP + 1.0, start - 0.3, x0 - 0.3, top + 0.3)
'''),
 "starved_tail": (COLUMN, """Deliberate test bug: turns off the four tail devices of the column's NMOS mirror by putting their
gates on VSS, so the gain stage's tail carries their leakage alone, far under 1/1000 of its 400 nA.
Signoff plants it in a copy of the project; spec:bus_hold must fail on it: with no tail current the
gain stage has no gain, G stays near where auto-zero left it, and MIN no longer holds BUS at VNW
through the integration windows.
""",
   '''          **{f"OUT{i}": net for i, net in enumerate(nets[1:], 1)})
    nets = list(PMOS_RATIOS)
''', '''          **{f"OUT{i}": net for i, net in enumerate(nets[1:], 1)})
    # the tail devices' gates on VSS: the tail carries their leakage alone
    for device in devices:
        if device.kind == "nmos" and device.nets["d"] == "TAIL" and device.nets["g"] == "IREF":
            device.nets["g"] = "VSS"
    nets = list(PMOS_RATIOS)
'''),
}


def main():
    scratch = pathlib.Path(tempfile.mkdtemp())
    for name, (target, head, old, new) in FAULTS.items():
        source = (ROOT / target).read_text()
        if source.count(old) != 1:
            raise SystemExit(f"{name}: the lines it changes are not found once in {target}")
        for side, text in (("a", source), ("b", source.replace(old, new))):
            (scratch / name / side / target).parent.mkdir(parents=True)
            (scratch / name / side / target).write_text(text)
        diff = subprocess.run(["diff", "-u", "--label", f"a/{target}", "--label", f"b/{target}", f"a/{target}", f"b/{target}"],
                              cwd=scratch / name, capture_output=True, text=True).stdout
        (ROOT / "tests" / "faults" / f"{name}.patch").write_text(head + "Written by tests/faults/make_patches.py.\n\n" + diff)
    shutil.rmtree(scratch)


if __name__ == "__main__":
    main()
