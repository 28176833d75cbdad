import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw


def via_at(cell, x, y, low, high, bus=False):
    # cuts from Metal(low + 1) up to Metal(high + 1). On a gate bus the Metal1 pad stays inside
    # the 0.26 um bus, so that it keeps its space to the strip ends
    lowest = (0.29, 0.21) if bus and low == 0 else (0.31 if low == 0 else 0.29)
    draw.via(cell, draw.METALS[low], draw.METALS[high], x, y, ends=(lowest, 0.29))


def reach(cell, segment, x):
    # a Metal2 segment lengthened to take a riser at x
    if x - 0.2 < segment.left or x + 0.2 > segment.right:
        draw.rect(cell, "Metal2", min(segment.left, x - 0.2), segment.bottom,
                  max(segment.right, x + 0.2), segment.top)
    return segment.center().y


def strip_extend(cell, dev, nets, net, y):
    for index, name in enumerate(nets):
        if name == net:
            draw.strip_to(cell, dev, dev["strips"][index], y)


def pair(cell, x, y):
    # ABBA in pairs of fingers. The end dummies share the tail diffusion and sit in the
    # tail well, so that gate, source, drain and body are all on tail
    dev = draw.mos(cell, "pmosHV", 180.0, 0.5, 18, x, y)
    units = ["fold_ref", "fold_out", "fold_out", "fold_ref"] * 2
    nets = ["tail"] + draw.alternate(units, 16, "tail") + ["tail"]
    ref = [finger for finger in range(1, 17) if units[(finger - 1) // 2] == "fold_ref"]
    out = [finger for finger in range(1, 17) if units[(finger - 1) // 2] == "fold_out"]
    handles = draw.strip_tracks(cell, dev, nets, {"tail": 1.95, "fold_out": 5.5, "fold_ref": 8.5}, 0.6)
    handles["VREF"] = draw.gate_bus(cell, dev, ref, 1)
    handles["INM"] = draw.gate_bus(cell, dev, out, -1)

    for finger, left, right in [(0, 0, 1), (17, 17, 18)]:
        dummy = draw.gate_bus(cell, dev, [finger], -1)
        x1 = dev["strips"][left] - 0.08
        x2 = dev["strips"][right] + 0.08
        draw.rect(cell, "Metal1", x1, dummy.bottom, x2, dummy.top)
        for index in (left, right):
            xs = dev["strips"][index]
            draw.rect(cell, "Metal1", xs - 0.08, dummy.bottom, xs + 0.08, dev["y0"])

    x_tap = dev["strips"][-1] + 0.15 + 0.45
    draw.tap(cell, "ntap1", x_tap, y, 10.0)
    draw.rect(cell, "Metal1", dev["strips"][-1] - 0.08, y + 4.0, x_tap + 0.5, y + 4.6)
    draw.rect(cell, "NWell", x - 0.62, y - 0.62, x_tap + 1.62, y + 10.62)
    return handles


def tail_source(cell, x, y):
    # vbp mirror in 1u/2u units, four rows on two VDD tap rails
    middle = ["tail"] * 4 + ["IBCL", "vbp", "vnc"] + ["tail"] * 3
    rows = [
        (y + 7.46, 21, ["tail"] * 11, 1),
        (y + 4.56, 21, middle + ["vbp"], -1),
        (y + 2.9, 21, middle + ["tail"], 1),
        (y, 22, ["tail"] * 11, -1),
    ]
    rails = [y + 6.01, y + 1.45]
    width = 22 * 2.38 + 0.3
    handles = {"tail": [], "IBCL": [], "vnc": [], "bus": []}
    for number, (y0, ng, units, side) in enumerate(rows):
        dev = draw.mos(cell, "pmosHV", 1.0 * ng, 2.0, ng, x, y0)
        nets = draw.alternate(units, ng, "VDD")
        segments = draw.strip_tracks(cell, dev, nets, {"tail": 0.5, "IBCL": 0.5, "vnc": 0.5})
        for net in segments:
            handles[net] += segments[net]
        bus = draw.gate_bus(cell, dev, list(range(ng)), side)
        draw.rect(cell, "Metal1", x - 1.0, bus.bottom, x + width, bus.top)
        handles["bus"].append(bus)
        rail = rails[number // 2]
        strip_extend(cell, dev, nets, "VDD", rail + 0.5)
        strip_extend(cell, dev, nets, "vbp", bus.center().y)
        handles["strips"] = dev["strips"]
    for rail in rails:
        draw.tap(cell, "ntap1", x - 0.3, rail, width + 1.4, vertical=False)
    draw.rect(cell, "NWell", x - 0.92, y - 0.62, x + width + 1.72, y + 8.46 + 0.62)
    handles["rails"] = rails
    return handles


def sinks(cell, x, y):
    # fold sinks, interdigitated over two rows, with the ibias mirror's other outputs
    fold = {"fold_ref": 0.7, "fold_out": 1.8}
    south = draw.mos(cell, "nmosHV", 30.0, 2.0, 12, x, y)
    north = draw.mos(cell, "nmosHV", 30.0, 2.0, 12, x, y + 4.4)
    buffer = draw.mos(cell, "nmosHV", 4.7, 2.0, 2, x + 39.0, y)
    reference = draw.mos(cell, "nmosHV", 7.5, 2.0, 3, x + 39.0, y + 4.4)
    rail = y + 2.95
    draw.tap(cell, "ptap1", x - 1.0, rail, 49.0, vertical=False)

    handles = {"rail": rail + 0.5}
    for dev, units, side in [(south, ["fold_out", "fold_ref"] * 3, -1),
                             (north, ["fold_ref", "fold_out"] * 3, 1)]:
        nets = draw.alternate(units, 12, "VSS")
        for net, segments in draw.strip_tracks(cell, dev, nets, fold, 0.4).items():
            handles.setdefault(net, []).extend(segments)
        strip_extend(cell, dev, nets, "VSS", rail + 0.5)
        handles[side] = draw.gate_bus(cell, dev, list(range(12)), side)

    for dev, nets, side in [(buffer, ["IBBUF", "VSS", "vbp"], -1),
                            (reference, ["VSS", "bias", "VSS", "vpc"], 1)]:
        handles.update(draw.strip_tracks(cell, dev, nets, {"IBBUF": 0.7, "vbp": 0.7, "vpc": 1.8}))
        strip_extend(cell, dev, nets, "VSS", rail + 0.5)
        bus = draw.gate_bus(cell, dev, list(range(len(nets) - 1)), side)
        strip_extend(cell, dev, nets, "bias", bus.center().y)
        draw.wire(cell, "Metal1", handles[side].right, bus.center().y, x + 50.0, bus.center().y, 0.26)
        handles[side] = pya.DBox(handles[side].left, bus.bottom, x + 50.0, bus.top)
    return handles


def cascodes(cell, x, y, x_load):
    # fold cascodes level with the load cascodes, so that OUT and mirror run straight
    handles = {}
    tracks = {"fold_ref": 0.6, "fold_out": 1.8, "mirror": 3.0, "OUT": 4.2,
              "source_ref": 0.6, "source_out": 0.6}
    left = draw.mos(cell, "nmosHV", 30.0, 1.5, 6, x, y)
    right = draw.mos(cell, "nmosHV", 30.0, 1.5, 6, x + 12.2, y)
    buses = []
    for dev, source, drain in [(left, "fold_ref", "mirror"), (right, "fold_out", "OUT")]:
        nets = draw.alternate([drain] * 3, 6, source)
        for net, segments in draw.strip_tracks(cell, dev, nets, tracks, 0.4).items():
            handles.setdefault(net, []).extend(segments)
        buses.append(draw.gate_bus(cell, dev, list(range(6)), -1))
    handles["vnc"] = pya.DBox(buses[0].left, buses[0].bottom, buses[1].right, buses[1].top)
    draw.rect(cell, "Metal1", buses[0].left, buses[0].bottom, buses[1].right, buses[1].top)

    islands = []
    for index, side in enumerate(["ref", "out", "out", "ref"]):
        dev = draw.mos(cell, "pmosHV", 10.0, 1.0, 2, x_load + 0.7 + index * 3.66, y)
        nets = ["source_" + side, "mirror" if side == "ref" else "OUT", "source_" + side]
        for net, segments in draw.strip_tracks(cell, dev, nets, tracks, 0.4).items():
            handles.setdefault(net, []).extend(segments)
        islands.append(draw.gate_bus(cell, dev, [0, 1], 1))

    load = draw.mos(cell, "pmosHV", 60.0, 1.0, 12, x_load, y - 6.0)
    units = ["source_ref", "source_out", "source_out", "source_ref", "source_ref", "source_out"]
    nets = draw.alternate(units, 12, "VDD")
    handles["load"] = draw.strip_tracks(cell, load, nets, {"source_ref": 1.5, "source_out": 3.5}, 0.4)
    load_bus = draw.gate_bus(cell, load, list(range(12)), 1)
    draw.rect(cell, "Metal1", x_load - 0.8, load_bus.bottom, load_bus.right, load_bus.top)
    handles["load_bus"] = load_bus
    rail = y - 6.0 - 1.45
    draw.tap(cell, "ntap1", x_load - 0.3, rail, 17.5, vertical=False)
    strip_extend(cell, load, nets, "VDD", rail + 0.5)
    handles["rail"] = rail + 0.5

    x_bias = x_load + 0.7 + 4 * 3.66 + 0.2
    tracking = draw.mos(cell, "pmosHV", 1.0, 3.5, 1, x_bias, y + 4.0)
    replica = draw.mos(cell, "pmosHV", 2.2, 1.0, 1, x_bias + 4.68, y + 2.8)
    bus = draw.gate_bus(cell, replica, [0], 1)
    draw.gate_bus(cell, tracking, [0], 1)
    draw.rect(cell, "Metal1", islands[0].left, bus.bottom, replica["strips"][1] + 0.08, bus.top)
    handles["vpc"] = pya.DBox(islands[0].left, bus.bottom, bus.right, bus.top)
    draw.rect(cell, "Metal1", tracking["strips"][1] - 0.08, y + 4.2, replica["strips"][0] + 0.08, y + 4.6)
    draw.rect(cell, "Metal1", replica["strips"][1] - 0.08, y + 5.0, replica["strips"][1] + 0.08, bus.center().y)
    draw.rect(cell, "Metal1", tracking["strips"][0] - 0.08, y + 2.3, tracking["strips"][0] + 0.08, y + 5.0)
    handles["bias_vdd"] = (tracking["strips"][0], y + 2.5)
    draw.rect(cell, "pSD", x_load + 0.52, y - 0.7, replica["strips"][1] + 0.33, y + 5.4)
    draw.rect(cell, "NWell", x_load - 0.92, rail - 0.62, replica["strips"][1] + 0.77, y + 5.62)
    return handles


def bias_cascode(cell, x, y):
    tracking = draw.mos(cell, "nmosHV", 1.0, 6.0, 1, x, y + 1.7)
    replica = draw.mos(cell, "nmosHV", 2.7, 1.5, 1, x + 7.18, y)
    bus = draw.gate_bus(cell, replica, [0], 1)
    draw.gate_bus(cell, tracking, [0], 1)
    draw.rect(cell, "Metal1", tracking["gates"][0][0], bus.bottom, bus.right + 1.1, bus.top)
    draw.rect(cell, "Metal1", tracking["strips"][1] - 0.08, y + 2.0, replica["strips"][0] + 0.08, y + 2.4)
    draw.rect(cell, "Metal1", replica["strips"][1] - 0.08, y + 2.7, replica["strips"][1] + 0.08, bus.center().y)
    draw.rect(cell, "Metal1", tracking["strips"][0] - 0.08, y - 0.6, tracking["strips"][0] + 0.08, y + 1.7)
    return {"vnc": pya.DBox(bus.right + 0.7, bus.bottom, bus.right + 1.1, bus.top),
            "VSS": (tracking["strips"][0], y - 0.5)}


STANDBY = [
    ("nmosHV", 0.6, 1.0, ("en_n", "EN", "VSS")),
    ("nmosHV", 0.6, 2.0, ("IBIAS", "EN", "bias")),
    ("nmosHV", 0.6, 2.0, ("IBIAS", "en_n", "IBCL")),
    ("nmosHV", 0.6, 1.0, ("bias", "en_n", "VSS")),
    ("nmosHV", 0.6, 1.0, ("vnc", "en_n", "VSS")),
    ("nmosHV", 0.6, 1.0, ("OUT", "en_n", "VSS")),
    ("pmosHV", 0.5, 2.0, ("en_n", "EN", "VDD")),
    ("pmosHV", 0.5, 2.0, ("vbp", "EN", "VDD")),
    ("pmosHV", 0.5, 2.0, ("vpc", "EN", "VDD")),
    ("pmosHV", 0.5, 2.0, ("mirror", "EN", "VDD")),
]


def standby(cell, x, y, routes):
    # one finger each in a row, every terminal on a Metal3 riser of its own up or down to the
    # Metal2 route of its net, so that no two risers meet
    ground = (y + 2.95, y + 3.95)
    supply = (y - 2.2, y - 1.2)
    points = {}
    position = x
    for kind, length, width, (first, gate, second) in STANDBY:
        if kind == "pmosHV" and position < x + 21.0:
            position = x + 21.0
        dev = draw.mos(cell, kind, width, length, 1, position, y)
        bus = draw.gate_bus(cell, dev, [0], -1 if kind == "nmosHV" else 1)
        draw.rect(cell, "Metal1", position - 1.1, bus.bottom, bus.right, bus.top)
        via_at(cell, position - 0.9, bus.center().y, 0, 2, bus=True)
        points.setdefault(gate, []).append((position - 0.9, bus.center().y))
        rail = ground if kind == "nmosHV" else supply
        for strip, net in zip(dev["strips"], (first, second)):
            if net in ("VSS", "VDD"):
                draw.rect(cell, "Metal1", strip - 0.08, min(rail[0], y), strip + 0.08, max(rail[1], y + width))
            else:
                via_at(cell, strip, y + width / 2, 0, 2)
                points.setdefault(net, []).append((strip, y + width / 2))
        position += 3.0

    # taps, with the pmos well 2 um clear of the nmos
    draw.tap(cell, "ptap1", x - 1.5, ground[0], 18.0, vertical=False)
    draw.tap(cell, "ntap1", x + 19.8, supply[0], position - x - 20.5, vertical=False)
    draw.rect(cell, "NWell", x + 19.0, supply[0] - 0.8, position - 0.08, y + 2.0 + 1.1)

    # routes west to the mirror and cascode nets, risers down or up to them
    for net, spots in points.items():
        height, west = routes[net]
        east = max(spot[0] for spot in spots)
        draw.wire(cell, "Metal2", min(spot[0] for spot in spots) if west is None else west, height, east, height, 0.3)
        for spot_x, spot_y in spots:
            draw.wire(cell, "Metal3", spot_x, spot_y, spot_x, height, 0.3)
            via_at(cell, spot_x, height, 1, 2)
    return {"ground": ground, "supply": supply, "east": position, "points": points}


def join(cell, x, segments, buses=False):
    # Metal3 riser through Metal2 segments, or through Metal1 gate buses
    heights = []
    for segment in segments:
        if buses:
            height = segment.center().y
            via_at(cell, x, height, 0, 2, bus=True)
        else:
            height = reach(cell, segment, x)
            via_at(cell, x, height, 1, 2)
        heights.append(height)
    draw.wire(cell, "Metal3", x, min(heights), x, max(heights), 0.3)
    return min(heights), max(heights)


def body(cell):
    # the generated nBuLay keeps wells on different nets 5.2 um apart and nmos 2 um from
    # any well
    inputs = pair(cell, 2.0, 1.0)
    source = tail_source(cell, 26.8, 1.0)
    sink = sinks(cell, 2.0, 13.7)
    stage = cascodes(cell, 16.0, 30.93, 42.8)
    bias = bias_cascode(cell, 3.5, 22.0)
    ports = {}

    # fold nodes
    join(cell, 16.5, inputs["fold_ref"] + sink["fold_ref"] + stage["fold_ref"])
    join(cell, 17.7, inputs["fold_out"] + sink["fold_out"] + stage["fold_out"])

    # output and mirror tracks
    out = stage["OUT"][0]
    reach(cell, out, max(segment.right for segment in stage["OUT"]) - 0.2)
    via_at(cell, 41.2, out.center().y, 1, 2)
    ports["OUT"] = ("Metal3", pya.DBox(41.05, out.center().y, 41.35, out.center().y))
    mirror = stage["mirror"][0]
    reach(cell, mirror, max(segment.right for segment in stage["mirror"]) - 0.2)
    via_at(cell, 42.3, mirror.center().y, 1, 2)
    via_at(cell, 42.3, stage["load_bus"].center().y, 0, 2, bus=True)
    draw.wire(cell, "Metal3", 42.3, stage["load_bus"].center().y, 42.3, mirror.center().y, 0.3)

    # load cascode sources
    for side in ["ref", "out"]:
        for segment in stage["source_" + side]:
            join(cell, segment.center().x, [segment, stage["load"]["source_" + side][0]])

    # cascode bias lines
    join(cell, 49.5, sink["vpc"])
    low, high = join(cell, 49.5, [stage["vpc"]], buses=True)
    draw.wire(cell, "Metal3", 49.5, sink["vpc"][0].center().y, 49.5, high, 0.3)
    low, high = join(cell, 58.6, source["vnc"])
    draw.wire(cell, "Metal3", 58.6, low, 58.6, 22.0, 0.3)
    via_at(cell, 58.6, 22.0, 1, 2)
    draw.wire(cell, "Metal2", 13.42, 22.0, 58.6, 22.0, 0.3)
    for x, bus in [(30.0, stage["vnc"]), (13.42, bias["vnc"])]:
        via_at(cell, x, 22.0, 1, 2)
        via_at(cell, x, bus.center().y, 0, 2, bus=True)
        draw.wire(cell, "Metal3", x, 22.0, x, bus.center().y, 0.3)

    # mirror gates and references
    join(cell, 50.8, [sink[1], sink[-1]], buses=True)
    join(cell, 26.2, source["bus"], buses=True)
    low, high = join(cell, 47.0, sink["vbp"])
    via_at(cell, 47.0, source["bus"][0].center().y, 0, 2, bus=True)
    draw.wire(cell, "Metal3", 47.0, source["bus"][0].center().y, 47.0, high, 0.3)
    height = reach(cell, sink["IBBUF"][0], 44.3)
    via_at(cell, 44.3, height, 1, 2)
    ports["IBBUF"] = ("Metal3", pya.DBox(44.15, height, 44.45, height))
    low, high = join(cell, 48.9, source["IBCL"])
    ports["IBCL"] = ("Metal3", pya.DBox(48.75, high, 49.05, high))

    # standby switches east of the tail source
    out_y = stage["OUT"][0].center().y
    mirror_y = stage["load_bus"].center().y
    routes = {"IBIAS": (8.6, None), "EN": (9.4, None), "IBCL": (10.2, 48.9), "vbp": (11.0, 47.0),
              "bias": (18.5, 50.8), "vpc": (19.9, 49.5), "en_n": (21.0, None), "vnc": (22.0, 58.6),
              "mirror": (mirror_y, 58.82), "OUT": (out_y, max(s.right for s in stage["OUT"]) - 0.2)}
    block = standby(cell, 84.0, 13.7, routes)
    draw.wire(cell, "Metal3", 48.9, high, 48.9, 10.2, 0.3)
    for x, name in [(48.9, "IBCL"), (47.0, "vbp"), (50.8, "bias"), (58.6, "vnc")]:
        via_at(cell, x, routes[name][0], 1, 2)
    via_at(cell, 58.82, mirror_y, 0, 1, bus=True)
    draw.rect(cell, "Metal1", 49.5, block["ground"][0] + 0.1, 82.6, block["ground"][1] - 0.1)
    supply = sum(block["supply"]) / 2
    via_at(cell, 80.0, supply, 1, 2)
    draw.wire(cell, "Metal2", 80.0, supply, block["east"] - 1.5, supply, 0.3)
    via_at(cell, block["east"] - 1.5, supply, 0, 1)
    for name in ("IBIAS", "EN"):
        x = min(spot[0] for spot in block["points"][name])
        ports[name] = ("Metal3", pya.DBox(x - 0.15, routes[name][0], x + 0.15, routes[name][0]))

    # tail
    west = source["strips"][4]
    east = source["strips"][16]
    join(cell, west, [s for s in source["tail"] if s.left < west < s.right] + inputs["tail"])
    join(cell, east, [s for s in source["tail"] if s.left < east < s.right])

    # supplies
    for rail in source["rails"]:
        via_at(cell, 80.0, rail + 0.5, 0, 2)
    ports["VDD"] = ("Metal3", pya.DBox(79.85, source["rails"][1] + 0.5, 80.15, source["rails"][1] + 0.5))
    for x, y in [(59.4, stage["rail"]), stage["bias_vdd"]]:
        via_at(cell, x, y, 0, 1)
        draw.wire(cell, "Metal2", x, y, 80.0, y, 0.3)
        via_at(cell, 80.0, y, 1, 2)
    via_at(cell, 1.5, sink["rail"], 0, 2)
    ports["VSS"] = ("Metal3", pya.DBox(1.35, sink["rail"], 1.65, sink["rail"]))
    via_at(cell, bias["VSS"][0], bias["VSS"][1], 0, 1)
    draw.wire(cell, "Metal2", 1.5, bias["VSS"][1], bias["VSS"][0], bias["VSS"][1], 0.3)
    via_at(cell, 1.5, bias["VSS"][1], 1, 2)

    # inputs
    inm = inputs["INM"]
    via_at(cell, inm.left + 0.3, inm.center().y, 0, 1, bus=True)
    ports["INM"] = ("Metal2", pya.DBox(inm.left + 0.45, inm.center().y - 0.15, inm.left + 0.45, inm.center().y + 0.15))
    vref = inputs["VREF"]
    ports["VREF"] = ("Metal1", pya.DBox(vref.left, vref.bottom, vref.left, vref.top))

    # thick oxide over the whole block, then the ports out to the edges
    draw.cover(cell, "ThickGateOx", "Activ", 0.7)
    frame = cell.dbbox()
    for name, (layer, shape) in ports.items():
        if name in ("OUT", "VDD", "VSS"):
            shape = pya.DBox(shape.left, shape.bottom, shape.right, frame.top)
        elif name.startswith("IB") or name == "EN":
            shape = pya.DBox(shape.left, frame.bottom, shape.right, shape.top)
        else:
            shape = pya.DBox(frame.left, shape.bottom, shape.right, shape.top)
        draw.rect(cell, layer, shape.left, shape.bottom, shape.right, shape.top)
        ports[name] = (layer, shape)
    return ports


# array pitch, um
PITCH_X = 15.0
PITCH_Y = 19.6
GAP_X = PITCH_X / 2 + 5.0
SOUTH, NORTH = -4.0, 124.0

# capacitor unit side, um. The model's perimeter term and the extracted wiring add about 3.6 fF
# to the 146 fF of each plate, which brings the extracted C1 to 600 fF at tt.
UNIT = 9.88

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


def switch(cell, kind, w, l, ng, x, y, gate=True):
    # gates contacted above the active and joined on Metal1, with a Metal2 pad west of the first
    dev = draw.mos(cell, kind, w, l, ng, x, y)
    if not gate:
        return dev["strips"], None
    top = dev["y1"]
    yc = top + 0.45
    for left, right in dev["gates"]:
        draw.rect(cell, "GatPoly", left, top, right, yc + 0.2)
        draw.cut(cell, "Cont", (left + right) / 2, yc, 0.16)
    gate_x = dev["strips"][0] - 0.1
    draw.rect(cell, "Metal1", gate_x - 0.2, yc - 0.2, dev["gates"][-1][1], yc + 0.2)
    draw.via(cell, "Metal1", "Metal2", gate_x, yc)
    return dev["strips"], (gate_x, yc)


def draw_bank(layout, cell):
    ports = {}

    # capacitor units, with a ring of dummies on VSS
    columns, rows = 10, 6
    # the east routing starts where the plate of a 10 um unit would end, so that the switches and
    # ports keep their places whatever the unit side
    edge = (columns - 1) * PITCH_X + 10.6
    riser_x = {1: -5.0, 2: -10.0, 3: -15.0}
    drop_x = {plate: edge + 2.9 + 3.5 * plate for plate in range(4)}
    plates = {}
    spurs = {}
    dummies = []
    for row in range(rows):
        for column in range(columns):
            ux, uy = column * PITCH_X, row * PITCH_Y
            unit = draw.place(cell, "cmim", {"w": "%gu" % UNIT, "l": "%gu" % UNIT}, ux, uy)
            top_plate = unit.dbbox_per_layer(layout.layer(*draw.LAYERS["TopMetal1"]))
            inner = 1 <= column <= 8 and 1 <= row <= 4
            plate = PLAN[row - 1][column - 1] if inner else None
            plates[row, column] = plate

            # the same TopMetal1 strap on every unit, down or up into its channel. Up straps sit
            # right of the unit's centre and down straps left, so that the spurs of two rows that
            # share a channel never meet.
            channel = strap_channel(row, plate)
            side = -1 if channel == row else 1
            xc = ux + UNIT / 2 + 0.75 * side
            edge_y = uy - 0.6 if side < 0 else uy + UNIT + 0.6
            pad_y = uy - 1.7 if side < 0 else uy + UNIT + 1.7
            if side < 0:
                draw.rect(cell, "TopMetal1", xc - 1.0, pad_y - 0.7, xc + 1.0, uy + top_plate.bottom + 0.5)
            else:
                draw.rect(cell, "TopMetal1", xc - 1.0, uy + top_plate.top - 0.5, xc + 1.0, pad_y + 0.7)
            draw.cut(cell, "TopVia1", xc, pad_y, 0.42)
            draw.rect(cell, "Metal5", xc - 0.5, pad_y - 0.5, xc + 0.5, pad_y + 0.5)
            if plate is None:
                draw.rect(cell, "Metal5", xc - 0.5, pad_y, xc + 0.5, edge_y)
                if inner:
                    dummies.append((channel, xc, pad_y))
            else:
                track = TRACKS[channel][plate]
                draw.cut(cell, "Via4", xc, pad_y, 0.19)
                draw.rect(cell, "Metal4", xc - 0.25, pad_y - 0.25 * side, xc + 0.25, track)
                draw.via(cell, "Metal3", "Metal4", xc, track)
                spurs.setdefault((channel, plate), []).append(xc)

    # bottom plates joined on Metal5 across the gaps, OUT inside the ring and VSS on the ring
    for row in range(rows):
        uy = row * PITCH_Y
        for column in range(columns - 1):
            gx = column * PITCH_X + GAP_X
            link_left, link_right = column * PITCH_X + UNIT + 0.5, (column + 1) * PITCH_X - 0.5
            left, right = plates[row, column], plates[row, column + 1]
            ring = row in (0, rows - 1)
            if ring and (row, column) != (0, OUT_GAP):
                draw.rect(cell, "Metal5", link_left, uy + 3.6, link_right, uy + 6.6)
            elif not ring and left is not None and right is not None:
                draw.rect(cell, "Metal5", link_left, uy + 3.6, link_right, uy + 6.6)
            elif not ring and column in OUT_LINKS and (left is not None or right is not None):
                draw.rect(cell, "Metal5", link_left if left is not None else gx - 0.5, uy + 3.6,
                     link_right if right is not None else gx + 0.5, uy + 6.6)
    for column in OUT_LINKS:
        gx = column * PITCH_X + GAP_X
        draw.rect(cell, "Metal5", gx - 0.5, PITCH_Y + 3.6, gx + 0.5, 4 * PITCH_Y + 6.6)
    for x in (1.5, edge - 2.1):
        draw.rect(cell, "Metal5", x - 0.5, 3.6, x + 0.5, (rows - 1) * PITCH_Y + 6.6)

    # inner dummies to the west ring column on Metal1, midway between the buses
    for channel in sorted({channel for channel, xc, pad_y in dummies}):
        rail = sum(TRACKS[channel].values()) / 2
        end = max(xc for number, xc, pad_y in dummies if number == channel)
        draw.rect(cell, "Metal1", 1.3, rail - 0.15, end + 0.15, rail + 0.15)
        draw.via(cell, "Metal1", "Metal5", 1.5, rail)
        for number, xc, pad_y in dummies:
            if number == channel:
                draw.via(cell, "Metal1", "Metal5", xc, pad_y)
                draw.rect(cell, "Metal1", xc - 0.15, min(rail, pad_y), xc + 0.15, max(rail, pad_y))

    # X buses: west to the range switches, east to the plate switches, and the two inner
    # channels of C0 and C1 joined through a gap on Metal2
    for (channel, plate), xs in sorted(spurs.items()):
        y = TRACKS[channel][plate]
        left, right = min(xs), max(xs)
        if channel in (2, 4) and plate in LINKS:
            left, right = min(left, LINKS[plate]), max(right, LINKS[plate])
        if channel != 2 and plate in riser_x:
            left = riser_x[plate]
            draw.via(cell, "Metal2", "Metal3", riser_x[plate], y)
        if channel == EAST[plate]:
            right = drop_x[plate]
            draw.via(cell, "Metal2", "Metal3", drop_x[plate], y)
        draw.rect(cell, "Metal3", left - 0.15, y - 0.15, right + 0.15, y + 0.15)
    for plate, link in LINKS.items():
        low, high = TRACKS[2][plate], TRACKS[4][plate]
        draw.via(cell, "Metal2", "Metal3", link, low)
        draw.via(cell, "Metal2", "Metal3", link, high)
        if plate not in riser_x:
            high = NORTH_SWITCH_Y + 0.3
        draw.rect(cell, "Metal2", link - 0.15, low, link + 0.15, high)

    # west risers, the switches' tie and the VSS port
    switch_y = 5 * PITCH_Y + 1.0
    west = min(riser_x.values()) - 4.5
    for plate, rx in riser_x.items():
        lowest = min(TRACKS[channel][plate] for channel in TRACKS if plate in TRACKS[channel] and channel != 2)
        if EAST[plate] is None:
            lowest = WEST_SWITCH_Y[plate] + 0.7
        draw.rect(cell, "Metal2", rx - 0.25, lowest - 0.2, rx + 0.25, switch_y + 0.2)
    for sx in (max(riser_x.values()) + 2.0, west):
        draw.place(cell, "ptap1", {"w": "1u", "l": "1u"}, sx - 0.5, switch_y - 2.4)
    draw.rect(cell, "Metal1", west - 0.4, switch_y - 2.1, max(riser_x.values()) + 2.4, switch_y - 1.7)
    draw.via(cell, "Metal1", "Metal2", west, switch_y - 1.9)
    draw.rect(cell, "Metal2", west - 0.5, SOUTH, west + 0.5, switch_y - 1.9)
    draw.rect(cell, "Metal2", west - 0.5, SOUTH + 0.5, 2.9, SOUTH + 1.3)
    draw.via(cell, "Metal2", "Metal5", 2.5, SOUTH + 0.9)
    draw.rect(cell, "Metal5", 2.0, SOUTH + 0.5, 3.0, -0.5)
    ports["VSS"] = ("Metal2", draw.rect(cell, "Metal2", west - 0.5, SOUTH, west + 0.5, SOUTH + 1.0))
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
        strips, (gate_x, gate_y) = switch(cell, "nmosHV", width, 0.6, fingers, rx - 0.15, switch_y)
        # plate side taken out at the bottom of the fingers, IN at the top, so the two never run side by side
        height = width / fingers
        for sx in strips[::2]:
            draw.strip(cell, sx, switch_y + 0.05, switch_y + 0.5)
        draw.strip(cell, strips[1], switch_y + height - 0.5, switch_y + height - 0.05)
        draw.rect(cell, "Metal2", strips[1] - 0.15, switch_y + height - 0.5, strips[1] + 0.15, in_y[1])
        if fingers == 2:
            draw.rect(cell, "Metal2", strips[0] - 0.15, switch_y - 0.7, strips[2] + 0.15, switch_y - 0.3)
            draw.rect(cell, "Metal2", strips[2] - 0.15, switch_y - 0.7, strips[2] + 0.15, switch_y + 0.05)
        name = "B%d" % plate
        draw.via(cell, "Metal2", "Metal3", gate_x, gate_y)
        draw.rect(cell, "Metal3", gate_x - 0.2, gate_y, gate_x + 0.2, track_y[name])
        draw.via(cell, "Metal3", "Metal4", gate_x, track_y[name])
        draw.rect(cell, "Metal4", gate_x - 0.2, track_y[name] - 0.25, line_x[name] + 0.2, track_y[name] + 0.25)
    ports["IN"] = ("Metal2", draw.rect(cell, "Metal2", west - 1.1, in_y[0], west - 0.1, in_y[1]))

    north_lines = []

    # range and plate-reset switches of C0 north of the array, on its link through gap 4. OUT
    # comes up through gap 3 from the bridge of row 4.
    for plate, link in LINKS.items():
        if plate in riser_x:
            continue
        sy = NORTH_SWITCH_Y
        strips, (gate_x, gate_y) = switch(cell, "nmosHV", 1, 0.6, 1, link - 0.15, sy)
        draw.strip(cell, strips[0], sy + 0.05, sy + 0.5)
        draw.strip(cell, strips[1], sy + 0.5, sy + 0.95)
        draw.rect(cell, "Metal2", strips[1] - 0.15, sy + 0.5, strips[1] + 0.15, in_y[1])
        name = "B%d" % plate
        draw.via(cell, "Metal2", "Metal3", gate_x, gate_y)
        draw.rect(cell, "Metal3", gate_x - 0.2, gate_y, gate_x + 0.2, track_y[name])
        draw.via(cell, "Metal3", "Metal4", gate_x, track_y[name])
        draw.rect(cell, "Metal4", gate_x - 0.2, track_y[name] - 0.25, line_x[name] + 0.2, track_y[name] + 0.25)

        strips, (gate_x, gate_y) = switch(cell, "nmosHV", 1, 0.6, 1, link - 4.3, sy)
        draw.strip(cell, strips[1], sy + 0.05, sy + 0.5)
        draw.rect(cell, "Metal2", strips[1] - 0.15, sy + 0.13, link + 0.15, sy + 0.43)
        draw.strip(cell, strips[0], sy + 0.5, sy + 0.95)
        draw.via(cell, "Metal2", "Metal4", strips[0], sy + 0.73)
        out_x = link - PITCH_X
        draw.rect(cell, "Metal4", out_x - 0.5, sy + 0.48, strips[0] + 0.2, sy + 0.98)
        draw.rect(cell, "Metal4", out_x - 0.5, 4 * PITCH_Y + 4.0, out_x + 0.5, sy + 0.98)
        draw.cut(cell, "Via4", out_x, 4 * PITCH_Y + 5.1, 0.19)
        draw.via(cell, "Metal2", "Metal3", gate_x, gate_y)
        draw.rect(cell, "Metal3", gate_x - 0.2, gate_y, gate_x + 0.2, NORTH - 1.55)
        draw.via(cell, "Metal3", "Metal4", gate_x, NORTH - 1.55)
        north_lines.append((plate, gate_x, NORTH - 1.55))

        draw.place(cell, "ptap1", {"w": "1u", "l": "1u"}, link - 11.0, sy)
        draw.rect(cell, "Metal1", link - 10.92, 5 * PITCH_Y + 9.5, link - 10.08, sy + 0.5)
        draw.via(cell, "Metal1", "Metal5", link - 10.5, 5 * PITCH_Y + 9.8)

    # plate-reset switches, east of the array under the extended channel
    switch_y = 2 * PITCH_Y + 4.0
    out_y = (39.6, 40.1)
    band_y = {0: 58.0, 1: 66.0, 2: 74.0, 3: 82.0}
    tie_x = drop_x[3] + 1.75

    # OUT from the nearest inner unit along the empty east end of channel 2 on Metal4
    tab_x = 8 * PITCH_X + 9.0
    draw.rect(cell, "Metal5", tab_x - 1.0, 2 * PITCH_Y - 2.4, tab_x + 1.0, 2 * PITCH_Y - 0.5)
    draw.cut(cell, "Via4", tab_x, 2 * PITCH_Y - 1.9, 0.19)
    draw.rect(cell, "Metal4", tab_x - 0.5, 35.5, tab_x + 0.5, 2 * PITCH_Y - 1.6)
    draw.rect(cell, "Metal4", tab_x - 0.5, 35.5, edge + 1.4, 36.5)
    draw.via(cell, "Metal2", "Metal4", edge + 0.9, 36.0)
    draw.rect(cell, "Metal2", edge + 0.75, 36.0, edge + 1.05, out_y[1])
    draw.rect(cell, "Metal2", edge + 0.7, out_y[0], drop_x[3] - 0.83, out_y[1])

    # logic ground to the east ring column
    draw.rect(cell, "Metal1", edge - 0.8, 42.0, logic_x - 1.3, 42.5)
    draw.via(cell, "Metal1", "Metal5", edge - 0.6, 42.25)
    draw.place(cell, "ptap1", {"w": "1u", "l": "1u"}, tie_x - 0.5, switch_y)
    draw.rect(cell, "Metal1", tie_x - 0.42, 42.0, tie_x + 0.42, switch_y + 0.5)
    for plate, xd in drop_x.items():
        if EAST[plate] is None:
            continue
        strips, (gate_x, gate_y) = switch(cell, "nmosHV", 1, 0.6, 1, xd - 1.13, switch_y)
        draw.strip(cell, strips[0], switch_y + 0.05, switch_y + 0.5)
        draw.strip(cell, strips[1], switch_y + 0.5, switch_y + 0.95)
        draw.rect(cell, "Metal2", xd - 0.15, switch_y + 0.5, xd + 0.15, TRACKS[EAST[plate]][plate])
        draw.rect(cell, "Metal2", strips[0] - 0.15, out_y[0], strips[0] + 0.15, switch_y + 0.05)
        route_y = 46.0 + plate
        draw.rect(cell, "Metal2", gate_x - 0.2, gate_y, gate_x + 0.2, route_y)
        draw.via(cell, "Metal2", "Metal3", gate_x, route_y)
        draw.rect(cell, "Metal3", gate_x - 0.2, route_y - 0.2, route_x[plate] + 0.2, route_y + 0.2)
        draw.rect(cell, "Metal3", route_x[plate] - 0.2, route_y - 0.2, route_x[plate] + 0.2, band_y[plate] + 1.7)
        draw.rect(cell, "Metal3", route_x[plate] - 0.2, band_y[plate] + 1.3, logic_x + 2.55, band_y[plate] + 1.7)

    # plate-reset switches of C0 and C1 under their risers, with OUT along the empty west end of
    # channel 2 and the gates round the north edge. The lower switch takes the outer gate riser.
    tab_x = PITCH_X + 8.0
    draw.rect(cell, "Metal5", tab_x - 1.0, 2 * PITCH_Y - 2.4, tab_x + 1.0, 2 * PITCH_Y - 0.5)
    draw.cut(cell, "Via4", tab_x, 2 * PITCH_Y - 1.9, 0.19)
    draw.rect(cell, "Metal4", tab_x - 0.5, 35.5, tab_x + 0.5, 2 * PITCH_Y - 1.6)
    west_plates = sorted(WEST_SWITCH_Y, key=WEST_SWITCH_Y.get)
    for order, plate in enumerate(west_plates):
        rx, sy = riser_x[plate], WEST_SWITCH_Y[plate]
        strips, (gate_x, gate_y) = switch(cell, "nmosHV", 1, 0.6, 1, rx - 1.13, sy)
        draw.strip(cell, strips[0], sy + 0.05, sy + 0.5)
        draw.strip(cell, strips[1], sy + 0.5, sy + 0.95)
        draw.place(cell, "ptap1", {"w": "1u", "l": "1u"}, rx + 1.0, sy)
        draw.rect(cell, "Metal1", rx + 1.08, sy + 0.3, 1.7, sy + 0.7)
        draw.via(cell, "Metal1", "Metal5", 1.5, sy + 0.5)

        draw.rect(cell, "Metal4", strips[0] - 0.5, 35.5, tab_x + 0.5, 36.5)
        draw.via(cell, "Metal2", "Metal4", strips[0], 36.0)
        draw.rect(cell, "Metal2", strips[0] - 0.15, 36.0, strips[0] + 0.15, sy + 0.5)

        gate_west = west - 1.5 - 0.8 * (len(west_plates) - 1 - order)
        gate_north = NORTH - 0.55 - (len(west_plates) - 1 - order)
        draw.via(cell, "Metal2", "Metal3", gate_x, gate_y)
        draw.rect(cell, "Metal3", gate_west - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
        draw.rect(cell, "Metal3", gate_west - 0.2, gate_y - 0.2, gate_west + 0.2, gate_north)
        draw.via(cell, "Metal3", "Metal4", gate_west, gate_north)
        north_lines.append((plate, gate_west, gate_north))

    # plate lines over the north edge, down to the NOR bands on Metal4 under the range tracks
    for plate, x, y in north_lines:
        draw.rect(cell, "Metal4", x - 0.2, y - 0.25, route_x[plate] + 0.2, y + 0.25)
        draw.via(cell, "Metal3", "Metal4", route_x[plate], y)
        draw.rect(cell, "Metal3", route_x[plate] - 0.2, track_y["B0"] - 1.0, route_x[plate] + 0.2, y)
        draw.via(cell, "Metal3", "Metal4", route_x[plate], track_y["B0"] - 1.0)
        draw.rect(cell, "Metal4", route_x[plate] - 0.2, band_y[plate] + 1.5, route_x[plate] + 0.2, track_y["B0"] - 1.0)
        draw.via(cell, "Metal3", "Metal4", route_x[plate], band_y[plate] + 1.5)
        draw.rect(cell, "Metal3", route_x[plate] - 0.2, band_y[plate] + 1.3, logic_x + 2.55, band_y[plate] + 1.7)

    # NOR gating and the rst_n inverter, one band each
    bx = logic_x
    spine_x = bx - 1.5
    supply_x = bx + 11.0
    draw.rect(cell, "Metal2", spine_x - 0.15, 42.0, spine_x + 0.15, 100.3)
    draw.via(cell, "Metal1", "Metal2", spine_x, 42.25)
    draw.rect(cell, "Metal2", supply_x - 0.5, SOUTH, supply_x + 0.5, 96.5)
    ports["VDD"] = ("Metal2", draw.rect(cell, "Metal2", supply_x - 0.5, SOUTH, supply_x + 0.5, SOUTH + 1.0))
    draw.rect(cell, "Metal4", bx + 0.39, band_y[0] + 2.6, bx + 0.79, 90.0 + 1.7)
    bands = [(plate, band_y[plate]) for plate in range(4)] + [(None, 90.0)]
    for plate, by in bands:
        draw.rect(cell, "Metal1", bx - 2.2, by, bx + 4.5, by + 0.5)
        draw.rect(cell, "Metal1", bx - 0.5, by + 6.0, supply_x + 0.3, by + 6.5)
        draw.via(cell, "Metal1", "Metal2", spine_x, by + 0.25)
        draw.via(cell, "Metal1", "Metal2", supply_x, by + 6.25)
        draw.place(cell, "ptap1", {"w": "1u", "l": "1u"}, bx - 2.0, by - 0.25)
        draw.place(cell, "ntap1", {"w": "1u", "l": "1u"}, bx + 5.0, by + 4.5)
        draw.rect(cell, "Metal1", bx + 5.08, by + 5.4, bx + 5.92, by + 6.1)
        draw.rect(cell, "NWell", bx - 0.62, by + 2.98, bx + 6.3, by + 6.3)
        draw.rect(cell, "ThickGateOx", bx - 0.62, by + 0.48, bx + 4.0, by + 6.22)
        for side in ([1] if plate is None else [0, 1]):
            cx = bx + 2.2 * side
            switch(cell, "nmosHV", 1, 0.6, 1, cx, by + 1.0, gate=False)
            switch(cell, "pmosHV", 2, 0.5, 1, cx, by + 3.6, gate=False)
            draw.rect(cell, "GatPoly", cx + 0.34, by + 2.1, cx + 0.84, by + 3.5)
            draw.cut(cell, "Cont", cx + 0.59, by + 2.8, 0.16)
            draw.rect(cell, "Metal1", cx + 0.29, by + 2.6, cx + 0.89 if side == 0 else bx + 4.4, by + 3.0)
        name = "RST" if plate is None else "B%d" % plate
        draw.via(cell, "Metal1", "Metal2", bx + 4.2, by + 2.8)
        draw.rect(cell, "Metal2", bx + 4.0, by + 2.6, line_x[name] + 0.2, by + 3.0)
        draw.via(cell, "Metal2", "Metal3", line_x[name], by + 2.8)
        draw.rect(cell, "Metal3", line_x[name] - 0.2, by + 2.6, line_x[name] + 0.2, NORTH)
        draw.via(cell, "Metal3", "Metal4", line_x[name], track_y[name])
        ports[name] = ("Metal3", draw.rect(cell, "Metal3", line_x[name] - 0.2, NORTH - 0.5, line_x[name] + 0.2, NORTH))
        if plate is None:
            # inverter: drains to rst_n, which runs down the first column on Metal4
            draw.strip(cell, bx + 2.35, by + 1.05, by + 1.95)
            draw.strip(cell, bx + 2.35, by + 3.65, by + 5.55)
            draw.rect(cell, "Metal2", bx + 2.2, by + 1.05, bx + 2.5, by + 5.55)
            draw.rect(cell, "Metal2", bx + 0.39, by + 1.3, bx + 2.5, by + 1.7)
            draw.via(cell, "Metal2", "Metal4", bx + 0.59, by + 1.5)
            draw.rect(cell, "Metal1", bx + 3.25, by + 0.25, bx + 3.41, by + 1.1)
            draw.rect(cell, "Metal1", bx + 3.15, by + 5.5, bx + 3.31, by + 6.1)
            continue
        draw.via(cell, "Metal1", "Metal4", bx + 0.59, by + 2.8)
        draw.rect(cell, "Metal1", bx + 0.07, by + 0.25, bx + 0.23, by + 1.1)
        draw.rect(cell, "Metal1", bx + 3.25, by + 0.25, bx + 3.41, by + 1.1)
        draw.rect(cell, "Metal1", bx + 0.07, by + 5.5, bx + 0.23, by + 6.1)
        draw.rect(cell, "Metal1", bx + 1.05, by + 1.3, bx + 2.43, by + 1.7)
        draw.rect(cell, "Metal1", bx + 0.95, by + 4.4, bx + 2.43, by + 4.8)
        draw.via(cell, "Metal1", "Metal3", bx + 2.35, by + 1.5)
        draw.rect(cell, "Metal2", bx + 2.35, by + 1.3, bx + 3.38, by + 1.7)
        draw.rect(cell, "Metal2", bx + 3.08, by + 1.3, bx + 3.38, by + 4.8)
        draw.strip(cell, bx + 3.23, by + 3.65, by + 5.55)

    # reset switch, north-east, between IN and the top row of bottom plates
    strips, (gate_x, gate_y) = switch(cell, "nmosHV", 1, 0.6, 1, edge + 1.9, 99.5)
    draw.strip(cell, strips[0], 99.55, 100.0)
    draw.strip(cell, strips[1], 100.0, 100.45)
    draw.rect(cell, "Metal2", strips[1] - 0.15, 100.0, strips[1] + 0.15, in_y[1])
    draw.rect(cell, "Metal2", west - 1.1, in_y[0], strips[1] + 0.15, in_y[1])
    draw.via(cell, "Metal2", "Metal3", gate_x, gate_y)
    draw.rect(cell, "Metal3", gate_x - 0.2, gate_y, gate_x + 0.2, track_y["RST"])
    draw.via(cell, "Metal3", "Metal4", gate_x, track_y["RST"])
    draw.rect(cell, "Metal4", gate_x - 0.2, track_y["RST"] - 0.25, line_x["RST"] + 0.2, track_y["RST"] + 0.25)
    tab_x = 8 * PITCH_X + 9.0
    draw.rect(cell, "Metal5", tab_x - 1.0, 4 * PITCH_Y + UNIT + 0.5, tab_x + 1.0, 4 * PITCH_Y + 15.5)
    draw.cut(cell, "Via4", tab_x, 4 * PITCH_Y + 15.0, 0.19)
    draw.rect(cell, "Metal4", tab_x - 0.5, 4 * PITCH_Y + 14.6, strips[0] + 0.5, 4 * PITCH_Y + 15.6)
    draw.via(cell, "Metal2", "Metal4", strips[0], 4 * PITCH_Y + 15.1)
    draw.rect(cell, "Metal2", strips[0] - 0.15, 4 * PITCH_Y + 15.1, strips[0] + 0.15, 99.6)
    draw.place(cell, "ptap1", {"w": "1u", "l": "1u"}, edge + 4.4, 99.5)
    draw.rect(cell, "Metal1", edge + 4.48, 99.7, spine_x + 0.15, 100.3)
    draw.via(cell, "Metal1", "Metal2", spine_x, 100.0)

    # OUT down to the south edge through a gap of the ring
    middle = OUT_GAP * PITCH_X + GAP_X
    draw.rect(cell, "Metal5", middle - 1.0, -3.0, middle + 1.0, -0.6)
    draw.rect(cell, "Metal5", middle - 0.5, -3.0, middle + 0.5, PITCH_Y + 4.1)
    draw.rect(cell, "Metal4", middle - 1.0, SOUTH, middle + 1.0, -1.0)
    for vx in (-0.5, 0.0, 0.5):
        for vy in (-2.6, -2.0, -1.4):
            draw.cut(cell, "Via4", middle + vx, vy, 0.19)
    ports["OUT"] = ("Metal4", draw.rect(cell, "Metal4", middle - 1.0, SOUTH, middle + 1.0, SOUTH + 1.0))

    return ports


# core: the ota below the bank, outputs in line
GAP = 5.0


def place(core, cell, ports, x, y):
    shift = pya.DTrans(pya.DVector(x, y))
    core.insert(pya.DCellInstArray(cell.cell_index(), shift))
    return {name: (layer, shape.transformed(shift)) for name, (layer, shape) in ports.items()}


def draw_core(core, labels=True):
    layout = core.layout()
    ota_cell = layout.create_cell("crail_core_ota")
    ota = body(ota_cell)
    bank_cell = layout.create_cell("crail_core_bank")
    bank = draw_bank(layout, bank_cell)
    ota_frame, bank_frame = ota_cell.dbbox(), bank_cell.dbbox()
    ota_top = ota_frame.height()
    ota = place(core, ota_cell, ota, -ota_frame.left, -ota_frame.bottom)
    bank_x = ota["OUT"][1].center().x - bank["OUT"][1].center().x
    bank = place(core, bank_cell, bank, bank_x, ota_top + GAP - bank_frame.bottom)
    ports = {name: ota[name] for name in ("INM", "VREF", "IBIAS", "IBBUF", "IBCL", "EN")}
    ports.update({name: bank[name] for name in ("IN", "RST", "B0", "B1", "B2", "B3")})

    # output, bank Metal4 down onto the ota's Metal3
    x = ota["OUT"][1].center().x
    y = ota_top + 0.6
    draw.rect(core, "Metal3", x - 0.2, ota_top - 0.4, x + 0.2, y + 0.2)
    draw.cut(core, "Via3", x, y, 0.19)
    draw.rect(core, "Metal4", x - 1.0, y - 0.3, x + 1.0, bank["OUT"][1].bottom)
    ports["OUT"] = ("Metal4", pya.DBox(x - 1.0, y - 0.3, x + 1.0, y + 0.3))

    # supplies across the gap on Metal2
    strap = ota_top + GAP / 2
    for name in ("VSS", "VDD"):
        low, high = ota[name][1], bank[name][1]
        draw.rect(core, "Metal2", min(low.left, high.left), strap - 0.5, max(low.right, high.right), strap + 0.5)
        draw.rect(core, "Metal2", high.left, strap, high.right, high.bottom)
        draw.rect(core, "Metal3", low.left, ota_top - 0.4, low.right, strap + 0.2)
        via_at(core, low.center().x, strap, 1, 2)
        ports[name] = ("Metal2", pya.DBox(high.left, strap - 0.5, high.right, strap + 0.5))

    if labels:
        draw.labels(core, ports)
    return ports


if __name__ == "__main__":
    draw.build("crail_core", draw_core)
