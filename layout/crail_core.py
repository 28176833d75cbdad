import os

import pya

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
VIA1 = (19, 0)
M2 = (10, 0)
VIA2 = (29, 0)
M3 = (30, 0)
NWELL = (31, 0)
PSD = (14, 0)
THICK_OXIDE = (44, 0)

METALS = [M1, M2, M3]
CUTS = [VIA1, VIA2]


def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(
        pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, low, high, bus=False):
    # cuts from METALS[low] up to METALS[high]. On a gate bus the Metal1 pad stays inside
    # the 0.26 um bus, so that it keeps its space to the strip ends
    for level in range(low, high):
        box(cell, CUTS[level], x - 95, y - 95, x + 95, y + 95)
    for level in range(low, high + 1):
        if level == 0 and bus:
            box(cell, M1, x - 145, y - 105, x + 145, y + 105)
        elif low < level < high:
            box(cell, METALS[level], x - 200, y - 200, x + 200, y + 200)
        else:
            half = 155 if level == 0 else 145
            box(cell, METALS[level], x - half, y - half, x + half, y + half)


def reach(cell, segment, x, layer=M2):
    if x - 200 < segment.left or x + 200 > segment.right:
        box(cell, layer, min(segment.left, x - 200), segment.bottom,
            max(segment.right, x + 200), segment.top)
    return segment.center().y


def mos(cell, kind, l, wf, ng, x, y):
    layout = cell.layout()
    device = layout.create_cell(kind, "SG13_dev", {
        "w": "%gu" % (wf * ng / 1000),
        "l": "%gu" % (l / 1000), "ng": str(ng)})
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(pya.Vector(x, y))))
    pitch = l + 380
    strips = [x + 150 + i * pitch for i in range(ng + 1)]
    gates = [(x + 340 + i * pitch, x + 340 + i * pitch + l) for i in range(ng)]
    return {"strips": strips, "gates": gates, "y0": y, "y1": y + wf}


def tap(cell, kind, x, y, length, vertical=True):
    # every tap is 1 um wide (NBL.a for ntap1), rotated when it runs along a row
    layout = cell.layout()
    device = layout.create_cell(kind, "SG13_dev", {"w": "1u", "l": "%gu" % (length / 1000)})
    if vertical:
        trans = pya.Trans(pya.Vector(x, y))
    else:
        trans = pya.Trans(pya.Trans.R90, pya.Vector(x + length, y))
    cell.insert(pya.CellInstArray(device.cell_index(), trans))


