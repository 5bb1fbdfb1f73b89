"""tobpix_cluster4_array2x2: four clusters abutted, two along the column and two across, to prove the tiling."""

import klayout.db as db

from ..primitives.canvas import Rect
from . import cluster4

NAME = "tobpix_cluster4_array2x2"
ROWS, COLUMNS = 2, 2

# nets shared along a column, along a row of clusters, and owned by one cluster
COLUMN_NETS = ["VDDPIX", "VNW", "VRST", "PBIAS", "PCAS", "NCAS", "TAIL", "COL"]
ROW_NETS = ["SEL1", "SEL2", "SEL3", "SEL4", "PRE", "AZ", "RST", "RSEL"]
OWN_NETS = ["PD1", "PD2", "PD3", "PD4", "BUS", "INT"]


def net_of(port, row, column):
    """The array net that a cluster port joins. Every VSS taps one substrate, so VSS stays one net."""
    if port == "VSS":
        return "VSS"
    if port in COLUMN_NETS:
        return f"{port}_C{column}"
    if port in ROW_NETS:
        return f"{port}_R{row}"
    return f"{port}_R{row}C{column}"


def ports():
    names = ["VSS"]
    names += [f"{net}_C{column}" for column in range(COLUMNS) for net in COLUMN_NETS]
    names += [f"{net}_R{row}" for row in range(ROWS) for net in ROW_NETS]
    names += [f"{net}_R{row}C{column}" for row in range(ROWS) for column in range(COLUMNS) for net in OWN_NETS]
    return names


def netlist(cluster_ports=None):
    cluster_ports = cluster_ports or cluster4.PORTS
    lines = [f"* {NAME}: schematic netlist written by tobpix.blocks.array, clusters of tobpix_cluster4",
             f".subckt {NAME} {' '.join(ports())}"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            nets = " ".join(net_of(port, row, column) for port in cluster_ports)
            lines.append(f"XR{row}C{column} {nets} tobpix_cluster4")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def draw(cluster):
    """Place the drawn cluster ROWS by COLUMNS at its boundary pitch and label the array's ports."""
    layout = cluster.layout
    top = layout.create_cell(NAME)
    box = cluster.region("boundary").bbox()
    dbu = cluster.kit.DBU
    for row in range(ROWS):
        for column in range(COLUMNS):
            move = db.Trans(db.Point(column * box.width(), row * box.height()))
            top.insert(db.CellInstArray(cluster.cell.cell_index(), move))

            # each port is labelled once, on its first cluster
            for port, rect in cluster.ports.items():
                net = net_of(port, row, column)
                first = {"VSS": row == 0 and column == 0}.get(port, (port not in COLUMN_NETS or row == 0)
                                                              and (port not in ROW_NETS or column == 0))
                if not first:
                    continue
                dx, dy = column * box.width() * dbu, row * box.height() * dbu
                shifted = Rect(rect.layer, rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy)
                top.shapes(layout.layer(*cluster.kit.PINS[rect.layer])).insert(
                    db.Box(cluster.nm(shifted.x0), cluster.nm(shifted.y0), cluster.nm(shifted.x1), cluster.nm(shifted.y1)))
                top.shapes(layout.layer(*cluster.kit.LABELS[rect.layer])).insert(
                    db.Text(net, db.Trans(db.Point(cluster.nm(shifted.cx), cluster.nm(shifted.cy)))))
    top.shapes(layout.layer(*cluster.kit.LAYERS["boundary"])).insert(
        db.Box(0, 0, COLUMNS * box.width(), ROWS * box.height()))
    return top
