import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "Passiv": (9, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
LABEL_DATATYPE = 25


def nm(value):
    return round(value * 1000)


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def rect(cell, layer, x1, y1, x2, y2):
    box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box.to_dtype(0.001)


def cut(cell, layer, cx, cy, size):
    return rect(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def wire(cell, layer, x1, y1, x2, y2, width):
    # straight run between two centre points, square ends half a width past them
    half = width / 2
    if y1 == y2:
        return rect(cell, layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    return rect(cell, layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def via(cell, lower, upper, cx, cy, pad=0.4, ends=None):
    # one cut on each level from lower up to upper, square pads on every metal between. ends
    # gives the lowest and highest pads their own size, a side or a (width, height) pair
    low, high = METALS.index(lower), METALS.index(upper)
    for level in range(low, high):
        cut(cell, CUTS[level], cx, cy, 0.19)
    for level in range(low, high + 1):
        size = pad
        if ends is not None and level in (low, high):
            size = ends[0] if level == low else ends[1]
        width, height = size if isinstance(size, tuple) else (size, size)
        rect(cell, METALS[level], cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)


def place(cell, pcell, params, x, y, rotation=0):
    # rotation in quarter turns about the PCell's origin, placed at x, y
    layout = cell.layout()
    device = layout.create_cell(pcell, "SG13_dev", params)
    trans = pya.Trans(rotation, False, pya.Vector(nm(x), nm(y)))
    cell.insert(pya.CellInstArray(device.cell_index(), trans))
    return device


def mos(cell, kind, w, l, ng, x, y):
    # the PCell's source and drain strips and gate fingers; w is the total width, so each finger
    # is w / ng tall, from y to y1
    place(cell, kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}, x, y)
    pitch = l + 0.38
    strips = [x + 0.15 + index * pitch for index in range(ng + 1)]
    gates = [(x + 0.34 + index * pitch, x + 0.34 + index * pitch + l) for index in range(ng)]
    return {"strips": strips, "gates": gates, "y0": y, "y1": y + w / ng, "l": l}


def gate_bus(cell, dev, fingers, side):
    # the PCell leaves its gates uncontacted: poly out past the active, one contact a finger,
    # and a Metal1 bus over the contacts, above the device (side 1) or below it (side -1)
    edge = dev["y1"] if side > 0 else dev["y0"]
    low, high = edge + side * 0.2, edge + side * 0.46
    centre = (low + high) / 2
    for finger in fingers:
        x1, x2 = dev["gates"][finger]
        rect(cell, "GatPoly", x1, edge, x2, centre + side * 0.15)
        cut(cell, "Cont", (x1 + x2) / 2, centre, 0.16)
    left = dev["gates"][min(fingers)][0]
    right = dev["gates"][max(fingers)][1]
    return rect(cell, "Metal1", left, low, right, high)


def strip(cell, x, y1, y2):
    # a source or drain strip widened on Metal1 and joined to Metal2 by a column of Via1 cuts
    rect(cell, "Metal1", x - 0.15, y1, x + 0.15, y2)
    rect(cell, "Metal2", x - 0.15, y1, x + 0.15, y2)
    count = max(1, int((y2 - y1 - 0.1) // 0.41))
    start = (y1 + y2) / 2 - (count - 1) * 0.41 / 2
    for index in range(count):
        cut(cell, "Via1", x, start + index * 0.41, 0.19)


def strip_to(cell, dev, x, y):
    # a strip continued on Metal1 out of the device to a rail or bus at height y
    rect(cell, "Metal1", x - 0.08, min(y, dev["y0"]), x + 0.08, max(y, dev["y1"]))


def strip_tracks(cell, dev, nets, tracks, width=0.3):
    # Metal2 tracks across the device, one segment for each run of a net. nets names every strip,
    # tracks gives each routed net its height above the device's lower edge
    rows = {}
    for index, net in enumerate(nets):
        if net not in tracks:
            continue
        x = dev["strips"][index]
        y = dev["y0"] + tracks[net]
        rect(cell, "Metal1", x - 0.105, y - 0.195, x + 0.105, y + 0.195)
        cut(cell, "Via1", x, y, 0.19)
        rows.setdefault(y, []).append((x, net))
    segments = {}
    for y, points in rows.items():
        runs = []
        for x, net in points:
            if runs and runs[-1][0] == net:
                runs[-1][2] = x
            else:
                runs.append([net, x, x])
        for net, x1, x2 in runs:
            box = rect(cell, "Metal2", x1 - 0.25, y - width / 2, x2 + 0.25, y + width / 2)
            segments.setdefault(net, []).append(box)
    return segments


def alternate(units, ng, rail):
    # strip nets of a row of fingers whose every other strip is the shared rail
    return [rail if index % 2 == 0 else units[index // 2] for index in range(ng + 1)]


def tap(cell, kind, x, y, length, vertical=True):
    # ptap1 or ntap1 1 um wide (NBL.a), lying along the x axis when not vertical
    if vertical:
        place(cell, kind, {"w": "1u", "l": "%gu" % length}, x, y)
    else:
        place(cell, kind, {"w": "1u", "l": "%gu" % length}, x + length, y, rotation=1)


def cover(cell, layer, source, margin):
    # one rectangle over everything on the source layer, grown by margin
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[source])))
    area = region.bbox().enlarged(nm(margin), nm(margin))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(area)
    return area.to_dtype(0.001)


def label(cell, name, layer, box):
    # a port: a text on the metal's label datatype over a shape of that metal
    number, datatype = LAYERS[layer]
    layout = cell.layout()
    cell.shapes(layout.layer(number, datatype)).insert(box)
    cell.shapes(layout.layer(number, LABEL_DATATYPE)).insert(pya.DText(name, pya.DTrans(box.center())))


def write(layout, cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(cell.name, "%.2f x %.2f um" % (cell.dbbox().width(), cell.dbbox().height()))


def labels(cell, ports):
    for name, (layer, box) in ports.items():
        label(cell, name, layer, box)


def build(name, function):
    # one block alone in a layout of its own, written to build/layout
    layout = new_layout()
    cell = layout.create_cell(name)
    function(cell)
    write(layout, cell, "build/layout/%s.gds" % name)