def wire(cell, layer, x1, y1, x2, y2, width):
    half = width // 2
    if y1 == y2:
        box(cell, layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        box(cell, layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def gate_bus(cell, dev, fingers, side):
    # the PCell leaves its gates uncontacted
    edge = dev["y1"] if side > 0 else dev["y0"]
    y_low = edge + side * 200
    y_high = edge + side * 460
    y_cont = (y_low + y_high) // 2
    for finger in fingers:
        x1, x2 = dev["gates"][finger]
        xc = (x1 + x2) // 2
        box(cell, POLY, x1, edge, x2, y_cont + side * 150)
        box(cell, CONT, xc - 80, y_cont - 80, xc + 80, y_cont + 80)
    x_left = dev["gates"][min(fingers)][0]
    x_right = dev["gates"][max(fingers)][1]
    box(cell, M1, x_left, y_low, x_right, y_high)
    return pya.Box(x_left, min(y_low, y_high), x_right, max(y_low, y_high))


def strip_tracks(cell, dev, nets, tracks, width=300):
    # Metal2 tracks over the active area, one segment for each run of a net
    rows = {}
    for index, net in enumerate(nets):
        if net not in tracks:
            continue
        x = dev["strips"][index]
        y = dev["y0"] + tracks[net]
        box(cell, M1, x - 105, y - 195, x + 105, y + 195)
        box(cell, VIA1, x - 95, y - 95, x + 95, y + 95)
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
            segment = pya.Box(x1 - 250, y - width // 2, x2 + 250, y + width // 2)
            box(cell, M2, segment.left, segment.bottom, segment.right, segment.top)
            segments.setdefault(net, []).append(segment)
    return segments


def strip_extend(cell, dev, nets, net, y):
    for index, name in enumerate(nets):
        if name == net:
            x = dev["strips"][index]
            box(cell, M1, x - 80, min(y, dev["y0"]), x + 80, max(y, dev["y1"]))


def alternate(units, ng, rail="VDD"):
    nets = []
    for index in range(ng + 1):
        nets.append(rail if index % 2 == 0 else units[index // 2])
    return nets


def pair(cell, x, y):
    # ABBA in pairs of fingers. The end dummies share the tail diffusion and sit in the
    # tail well, so that gate, source, drain and body are all on tail
    dev = mos(cell, "pmosHV", 500, 10000, 18, x, y)
    units = ["fold_ref", "fold_out", "fold_out", "fold_ref"] * 2
    nets = ["tail"] + alternate(units, 16, "tail") + ["tail"]
    ref = [finger for finger in range(1, 17) if units[(finger - 1) // 2] == "fold_ref"]
    out = [finger for finger in range(1, 17) if units[(finger - 1) // 2] == "fold_out"]
    handles = strip_tracks(cell, dev, nets, {"tail": 1950, "fold_out": 5500, "fold_ref": 8500}, 600)
    handles["VREF"] = gate_bus(cell, dev, ref, 1)
    handles["INM"] = gate_bus(cell, dev, out, -1)

    for finger, left, right in [(0, 0, 1), (17, 17, 18)]:
        dummy = gate_bus(cell, dev, [finger], -1)
        x1 = dev["strips"][left] - 80
        x2 = dev["strips"][right] + 80
        box(cell, M1, x1, dummy.bottom, x2, dummy.top)
        for index in (left, right):
            xs = dev["strips"][index]
            box(cell, M1, xs - 80, dummy.bottom, xs + 80, dev["y0"])

    x_tap = dev["strips"][-1] + 150 + 450
    tap(cell, "ntap1", x_tap, y, 10000)
    box(cell, M1, dev["strips"][-1] - 80, y + 4000, x_tap + 500, y + 4600)
    box(cell, NWELL, x - 620, y - 620, x_tap + 1620, y + 10620)
    return handles


def tail_source(cell, x, y):
    # vbp mirror in 1u/2u units, four rows on two VDD tap rails
    middle = ["tail"] * 4 + ["IBCL", "vbp", "vnc"] + ["tail"] * 3
    rows = [
        (y + 7460, 21, ["tail"] * 11, 1),
        (y + 4560, 21, middle + ["vbp"], -1),
        (y + 2900, 21, middle + ["tail"], 1),
        (y, 22, ["tail"] * 11, -1),
    ]
    rails = [y + 6010, y + 1450]
    width = 22 * 2380 + 300
    handles = {"tail": [], "IBCL": [], "vnc": [], "bus": []}
    for number, (y0, ng, units, side) in enumerate(rows):
        dev = mos(cell, "pmosHV", 2000, 1000, ng, x, y0)
        nets = alternate(units, ng)
        segments = strip_tracks(cell, dev, nets, {"tail": 500, "IBCL": 500, "vnc": 500})
        for net in segments:
            handles[net] += segments[net]
        bus = gate_bus(cell, dev, list(range(ng)), side)
        box(cell, M1, x - 1000, bus.bottom, x + width, bus.top)
        handles["bus"].append(bus)
        rail = rails[number // 2]
        strip_extend(cell, dev, nets, "VDD", rail + 500)
        strip_extend(cell, dev, nets, "vbp", bus.center().y)
        handles["strips"] = dev["strips"]
    for rail in rails:
        tap(cell, "ntap1", x - 300, rail, width + 1400, vertical=False)
    box(cell, NWELL, x - 920, y - 620, x + width + 1720, y + 8460 + 620)
    handles["rails"] = rails
    return handles


def sinks(cell, x, y):
    # fold sinks, interdigitated over two rows, with the ibias mirror's other outputs
    fold = {"fold_ref": 700, "fold_out": 1800}
    south = mos(cell, "nmosHV", 2000, 2500, 12, x, y)
    north = mos(cell, "nmosHV", 2000, 2500, 12, x, y + 4400)
    buffer = mos(cell, "nmosHV", 2000, 2350, 2, x + 39000, y)
    reference = mos(cell, "nmosHV", 2000, 2500, 3, x + 39000, y + 4400)
    rail = y + 2950
    tap(cell, "ptap1", x - 1000, rail, 49000, vertical=False)

    handles = {"rail": rail + 500}
    for dev, units, side in [(south, ["fold_out", "fold_ref"] * 3, -1),
                             (north, ["fold_ref", "fold_out"] * 3, 1)]:
        nets = alternate(units, 12, "VSS")
        for net, segments in strip_tracks(cell, dev, nets, fold, 400).items():
            handles.setdefault(net, []).extend(segments)
        strip_extend(cell, dev, nets, "VSS", rail + 500)
        handles[side] = gate_bus(cell, dev, list(range(12)), side)

    for dev, nets, side in [(buffer, ["IBBUF", "VSS", "vbp"], -1),
                            (reference, ["VSS", "bias", "VSS", "vpc"], 1)]:
        handles.update(strip_tracks(cell, dev, nets, {"IBBUF": 700, "vbp": 700, "vpc": 1800}))
        strip_extend(cell, dev, nets, "VSS", rail + 500)
        bus = gate_bus(cell, dev, list(range(len(nets) - 1)), side)
        strip_extend(cell, dev, nets, "bias", bus.center().y)
        wire(cell, M1, handles[side].right, bus.center().y, x + 50000, bus.center().y, 260)
        handles[side] = pya.Box(handles[side].left, bus.bottom, x + 50000, bus.top)
    return handles


def cascodes(cell, x, y, x_load):
    # fold cascodes level with the load cascodes, so that OUT and mirror run straight
    handles = {}
    tracks = {"fold_ref": 600, "fold_out": 1800, "mirror": 3000, "OUT": 4200,
              "source_ref": 600, "source_out": 600}
    left = mos(cell, "nmosHV", 1500, 5000, 6, x, y)
    right = mos(cell, "nmosHV", 1500, 5000, 6, x + 12200, y)
    buses = []
    for dev, source, drain in [(left, "fold_ref", "mirror"), (right, "fold_out", "OUT")]:
        nets = alternate([drain] * 3, 6, source)
        for net, segments in strip_tracks(cell, dev, nets, tracks, 400).items():
            handles.setdefault(net, []).extend(segments)
        buses.append(gate_bus(cell, dev, list(range(6)), -1))
    handles["vnc"] = pya.Box(buses[0].left, buses[0].bottom, buses[1].right, buses[1].top)
    box(cell, M1, buses[0].left, buses[0].bottom, buses[1].right, buses[1].top)

    islands = []
    for index, side in enumerate(["ref", "out", "out", "ref"]):
        dev = mos(cell, "pmosHV", 1000, 5000, 2, x_load + 700 + index * 3660, y)
        nets = ["source_" + side, "mirror" if side == "ref" else "OUT", "source_" + side]
        for net, segments in strip_tracks(cell, dev, nets, tracks, 400).items():
            handles.setdefault(net, []).extend(segments)
        islands.append(gate_bus(cell, dev, [0, 1], 1))

    load = mos(cell, "pmosHV", 1000, 5000, 12, x_load, y - 6000)
    units = ["source_ref", "source_out", "source_out", "source_ref", "source_ref", "source_out"]
    nets = alternate(units, 12)
    handles["load"] = strip_tracks(cell, load, nets, {"source_ref": 1500, "source_out": 3500}, 400)
    load_bus = gate_bus(cell, load, list(range(12)), 1)
    box(cell, M1, x_load - 800, load_bus.bottom, load_bus.right, load_bus.top)
    handles["load_bus"] = load_bus
    rail = y - 6000 - 1450
    tap(cell, "ntap1", x_load - 300, rail, 17500, vertical=False)
    strip_extend(cell, load, nets, "VDD", rail + 500)
    handles["rail"] = rail + 500

    x_bias = x_load + 700 + 4 * 3660 + 200
    tracking = mos(cell, "pmosHV", 3500, 1000, 1, x_bias, y + 4000)
    replica = mos(cell, "pmosHV", 1000, 2200, 1, x_bias + 4680, y + 2800)
    bus = gate_bus(cell, replica, [0], 1)
    gate_bus(cell, tracking, [0], 1)
    box(cell, M1, islands[0].left, bus.bottom, replica["strips"][1] + 80, bus.top)
    handles["vpc"] = pya.Box(islands[0].left, bus.bottom, bus.right, bus.top)
    box(cell, M1, tracking["strips"][1] - 80, y + 4200, replica["strips"][0] + 80, y + 4600)
    box(cell, M1, replica["strips"][1] - 80, y + 5000, replica["strips"][1] + 80, bus.center().y)
    box(cell, M1, tracking["strips"][0] - 80, y + 2300, tracking["strips"][0] + 80, y + 5000)
    handles["bias_vdd"] = (tracking["strips"][0], y + 2500)
    box(cell, PSD, x_load + 520, y - 700, replica["strips"][1] + 330, y + 5400)
    box(cell, NWELL, x_load - 920, rail - 620, replica["strips"][1] + 770, y + 5620)
    return handles


def bias_cascode(cell, x, y):
    tracking = mos(cell, "nmosHV", 6000, 1000, 1, x, y + 1700)
    replica = mos(cell, "nmosHV", 1500, 2700, 1, x + 7180, y)
    bus = gate_bus(cell, replica, [0], 1)
    gate_bus(cell, tracking, [0], 1)
    box(cell, M1, tracking["gates"][0][0], bus.bottom, bus.right + 1100, bus.top)
    box(cell, M1, tracking["strips"][1] - 80, y + 2000, replica["strips"][0] + 80, y + 2400)
    box(cell, M1, replica["strips"][1] - 80, y + 2700, replica["strips"][1] + 80, bus.center().y)
    box(cell, M1, tracking["strips"][0] - 80, y - 600, tracking["strips"][0] + 80, y + 1700)
    return {"vnc": pya.Box(bus.right + 700, bus.bottom, bus.right + 1100, bus.top),
            "VSS": (tracking["strips"][0], y - 500)}


STANDBY = [
    ("nmosHV", 600, 1000, ("en_n", "EN", "VSS")),
    ("nmosHV", 600, 2000, ("IBIAS", "EN", "bias")),
    ("nmosHV", 600, 2000, ("IBIAS", "en_n", "IBCL")),
    ("nmosHV", 600, 1000, ("bias", "en_n", "VSS")),
    ("nmosHV", 600, 1000, ("vnc", "en_n", "VSS")),
    ("nmosHV", 600, 1000, ("OUT", "en_n", "VSS")),
    ("pmosHV", 500, 2000, ("en_n", "EN", "VDD")),
    ("pmosHV", 500, 2000, ("vbp", "EN", "VDD")),
    ("pmosHV", 500, 2000, ("vpc", "EN", "VDD")),
    ("pmosHV", 500, 2000, ("mirror", "EN", "VDD")),
]


def standby(cell, x, y, routes):
    # one finger each in a row, every terminal on a Metal3 riser of its own up or down to the
    # Metal2 route of its net, so that no two risers meet
    ground = (y + 2950, y + 3950)
    supply = (y - 2200, y - 1200)
    points = {}
    position = x
    for kind, length, width, (first, gate, second) in STANDBY:
        if kind == "pmosHV" and position < x + 21000:
            position = x + 21000
        dev = mos(cell, kind, length, width, 1, position, y)
        bus = gate_bus(cell, dev, [0], -1 if kind == "nmosHV" else 1)
        box(cell, M1, position - 1100, bus.bottom, bus.right, bus.top)
        via(cell, position - 900, bus.center().y, 0, 2, bus=True)
        points.setdefault(gate, []).append((position - 900, bus.center().y))
        rail = ground if kind == "nmosHV" else supply
        for strip, net in zip(dev["strips"], (first, second)):
            if net in ("VSS", "VDD"):
                box(cell, M1, strip - 80, min(rail[0], y), strip + 80, max(rail[1], y + width))
            else:
                via(cell, strip, y + width // 2, 0, 2)
                points.setdefault(net, []).append((strip, y + width // 2))
        position += 3000

    # taps, with the pmos well 2 um clear of the nmos
    tap(cell, "ptap1", x - 1500, ground[0], 18000, vertical=False)
    tap(cell, "ntap1", x + 19800, supply[0], position - x - 20500, vertical=False)
    box(cell, NWELL, x + 19000, supply[0] - 800, position - 80, y + 2000 + 1100)

    # routes west to the mirror and cascode nets, risers down or up to them
    for net, spots in points.items():
        height, west = routes[net]
        east = max(spot[0] for spot in spots)
        wire(cell, M2, min(spot[0] for spot in spots) if west is None else west, height, east, height, 300)
        for spot_x, spot_y in spots:
            wire(cell, M3, spot_x, spot_y, spot_x, height, 300)
            via(cell, spot_x, height, 1, 2)
    return {"ground": ground, "supply": supply, "east": position, "points": points}


def join(cell, x, segments, buses=False):
    # Metal3 riser through Metal2 segments, or through Metal1 gate buses
    heights = []
    for segment in segments:
        if buses:
            height = segment.center().y
            via(cell, x, height, 0, 2, bus=True)
        else:
            height = reach(cell, segment, x)
            via(cell, x, height, 1, 2)
        heights.append(height)
    wire(cell, M3, x, min(heights), x, max(heights), 300)
    return min(heights), max(heights)


def body(cell):
    # the generated nBuLay keeps wells on different nets 5.2 um apart and nmos 2 um from
    # any well
    inputs = pair(cell, 2000, 1000)
    source = tail_source(cell, 26800, 1000)
    sink = sinks(cell, 2000, 13700)
    stage = cascodes(cell, 16000, 30930, 42800)
    bias = bias_cascode(cell, 3500, 22000)
    ports = {}

    # fold nodes
    join(cell, 16500, inputs["fold_ref"] + sink["fold_ref"] + stage["fold_ref"])
    join(cell, 17700, inputs["fold_out"] + sink["fold_out"] + stage["fold_out"])

    # output and mirror tracks
    out = stage["OUT"][0]
    reach(cell, out, max(segment.right for segment in stage["OUT"]) - 200)
    via(cell, 41200, out.center().y, 1, 2)
    ports["OUT"] = (M3, pya.Box(41050, out.center().y, 41350, out.center().y))
    mirror = stage["mirror"][0]
    reach(cell, mirror, max(segment.right for segment in stage["mirror"]) - 200)
    via(cell, 42300, mirror.center().y, 1, 2)
    via(cell, 42300, stage["load_bus"].center().y, 0, 2, bus=True)
    wire(cell, M3, 42300, stage["load_bus"].center().y, 42300, mirror.center().y, 300)

    # load cascode sources
    for side in ["ref", "out"]:
        for segment in stage["source_" + side]:
            join(cell, segment.center().x, [segment, stage["load"]["source_" + side][0]])

    # cascode bias lines
    join(cell, 49500, sink["vpc"])
    low, high = join(cell, 49500, [stage["vpc"]], buses=True)
    wire(cell, M3, 49500, sink["vpc"][0].center().y, 49500, high, 300)
    low, high = join(cell, 58600, source["vnc"])
    wire(cell, M3, 58600, low, 58600, 22000, 300)
    via(cell, 58600, 22000, 1, 2)
    wire(cell, M2, 13420, 22000, 58600, 22000, 300)
    for x, bus in [(30000, stage["vnc"]), (13420, bias["vnc"])]:
        via(cell, x, 22000, 1, 2)
        via(cell, x, bus.center().y, 0, 2, bus=True)
        wire(cell, M3, x, 22000, x, bus.center().y, 300)

    # mirror gates and references
    join(cell, 50800, [sink[1], sink[-1]], buses=True)
    join(cell, 26200, source["bus"], buses=True)
    low, high = join(cell, 47000, sink["vbp"])
    via(cell, 47000, source["bus"][0].center().y, 0, 2, bus=True)
    wire(cell, M3, 47000, source["bus"][0].center().y, 47000, high, 300)
    height = reach(cell, sink["IBBUF"][0], 44300)
    via(cell, 44300, height, 1, 2)
    ports["IBBUF"] = (M3, pya.Box(44150, height, 44450, height))
    low, high = join(cell, 48900, source["IBCL"])
    ports["IBCL"] = (M3, pya.Box(48750, high, 49050, high))

    # standby switches east of the tail source
    out_y = stage["OUT"][0].center().y
    mirror_y = stage["load_bus"].center().y
    routes = {"IBIAS": (8600, None), "EN": (9400, None), "IBCL": (10200, 48900), "vbp": (11000, 47000),
              "bias": (18500, 50800), "vpc": (19900, 49500), "en_n": (21000, None), "vnc": (22000, 58600),
              "mirror": (mirror_y, 58820), "OUT": (out_y, max(s.right for s in stage["OUT"]) - 200)}
    block = standby(cell, 84000, 13700, routes)
    wire(cell, M3, 48900, high, 48900, 10200, 300)
    for x, name in [(48900, "IBCL"), (47000, "vbp"), (50800, "bias"), (58600, "vnc")]:
        via(cell, x, routes[name][0], 1, 2)
    via(cell, 58820, mirror_y, 0, 1, bus=True)
    box(cell, M1, 49500, block["ground"][0] + 100, 82600, block["ground"][1] - 100)
    supply = sum(block["supply"]) // 2
    via(cell, 80000, supply, 1, 2)
    wire(cell, M2, 80000, supply, block["east"] - 1500, supply, 300)
    via(cell, block["east"] - 1500, supply, 0, 1)
    for name in ("IBIAS", "EN"):
        x = min(spot[0] for spot in block["points"][name])
        ports[name] = (M3, pya.Box(x - 150, routes[name][0], x + 150, routes[name][0]))

    # tail
    west = source["strips"][4]
    east = source["strips"][16]
    join(cell, west, [s for s in source["tail"] if s.left < west < s.right] + inputs["tail"])
    join(cell, east, [s for s in source["tail"] if s.left < east < s.right])

    # supplies
    for rail in source["rails"]:
        via(cell, 80000, rail + 500, 0, 2)
    ports["VDD"] = (M3, pya.Box(79850, source["rails"][1] + 500, 80150, source["rails"][1] + 500))
    for x, y in [(59400, stage["rail"]), stage["bias_vdd"]]:
        via(cell, x, y, 0, 1)
        wire(cell, M2, x, y, 80000, y, 300)
        via(cell, 80000, y, 1, 2)
    via(cell, 1500, sink["rail"], 0, 2)
    ports["VSS"] = (M3, pya.Box(1350, sink["rail"], 1650, sink["rail"]))
    via(cell, bias["VSS"][0], bias["VSS"][1], 0, 1)
    wire(cell, M2, 1500, bias["VSS"][1], bias["VSS"][0], bias["VSS"][1], 300)
    via(cell, 1500, bias["VSS"][1], 1, 2)

    # inputs
    inm = inputs["INM"]
    via(cell, inm.left + 300, inm.center().y, 0, 1, bus=True)
    ports["INM"] = (M2, pya.Box(inm.left + 450, inm.center().y - 150, inm.left + 450, inm.center().y + 150))
    vref = inputs["VREF"]
    ports["VREF"] = (M1, pya.Box(vref.left, vref.bottom, vref.left, vref.top))

    # thick oxide over the whole block, then the ports out to the edges
    active = pya.Region(cell.begin_shapes_rec(cell.layout().layer(*ACTIV))).bbox().enlarged(700, 700)
    box(cell, THICK_OXIDE, active.left, active.bottom, active.right, active.top)
    frame = cell.bbox()
    for name, (layer, shape) in ports.items():
        if name in ("OUT", "VDD", "VSS"):
            shape = pya.Box(shape.left, shape.bottom, shape.right, frame.top)
        elif name.startswith("IB") or name == "EN":
            shape = pya.Box(shape.left, frame.bottom, shape.right, shape.top)
        else:
            shape = pya.Box(frame.left, shape.bottom, shape.right, shape.top)
        box(cell, layer, shape.left, shape.bottom, shape.right, shape.top)
        ports[name] = (layer, shape)
    return ports


def draw_ota(layout, cell, x, y):
    draft = layout.create_cell("crail_ota_draft")
    ports = body(draft)
    frame = draft.bbox()
    shift = pya.Trans(pya.Vector(x - frame.left, y - frame.bottom))
    for instance in draft.each_inst():
        cell.insert(instance.cell_inst.transformed(shift))
    for index in layout.layer_indexes():
        cell.shapes(index).insert(draft.shapes(index), shift)
    layout.delete_cell(draft.cell_index())
    return {name: (layer, shape.transformed(shift)) for name, (layer, shape) in ports.items()}


LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METAL_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# array pitch, um
PITCH_X = 15.0
PITCH_Y = 19.6
GAP_X = PITCH_X / 2 + 5.0
SOUTH, NORTH = -4.0, 124.0

# bus tracks in each channel, named by the row above it, um. C0 and C1 have channels 2 and 4
# to themselves, away from C2 and C3, and are joined between them through the gaps at LINKS.
TRACKS = {1: {3: 16.2, 2: 13.0}, 2: {1: 35.0, 0: 32.4}, 3: {3: 52.8, 2: 55.2},
          4: {1: 72.2, 0: 76.2}, 5: {3: 91.8, 2: 95.0}}
LINKS = {1: 3 * PITCH_X + GAP_X, 0: 4 * PITCH_X + GAP_X}

# where each bus meets its switches. C2 and C3 run west to their range switches and east, in
# channel 3, to their plate-reset switches. C1 has both switches west, the plate-reset one under
# its riser, and C0 both north of the array over its link, which keeps those two buses short.
EAST = {0: None, 1: None, 2: 3, 3: 3}
WEST_SWITCH_Y = {1: 63.0}
NORTH_SWITCH_Y = 110.0

# gaps that carry OUT across the channels, and the gap of the south ring row where OUT leaves
OUT_LINKS = (2, 6)
OUT_GAP = 5


def strap_channel(row, plate):
    # rows 0, 1 and 3 strap down, 2, 4 and 5 up, point-symmetric about the array centre. C0 and C1
    # units in rows 2 and 3 strap the other way, into channels of their own.
    down = row in (0, 1, 3)
    if plate in (0, 1) and row in (2, 3):
        down = not down
    return row if down else row + 1


# inner array from the south row up, None marks a dummy site
PLAN = [
    [3, 3, 2, 3, 2, 3, 3, 2],
    [3, 2, 1, None, 0, 1, 3, 3],
    [3, 3, 1, 0, None, 1, 2, 3],
    [2, 3, 3, 2, 3, 2, 3, 3],
]


def draw_bank(layout, cell, x, y):
    scratch = pya.Layout()
    scratch.technology_name = "sg13g2"
    probe = scratch.create_cell("crail_bank")
    _draw(scratch, probe, 0, 0)
    box = probe.bbox()
    return _draw(layout, cell, x - box.left, y - box.bottom)


def _draw(layout, cell, dx, dy):
    def rect(layer, x1, y1, x2, y2):
        box = pya.Box(round(x1 * 1000) + dx, round(y1 * 1000) + dy, round(x2 * 1000) + dx, round(y2 * 1000) + dy)
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box)
        return box

    def cut(layer, cx, cy, size):
        rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def via(lower, upper, cx, cy):
        # one cut with square pads on both metals
        index = METAL_NAMES.index(lower)
        cut("Via%d" % (index + 1), cx, cy, 0.19)
        for metal in (lower, upper):
            rect(metal, cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)

    def stack(lower, upper, cx, cy):
        for index in range(METAL_NAMES.index(lower), METAL_NAMES.index(upper)):
            via(METAL_NAMES[index], METAL_NAMES[index + 1], cx, cy)

    def place(name, params, px, py):
        device = layout.create_cell(name, "SG13_dev", params)
        trans = pya.Trans(pya.Point(round(px * 1000) + dx, round(py * 1000) + dy))
        cell.insert(pya.CellInstArray(device.cell_index(), trans))

    def mos(name, w, l, ng, px, py, gate=True):
        # gates contacted above the active and joined on Metal1. The PCell takes w as the total width,
        # so each finger is w / ng tall.
        place(name, {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}, px, py)
        step = l + 0.38
        strips = [px + 0.15 + step * i for i in range(ng + 1)]
        if not gate:
            return strips, None
        polys = [(s + 0.19, s + 0.19 + l) for s in strips[:-1]]
        top = py + w / ng
        yc = top + 0.45
        for left, right in polys:
            rect("GatPoly", left, top, right, yc + 0.2)
            cut("Cont", (left + right) / 2, yc, 0.16)
        gate_x = strips[0] - 0.1
        rect("Metal1", gate_x - 0.2, yc - 0.2, polys[-1][1], yc + 0.2)
        via("Metal1", "Metal2", gate_x, yc)
        return strips, (gate_x, yc)

    def strip(sx, y1, y2):
        # Metal1 strip of a device widened for a row of Via1 cuts, with Metal2 over it
        rect("Metal1", sx - 0.15, y1, sx + 0.15, y2)
        rect("Metal2", sx - 0.15, y1, sx + 0.15, y2)
        count = max(1, int((y2 - y1 - 0.1) // 0.41))
        start = (y1 + y2) / 2 - (count - 1) * 0.41 / 2
        for i in range(count):
            cut("Via1", sx, start + i * 0.41, 0.19)

    ports = {}

    def port(name, layer, box):
        ports[name] = (LAYERS[layer][0], LAYERS[layer][1]), box

    # capacitor units, with a ring of dummies on VSS
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "10u", "l": "10u"})
    columns, rows = 10, 6
    edge = (columns - 1) * PITCH_X + 10.6
    riser_x = {1: -5.0, 2: -10.0, 3: -15.0}
    drop_x = {plate: edge + 2.9 + 3.5 * plate for plate in range(4)}
    plates = {}
    spurs = {}
    dummies = []
    for row in range(rows):
        for column in range(columns):
            ux, uy = column * PITCH_X, row * PITCH_Y
            cell.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(pya.Point(round(ux * 1000) + dx, round(uy * 1000) + dy))))
            inner = 1 <= column <= 8 and 1 <= row <= 4
            plate = PLAN[row - 1][column - 1] if inner else None
            plates[row, column] = plate

            # the same TopMetal1 strap on every unit, down or up into its channel. Up straps sit
            # right of the unit's centre and down straps left, so that the spurs of two rows that
            # share a channel never meet.
            channel = strap_channel(row, plate)
            side = -1 if channel == row else 1
            xc = ux + 5.0 + 0.75 * side
            edge_y = uy - 0.6 if side < 0 else uy + 10.6
            pad_y = uy - 1.7 if side < 0 else uy + 11.7
            if side < 0:
                rect("TopMetal1", xc - 1.0, pad_y - 0.7, xc + 1.0, uy + 0.5)
            else:
                rect("TopMetal1", xc - 1.0, uy + 9.5, xc + 1.0, pad_y + 0.7)
            cut("TopVia1", xc, pad_y, 0.42)
            rect("Metal5", xc - 0.5, pad_y - 0.5, xc + 0.5, pad_y + 0.5)
            if plate is None:
                rect("Metal5", xc - 0.5, pad_y, xc + 0.5, edge_y)
                if inner:
                    dummies.append((channel, xc, pad_y))
            else:
                track = TRACKS[channel][plate]
                cut("Via4", xc, pad_y, 0.19)
                rect("Metal4", xc - 0.25, pad_y - 0.25 * side, xc + 0.25, track)
                via("Metal3", "Metal4", xc, track)
                spurs.setdefault((channel, plate), []).append(xc)

    # bottom plates joined on Metal5 across the gaps, OUT inside the ring and VSS on the ring
    for row in range(rows):
        uy = row * PITCH_Y
        for column in range(columns - 1):
            gx = column * PITCH_X + GAP_X
            span = PITCH_X / 2 - 5.5
            left, right = plates[row, column], plates[row, column + 1]
            ring = row in (0, rows - 1)
            if ring and (row, column) != (0, OUT_GAP):
                rect("Metal5", gx - span, uy + 3.6, gx + span, uy + 6.6)
            elif not ring and left is not None and right is not None:
                rect("Metal5", gx - span, uy + 3.6, gx + span, uy + 6.6)
            elif not ring and column in OUT_LINKS and (left is not None or right is not None):
                rect("Metal5", gx - span if left is not None else gx - 0.5, uy + 3.6,
                     gx + span if right is not None else gx + 0.5, uy + 6.6)
    for column in OUT_LINKS:
        gx = column * PITCH_X + GAP_X
        rect("Metal5", gx - 0.5, PITCH_Y + 3.6, gx + 0.5, 4 * PITCH_Y + 6.6)
    for x in (1.5, edge - 2.1):
        rect("Metal5", x - 0.5, 3.6, x + 0.5, (rows - 1) * PITCH_Y + 6.6)

    # inner dummies to the west ring column on Metal1, midway between the buses
    for channel in sorted({channel for channel, xc, pad_y in dummies}):
        rail = sum(TRACKS[channel].values()) / 2
        end = max(xc for number, xc, pad_y in dummies if number == channel)
        rect("Metal1", 1.3, rail - 0.15, end + 0.15, rail + 0.15)
        stack("Metal1", "Metal5", 1.5, rail)
        for number, xc, pad_y in dummies:
            if number == channel:
                stack("Metal1", "Metal5", xc, pad_y)
                rect("Metal1", xc - 0.15, min(rail, pad_y), xc + 0.15, max(rail, pad_y))

    # X buses: west to the range switches, east to the plate switches, and the two inner
    # channels of C0 and C1 joined through a gap on Metal2
    for (channel, plate), xs in sorted(spurs.items()):
        y = TRACKS[channel][plate]
        left, right = min(xs), max(xs)
        if channel in (2, 4) and plate in LINKS:
            left, right = min(left, LINKS[plate]), max(right, LINKS[plate])
        if channel != 2 and plate in riser_x:
            left = riser_x[plate]
            via("Metal2", "Metal3", riser_x[plate], y)
        if channel == EAST[plate]:
            right = drop_x[plate]
            via("Metal2", "Metal3", drop_x[plate], y)
        rect("Metal3", left - 0.15, y - 0.15, right + 0.15, y + 0.15)
    for plate, link in LINKS.items():
        low, high = TRACKS[2][plate], TRACKS[4][plate]
        via("Metal2", "Metal3", link, low)
        via("Metal2", "Metal3", link, high)
        if plate not in riser_x:
            high = NORTH_SWITCH_Y + 0.3
        rect("Metal2", link - 0.15, low, link + 0.15, high)

    # west risers, the switches' tie and the VSS port
    switch_y = 5 * PITCH_Y + 1.0
    west = min(riser_x.values()) - 4.5
    for plate, rx in riser_x.items():
        lowest = min(TRACKS[channel][plate] for channel in TRACKS if plate in TRACKS[channel] and channel != 2)
        if EAST[plate] is None:
            lowest = WEST_SWITCH_Y[plate] + 0.7
        rect("Metal2", rx - 0.25, lowest - 0.2, rx + 0.25, switch_y + 0.2)
    for sx in (max(riser_x.values()) + 2.0, west):
        place("ptap1", {"w": "1u", "l": "1u"}, sx - 0.5, switch_y - 2.4)
    rect("Metal1", west - 0.4, switch_y - 2.1, max(riser_x.values()) + 2.4, switch_y - 1.7)
    via("Metal1", "Metal2", west, switch_y - 1.9)
    rect("Metal2", west - 0.5, SOUTH, west + 0.5, switch_y - 1.9)
    rect("Metal2", west - 0.5, SOUTH + 0.5, 2.9, SOUTH + 1.3)
    stack("Metal2", "Metal5", 2.5, SOUTH + 0.9)
    rect("Metal5", 2.0, SOUTH + 0.5, 3.0, -0.5)
    port("VSS", "Metal2", rect("Metal2", west - 0.5, SOUTH, west + 0.5, SOUTH + 1.0))
    west = west - 0.6

    # north tracks
    in_y = (115.6, 116.2)
    track_y = {"B0": 117.45, "B1": 118.45, "B2": 119.45, "B3": 120.45, "RST": 121.45}
    route_x = {plate: drop_x[3] + 2.6 + 0.9 * (3 - plate) for plate in range(4)}
    logic_x = route_x[0] + 1.8
    line_x = {name: logic_x + 6.8 + 0.8 * i for i, name in enumerate(["B0", "B1", "B2", "B3", "RST"])}

    # range switches, west of the array
    sizes = {0: (1, 1), 1: (2, 1), 2: (4, 2), 3: (8, 2)}
    for plate, rx in riser_x.items():
        width, fingers = sizes[plate]
        strips, (gate_x, gate_y) = mos("nmosHV", width, 0.6, fingers, rx - 0.15, switch_y)
        # plate side taken out at the bottom of the fingers, IN at the top, so the two never run side by side
        height = width / fingers
        for sx in strips[::2]:
            strip(sx, switch_y + 0.05, switch_y + 0.5)
        strip(strips[1], switch_y + height - 0.5, switch_y + height - 0.05)
        rect("Metal2", strips[1] - 0.15, switch_y + height - 0.5, strips[1] + 0.15, in_y[1])
        if fingers == 2:
            rect("Metal2", strips[0] - 0.15, switch_y - 0.7, strips[2] + 0.15, switch_y - 0.3)
            rect("Metal2", strips[2] - 0.15, switch_y - 0.7, strips[2] + 0.15, switch_y + 0.05)
        name = "B%d" % plate
        via("Metal2", "Metal3", gate_x, gate_y)
        rect("Metal3", gate_x - 0.2, gate_y, gate_x + 0.2, track_y[name])
        via("Metal3", "Metal4", gate_x, track_y[name])
        rect("Metal4", gate_x - 0.2, track_y[name] - 0.25, line_x[name] + 0.2, track_y[name] + 0.25)
    port("IN", "Metal2", rect("Metal2", west - 1.1, in_y[0], west - 0.1, in_y[1]))

    north_lines = []

    # range and plate-reset switches of C0 north of the array, on its link through gap 4. OUT
    # comes up through gap 3 from the bridge of row 4.
    for plate, link in LINKS.items():
        if plate in riser_x:
            continue
        sy = NORTH_SWITCH_Y
        strips, (gate_x, gate_y) = mos("nmosHV", 1, 0.6, 1, link - 0.15, sy)
        strip(strips[0], sy + 0.05, sy + 0.5)
        strip(strips[1], sy + 0.5, sy + 0.95)
        rect("Metal2", strips[1] - 0.15, sy + 0.5, strips[1] + 0.15, in_y[1])
        name = "B%d" % plate
        via("Metal2", "Metal3", gate_x, gate_y)
        rect("Metal3", gate_x - 0.2, gate_y, gate_x + 0.2, track_y[name])
        via("Metal3", "Metal4", gate_x, track_y[name])
        rect("Metal4", gate_x - 0.2, track_y[name] - 0.25, line_x[name] + 0.2, track_y[name] + 0.25)

        strips, (gate_x, gate_y) = mos("nmosHV", 1, 0.6, 1, link - 4.3, sy)
        strip(strips[1], sy + 0.05, sy + 0.5)
        rect("Metal2", strips[1] - 0.15, sy + 0.13, link + 0.15, sy + 0.43)
        strip(strips[0], sy + 0.5, sy + 0.95)
        stack("Metal2", "Metal4", strips[0], sy + 0.73)
        out_x = link - PITCH_X
        rect("Metal4", out_x - 0.5, sy + 0.48, strips[0] + 0.2, sy + 0.98)
        rect("Metal4", out_x - 0.5, 4 * PITCH_Y + 4.0, out_x + 0.5, sy + 0.98)
        cut("Via4", out_x, 4 * PITCH_Y + 5.1, 0.19)
        via("Metal2", "Metal3", gate_x, gate_y)
        rect("Metal3", gate_x - 0.2, gate_y, gate_x + 0.2, NORTH - 1.55)
        via("Metal3", "Metal4", gate_x, NORTH - 1.55)
        north_lines.append((plate, gate_x, NORTH - 1.55))

        place("ptap1", {"w": "1u", "l": "1u"}, link - 11.0, sy)
        rect("Metal1", link - 10.92, 5 * PITCH_Y + 9.5, link - 10.08, sy + 0.5)
        stack("Metal1", "Metal5", link - 10.5, 5 * PITCH_Y + 9.8)

    # plate-reset switches, east of the array under the extended channel
    switch_y = 2 * PITCH_Y + 4.0
    out_y = (39.6, 40.1)
    band_y = {0: 58.0, 1: 66.0, 2: 74.0, 3: 82.0}
    tie_x = drop_x[3] + 1.75

    # OUT from the nearest inner unit along the empty east end of channel 2 on Metal4
    tab_x = 8 * PITCH_X + 9.0
    rect("Metal5", tab_x - 1.0, 2 * PITCH_Y - 2.4, tab_x + 1.0, 2 * PITCH_Y - 0.5)
    cut("Via4", tab_x, 2 * PITCH_Y - 1.9, 0.19)
    rect("Metal4", tab_x - 0.5, 35.5, tab_x + 0.5, 2 * PITCH_Y - 1.6)
    rect("Metal4", tab_x - 0.5, 35.5, edge + 1.4, 36.5)
    stack("Metal2", "Metal4", edge + 0.9, 36.0)
    rect("Metal2", edge + 0.75, 36.0, edge + 1.05, out_y[1])
    rect("Metal2", edge + 0.7, out_y[0], drop_x[3] - 0.83, out_y[1])

    # logic ground to the east ring column
    rect("Metal1", edge - 0.8, 42.0, logic_x - 1.3, 42.5)
    stack("Metal1", "Metal5", edge - 0.6, 42.25)
    place("ptap1", {"w": "1u", "l": "1u"}, tie_x - 0.5, switch_y)
    rect("Metal1", tie_x - 0.42, 42.0, tie_x + 0.42, switch_y + 0.5)
    for plate, xd in drop_x.items():
        if EAST[plate] is None:
            continue
        strips, (gate_x, gate_y) = mos("nmosHV", 1, 0.6, 1, xd - 1.13, switch_y)
        strip(strips[0], switch_y + 0.05, switch_y + 0.5)
        strip(strips[1], switch_y + 0.5, switch_y + 0.95)
        rect("Metal2", xd - 0.15, switch_y + 0.5, xd + 0.15, TRACKS[EAST[plate]][plate])
        rect("Metal2", strips[0] - 0.15, out_y[0], strips[0] + 0.15, switch_y + 0.05)
        route_y = 46.0 + plate
        rect("Metal2", gate_x - 0.2, gate_y, gate_x + 0.2, route_y)
        via("Metal2", "Metal3", gate_x, route_y)
        rect("Metal3", gate_x - 0.2, route_y - 0.2, route_x[plate] + 0.2, route_y + 0.2)
        rect("Metal3", route_x[plate] - 0.2, route_y - 0.2, route_x[plate] + 0.2, band_y[plate] + 1.7)
        rect("Metal3", route_x[plate] - 0.2, band_y[plate] + 1.3, logic_x + 2.55, band_y[plate] + 1.7)

    # plate-reset switches of C0 and C1 under their risers, with OUT along the empty west end of
    # channel 2 and the gates round the north edge. The lower switch takes the outer gate riser.
    tab_x = PITCH_X + 8.0
    rect("Metal5", tab_x - 1.0, 2 * PITCH_Y - 2.4, tab_x + 1.0, 2 * PITCH_Y - 0.5)
    cut("Via4", tab_x, 2 * PITCH_Y - 1.9, 0.19)
    rect("Metal4", tab_x - 0.5, 35.5, tab_x + 0.5, 2 * PITCH_Y - 1.6)
    west_plates = sorted(WEST_SWITCH_Y, key=WEST_SWITCH_Y.get)
    for order, plate in enumerate(west_plates):
        rx, sy = riser_x[plate], WEST_SWITCH_Y[plate]
        strips, (gate_x, gate_y) = mos("nmosHV", 1, 0.6, 1, rx - 1.13, sy)
        strip(strips[0], sy + 0.05, sy + 0.5)
        strip(strips[1], sy + 0.5, sy + 0.95)
        place("ptap1", {"w": "1u", "l": "1u"}, rx + 1.0, sy)
        rect("Metal1", rx + 1.08, sy + 0.3, 1.7, sy + 0.7)
        stack("Metal1", "Metal5", 1.5, sy + 0.5)

        rect("Metal4", strips[0] - 0.5, 35.5, tab_x + 0.5, 36.5)
        stack("Metal2", "Metal4", strips[0], 36.0)
        rect("Metal2", strips[0] - 0.15, 36.0, strips[0] + 0.15, sy + 0.5)

        gate_west = west - 1.5 - 0.8 * (len(west_plates) - 1 - order)
        gate_north = NORTH - 0.55 - (len(west_plates) - 1 - order)
        via("Metal2", "Metal3", gate_x, gate_y)
        rect("Metal3", gate_west - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
        rect("Metal3", gate_west - 0.2, gate_y - 0.2, gate_west + 0.2, gate_north)
        via("Metal3", "Metal4", gate_west, gate_north)
        north_lines.append((plate, gate_west, gate_north))

    # plate lines over the north edge, down to the NOR bands on Metal4 under the range tracks
    for plate, x, y in north_lines:
        rect("Metal4", x - 0.2, y - 0.25, route_x[plate] + 0.2, y + 0.25)
        via("Metal3", "Metal4", route_x[plate], y)
        rect("Metal3", route_x[plate] - 0.2, track_y["B0"] - 1.0, route_x[plate] + 0.2, y)
        via("Metal3", "Metal4", route_x[plate], track_y["B0"] - 1.0)
        rect("Metal4", route_x[plate] - 0.2, band_y[plate] + 1.5, route_x[plate] + 0.2, track_y["B0"] - 1.0)
        via("Metal3", "Metal4", route_x[plate], band_y[plate] + 1.5)
        rect("Metal3", route_x[plate] - 0.2, band_y[plate] + 1.3, logic_x + 2.55, band_y[plate] + 1.7)

    # NOR gating and the rst_n inverter, one band each
    bx = logic_x
    spine_x = bx - 1.5
    supply_x = bx + 11.0
    rect("Metal2", spine_x - 0.15, 42.0, spine_x + 0.15, 100.3)
    via("Metal1", "Metal2", spine_x, 42.25)
    rect("Metal2", supply_x - 0.5, SOUTH, supply_x + 0.5, 96.5)
    port("VDD", "Metal2", rect("Metal2", supply_x - 0.5, SOUTH, supply_x + 0.5, SOUTH + 1.0))
    rect("Metal4", bx + 0.39, band_y[0] + 2.6, bx + 0.79, 90.0 + 1.7)
    bands = [(plate, band_y[plate]) for plate in range(4)] + [(None, 90.0)]
    for plate, by in bands:
        rect("Metal1", bx - 2.2, by, bx + 4.5, by + 0.5)
        rect("Metal1", bx - 0.5, by + 6.0, supply_x + 0.3, by + 6.5)
        via("Metal1", "Metal2", spine_x, by + 0.25)
        via("Metal1", "Metal2", supply_x, by + 6.25)
        place("ptap1", {"w": "1u", "l": "1u"}, bx - 2.0, by - 0.25)
        place("ntap1", {"w": "1u", "l": "1u"}, bx + 5.0, by + 4.5)
        rect("Metal1", bx + 5.08, by + 5.4, bx + 5.92, by + 6.1)
        rect("NWell", bx - 0.62, by + 2.98, bx + 6.3, by + 6.3)
        rect("ThickGateOx", bx - 0.62, by + 0.48, bx + 4.0, by + 6.22)
        for side in ([1] if plate is None else [0, 1]):
            cx = bx + 2.2 * side
            mos("nmosHV", 1, 0.6, 1, cx, by + 1.0, gate=False)
            mos("pmosHV", 2, 0.5, 1, cx, by + 3.6, gate=False)
            rect("GatPoly", cx + 0.34, by + 2.1, cx + 0.84, by + 3.5)
            cut("Cont", cx + 0.59, by + 2.8, 0.16)
            rect("Metal1", cx + 0.29, by + 2.6, cx + 0.89 if side == 0 else bx + 4.4, by + 3.0)
        name = "RST" if plate is None else "B%d" % plate
        via("Metal1", "Metal2", bx + 4.2, by + 2.8)
        rect("Metal2", bx + 4.0, by + 2.6, line_x[name] + 0.2, by + 3.0)
        via("Metal2", "Metal3", line_x[name], by + 2.8)
        rect("Metal3", line_x[name] - 0.2, by + 2.6, line_x[name] + 0.2, NORTH)
        via("Metal3", "Metal4", line_x[name], track_y[name])
        port(name, "Metal3", rect("Metal3", line_x[name] - 0.2, NORTH - 0.5, line_x[name] + 0.2, NORTH))
        if plate is None:
            # inverter: drains to rst_n, which runs down the first column on Metal4
            strip(bx + 2.35, by + 1.05, by + 1.95)
            strip(bx + 2.35, by + 3.65, by + 5.55)
            rect("Metal2", bx + 2.2, by + 1.05, bx + 2.5, by + 5.55)
            rect("Metal2", bx + 0.39, by + 1.3, bx + 2.5, by + 1.7)
            stack("Metal2", "Metal4", bx + 0.59, by + 1.5)
            rect("Metal1", bx + 3.25, by + 0.25, bx + 3.41, by + 1.1)
            rect("Metal1", bx + 3.15, by + 5.5, bx + 3.31, by + 6.1)
            continue
        stack("Metal1", "Metal4", bx + 0.59, by + 2.8)
        rect("Metal1", bx + 0.07, by + 0.25, bx + 0.23, by + 1.1)
        rect("Metal1", bx + 3.25, by + 0.25, bx + 3.41, by + 1.1)
        rect("Metal1", bx + 0.07, by + 5.5, bx + 0.23, by + 6.1)
        rect("Metal1", bx + 1.05, by + 1.3, bx + 2.43, by + 1.7)
        rect("Metal1", bx + 0.95, by + 4.4, bx + 2.43, by + 4.8)
        stack("Metal1", "Metal3", bx + 2.35, by + 1.5)
        rect("Metal2", bx + 2.35, by + 1.3, bx + 3.38, by + 1.7)
        rect("Metal2", bx + 3.08, by + 1.3, bx + 3.38, by + 4.8)
        strip(bx + 3.23, by + 3.65, by + 5.55)

    # reset switch, north-east, between IN and the top row of bottom plates
    strips, (gate_x, gate_y) = mos("nmosHV", 1, 0.6, 1, edge + 1.9, 99.5)
    strip(strips[0], 99.55, 100.0)
    strip(strips[1], 100.0, 100.45)
    rect("Metal2", strips[1] - 0.15, 100.0, strips[1] + 0.15, in_y[1])
    rect("Metal2", west - 1.1, in_y[0], strips[1] + 0.15, in_y[1])
    via("Metal2", "Metal3", gate_x, gate_y)
    rect("Metal3", gate_x - 0.2, gate_y, gate_x + 0.2, track_y["RST"])
    via("Metal3", "Metal4", gate_x, track_y["RST"])
    rect("Metal4", gate_x - 0.2, track_y["RST"] - 0.25, line_x["RST"] + 0.2, track_y["RST"] + 0.25)
    tab_x = 8 * PITCH_X + 9.0
    rect("Metal5", tab_x - 1.0, 4 * PITCH_Y + 10.5, tab_x + 1.0, 4 * PITCH_Y + 15.5)
    cut("Via4", tab_x, 4 * PITCH_Y + 15.0, 0.19)
    rect("Metal4", tab_x - 0.5, 4 * PITCH_Y + 14.6, strips[0] + 0.5, 4 * PITCH_Y + 15.6)
    stack("Metal2", "Metal4", strips[0], 4 * PITCH_Y + 15.1)
    rect("Metal2", strips[0] - 0.15, 4 * PITCH_Y + 15.1, strips[0] + 0.15, 99.6)
    place("ptap1", {"w": "1u", "l": "1u"}, edge + 4.4, 99.5)
    rect("Metal1", edge + 4.48, 99.7, spine_x + 0.15, 100.3)
    via("Metal1", "Metal2", spine_x, 100.0)

    # OUT down to the south edge through a gap of the ring
    middle = OUT_GAP * PITCH_X + GAP_X
    rect("Metal5", middle - 1.0, -3.0, middle + 1.0, -0.6)
    rect("Metal5", middle - 0.5, -3.0, middle + 0.5, PITCH_Y + 4.1)
    rect("Metal4", middle - 1.0, SOUTH, middle + 1.0, -1.0)
    for vx in (-0.5, 0.0, 0.5):
        for vy in (-2.6, -2.0, -1.4):
            cut("Via4", middle + vx, vy, 0.19)
    port("OUT", "Metal4", rect("Metal4", middle - 1.0, SOUTH, middle + 1.0, SOUTH + 1.0))

    return ports


# core: the ota below the bank, outputs in line
GAP = 5000


def child(layout, name, draw):
    cell = layout.create_cell(name)
    return cell, draw(layout, cell, 0, 0)


def place(core, cell, ports, x, y):
    shift = pya.Trans(pya.Vector(x, y))
    core.insert(pya.CellInstArray(cell.cell_index(), shift))
    return {name: (layer, shape.transformed(shift)) for name, (layer, shape) in ports.items()}


def draw_core(layout, core):
    ota_cell, ota = child(layout, "crail_core_ota", draw_ota)
    bank_cell, bank = child(layout, "crail_core_bank", draw_bank)
    ota_top = ota_cell.bbox().top
    bank_x = ota["OUT"][1].center().x - bank["OUT"][1].center().x
    bank_y = ota_top + GAP - bank_cell.bbox().bottom
    ota = place(core, ota_cell, ota, 0, 0)
    bank = place(core, bank_cell, bank, bank_x, bank_y)
    ports = {name: ota[name] for name in ("INM", "VREF", "IBIAS", "IBBUF", "IBCL", "EN")}
    ports.update({name: bank[name] for name in ("IN", "RST", "B0", "B1", "B2", "B3")})

    # output, bank Metal4 down onto the ota's Metal3
    x = ota["OUT"][1].center().x
    y = ota_top + 600
    box(core, M3, x - 200, ota_top - 400, x + 200, y + 200)
    cut = (49, 0)
    box(core, cut, x - 95, y - 95, x + 95, y + 95)
    box(core, (50, 0), x - 1000, y - 300, x + 1000, bank["OUT"][1].bottom)
    ports["OUT"] = ((50, 0), pya.Box(x - 1000, y - 300, x + 1000, y + 300))

    # supplies across the gap on Metal2
    strap = ota_top + GAP // 2
    for name in ("VSS", "VDD"):
        low, high = ota[name][1], bank[name][1]
        box(core, M2, min(low.left, high.left), strap - 500, max(low.right, high.right), strap + 500)
        box(core, M2, high.left, strap, high.right, high.bottom)
        box(core, M3, low.left, ota_top - 400, low.right, strap + 200)
        via(core, low.center().x, strap, 1, 2)
        ports[name] = (M2, pya.Box(high.left, strap - 500, high.right, strap + 500))
    return ports


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    core = layout.create_cell("crail_core")
    for name, ((number, datatype), shape) in draw_core(layout, core).items():
        core.shapes(layout.layer(number, 25)).insert(pya.Text(name, pya.Trans(shape.center())))
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/crail_core.gds")
    print("crail_core", core.bbox().width() / 1000, "x", core.bbox().height() / 1000, "um")
