from pathlib import Path

import klayout.db as kdb

NAME = "isb_lef_fixture"
PORTS = ["A0", "Z", "VDD", "VSS"]

# four CoreSite sites, in nm
BOUNDARY = (0, 0, 1920, 3780)

WIRES = {
    "VSS": [(0, -220, 1920, 220), (240, 0, 500, 1000)],
    "VDD": [(0, 3560, 1920, 4000), (240, 2600, 500, 3780)],
    "A0": [(600, 1300, 860, 1700)],
    "inner": [(100, 1300, 340, 2000), (600, 2200, 1200, 2460)],
}

# an L, a bar up the right side with a foot out to the left at the bottom
Z_OUTLINE = [(1100, 600), (1660, 600), (1660, 3000), (1400, 3000), (1400, 860), (1100, 860)]

LABELS = [("VSS", 960, 0), ("VDD", 960, 3780), ("A0", 730, 1500), ("Z", 1530, 2000)]


def record(name=NAME, ports=PORTS):
    listed = ", ".join(f'"{port}"' for port in ports)
    return (
        f'name = "{name}"\nfunction = "or"\ninputs = 1\nstyle = "fl"\n'
        f"ports = [{listed}]\n\n[devices]\n"
    )


def draw(root, name=NAME, ports=PORTS, labels=LABELS, boundary=BOUNDARY, extra=()):
    root = Path(root)
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal = layout.layer(8, 0)
    pin = layout.layer(8, 2)

    for boxes in WIRES.values():
        for left, bottom, right, top in boxes:
            cell.shapes(metal).insert(kdb.Box(left, bottom, right, top))
    z = kdb.Polygon([kdb.Point(x, y) for x, y in Z_OUTLINE])
    cell.shapes(metal).insert(z)

    # pin copies
    for port in ("VSS", "VDD", "A0"):
        for left, bottom, right, top in WIRES[port]:
            cell.shapes(pin).insert(kdb.Box(left, bottom, right, top))
    cell.shapes(pin).insert(z)

    text = layout.layer(8, 25)
    for string, x, y in labels:
        cell.shapes(text).insert(kdb.Text(string, kdb.Trans(x, y)))

    if boundary is not None:
        cell.shapes(layout.layer(189, 4)).insert(kdb.Box(*boundary))

    for (number, datatype), points in extra:
        shape = kdb.Polygon([kdb.Point(x, y) for x, y in points])
        cell.shapes(layout.layer(number, datatype)).insert(shape)

    gds = root / "build" / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    cells = root / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    (cells / f"{name}.toml").write_text(record(name, ports))
    return gds
