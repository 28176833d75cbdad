import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw

# bus heights under the device row, um
VDD_Y, IN_Y, LIFT_Y, TWIN_LIFT_Y, VSS_Y = -1.2, -2.0, -2.8, -3.6, -4.4

# lift units, turned over so that both ends face the device row
UNIT_PITCH = 7.6
UNIT_X = 5.5
UNIT_Y = -6.0
UNITS = [("twin_lift", "twin_mid1"), ("twin_mid1", "VSS"), ("twin_lift", "twin_mid2"), ("lift", "VSS"),
         ("twin_mid2", "VSS"), ("twin_lift", "twin_mid3"), ("twin_mid3", "VSS")]
BUSES = {"lift": LIFT_Y, "twin_lift": TWIN_LIFT_Y, "VSS": VSS_Y}

# gate bypass
CAP_X, CAP_Y = -2.2, 11.0
SPINE_X = -1.7
IBCL_X = 12.28

# east edge, where every port but IN leaves
EAST = 51.3


def bus_via(cell, x, y):
    # Via1 on a gate bus, with the Metal1 pad kept inside the 0.26 um bus
    draw.rect(cell, "Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    draw.cut(cell, "Via1", x, y, 0.19)
    draw.cut(cell, "Metal2", x, y, 0.4)


def strip_via(cell, x, y):
    draw.rect(cell, "Metal1", x - 0.105, y - 0.195, x + 0.105, y + 0.195)
    draw.cut(cell, "Via1", x, y, 0.19)
    draw.cut(cell, "Metal2", x, y, 0.4)


def drop(cell, dev, x, y):
    # a strip down on Metal1 to its bus
    draw.strip_to(cell, dev, x, y)
    draw.via(cell, "Metal1", "Metal2", x, y)


def devices(cell):
    clamp = draw.mos(cell, "nmosHV", 16, 2, 2, 0.0, 0.0)
    replica = draw.mos(cell, "nmosHV", 16, 2, 2, 6.5, 0.0)
    twin = draw.mos(cell, "nmosHV", 24, 2, 3, 13.0, 0.0)
    switch = draw.mos(cell, "nmosHV", 4, 0.6, 1, 22.0, 0.0)
    inverter_n = draw.mos(cell, "nmosHV", 1, 0.6, 1, 25.3, 1.0)
    inverter_p = draw.mos(cell, "pmosHV", 2, 0.5, 1, 29.5, 0.0)

    # ibcl gate bus over the clamp, replica and twin, with the replica drains and the switch drain
    for dev in (clamp, replica, twin):
        draw.gate_bus(cell, dev, list(range(len(dev["gates"]))), 1)
    top = switch["strips"][1]
    draw.rect(cell, "Metal1", clamp["gates"][0][0], 8.2, top + 0.08, 8.46)
    for x in (replica["strips"][0], replica["strips"][2]):
        draw.rect(cell, "Metal1", x - 0.08, 8.0, x + 0.08, 8.46)
    draw.rect(cell, "Metal1", top - 0.08, 4.0, top + 0.08, 8.46)

    # follower: supply on the outer strips, IN alone on the middle one
    drop(cell, clamp, clamp["strips"][0], VDD_Y)
    drop(cell, clamp, clamp["strips"][2], VDD_Y)
    drop(cell, clamp, clamp["strips"][1], IN_Y)
    draw.wire(cell, "Metal2", -2.65, IN_Y, clamp["strips"][1], IN_Y, 0.3)

    # replica and twin sources down to their lift buses
    drop(cell, replica, replica["strips"][1], LIFT_Y)
    drop(cell, twin, twin["strips"][0], TWIN_LIFT_Y)
    drop(cell, twin, twin["strips"][2], TWIN_LIFT_Y)

    # twin drains to the switch across the fingers
    for x in (twin["strips"][1], twin["strips"][3], switch["strips"][0]):
        strip_via(cell, x, 3.0)
    draw.wire(cell, "Metal2", twin["strips"][1], 3.0, switch["strips"][0], 3.0, 0.3)

    # en_n from the inverter to the switch gate
    bus = draw.gate_bus(cell, switch, [0], -1)
    draw.rect(cell, "Metal1", bus.left, -0.46, 23.55, -0.2)
    bus_via(cell, 23.4, -0.33)
    draw.wire(cell, "Metal2", 23.4, -0.33, inverter_p["strips"][0], -0.33, 0.3)
    for x, y in ((inverter_n["strips"][1], 1.5), (inverter_p["strips"][0], 1.0)):
        strip_via(cell, x, y)
        draw.wire(cell, "Metal2", x, -0.33, x, y, 0.3)

    # EN across both inverter gates, out on Metal2
    draw.gate_bus(cell, inverter_n, [0], 1)
    draw.gate_bus(cell, inverter_p, [0], 1)
    draw.rect(cell, "Metal1", inverter_n["gates"][0][0], 2.2, inverter_p["gates"][0][1], 2.46)
    bus_via(cell, 28.0, 2.33)
    draw.wire(cell, "Metal2", 28.0, 2.33, EAST - 0.15, 2.33, 0.3)

    # inverter rails, the pmos well tied beside it
    drop(cell, inverter_n, inverter_n["strips"][0], VSS_Y)
    drop(cell, inverter_p, inverter_p["strips"][1], VDD_Y)
    draw.tap(cell, "ntap1", 31.6, 0.0, 2.0)
    draw.rect(cell, "Metal1", inverter_p["strips"][1] - 0.08, 0.3, 31.8, 0.7)
    draw.rect(cell, "NWell", 28.8, -0.8, 33.3, 2.8)
    return {"lift": [replica["strips"][1]], "twin_lift": [twin["strips"][0], twin["strips"][2]],
            "VDD": [clamp["strips"][0]]}


def substrate(cell):
    # ties west of the follower and between the switch and the inverter
    draw.tap(cell, "ptap1", -2.2, 0.0, 8.0)
    draw.rect(cell, "Metal1", SPINE_X - 0.3, VSS_Y - 0.2, SPINE_X + 0.3, 10.0)
    draw.via(cell, "Metal1", "Metal2", SPINE_X, VSS_Y)
    draw.tap(cell, "ptap1", 23.8, 0.0, 4.0)
    draw.rect(cell, "Metal1", 24.15, VSS_Y - 0.2, 24.45, 0.5)
    draw.via(cell, "Metal1", "Metal2", 24.3, VSS_Y)


def lift_units(cell):
    ends = {}
    for index, nets in enumerate(UNITS):
        x = UNIT_X + index * UNIT_PITCH
        draw.place(cell, "rppd", {"w": "0.5u", "l": "24u", "b": "9"}, x, UNIT_Y, rotation=2)
        for net, end in zip(nets, [(x - 6.37, UNIT_Y + 0.33), (x - 0.25, UNIT_Y + 0.28)]):
            ends.setdefault(net, []).append(end)

    # series joints: neighbours on Metal1, the string around the replica's unit on Metal2
    for net in ("twin_mid1", "twin_mid3"):
        (x1, y1), (x2, y2) = sorted(ends[net])
        draw.rect(cell, "Metal1", x1, y1 - 0.15, x2, y1 + 0.15)
    (x1, y1), (x2, y2) = sorted(ends["twin_mid2"])
    for x, y in ((x1, y1), (x2, y2)):
        draw.via(cell, "Metal1", "Metal2", x, y)
    draw.rect(cell, "Metal2", x1, y1 - 0.15, x2, y1 + 0.15)

    # other ends up to their buses
    for net, height in BUSES.items():
        for x, y in ends[net]:
            draw.rect(cell, "Metal1", x - 0.15, y, x + 0.15, height)
            draw.via(cell, "Metal1", "Metal2", x, height)
    return ends


def bypass(cell):
    draw.place(cell, "cmim", {"w": "30u", "l": "30u"}, CAP_X, CAP_Y)

    # top plate down to the ibcl gate bus between the replica and the twin
    draw.via(cell, "Metal1", "Metal5", IBCL_X, 8.33)
    draw.rect(cell, "Metal5", IBCL_X - 0.5, 8.13, IBCL_X + 0.5, 9.5)
    draw.cut(cell, "TopVia1", IBCL_X, 9.0, 0.42)
    draw.rect(cell, "TopMetal1", IBCL_X - 1.0, 8.3, IBCL_X + 1.0, CAP_Y + 1.0)
    draw.wire(cell, "Metal2", IBCL_X, 8.33, EAST - 0.15, 8.33, 0.3)

    # bottom plate on a tab down to the ground spine, clear of the MIM
    draw.rect(cell, "Metal5", SPINE_X - 0.3, 9.5, SPINE_X + 0.3, CAP_Y)
    draw.via(cell, "Metal1", "Metal5", SPINE_X, 9.8)


def draw_clamp(cell, labels=True):
    drops = devices(cell)
    substrate(cell)
    ends = lift_units(cell)
    bypass(cell)

    # buses under the device row
    draw.wire(cell, "Metal2", drops["VDD"][0], VDD_Y, EAST - 0.2, VDD_Y, 0.4)
    draw.wire(cell, "Metal2", SPINE_X, VSS_Y, EAST - 0.2, VSS_Y, 0.4)
    for net, height in (("lift", LIFT_Y), ("twin_lift", TWIN_LIFT_Y)):
        xs = [x for x, y in ends[net]] + drops[net]
        draw.wire(cell, "Metal2", min(xs), height, max(xs), height, 0.3)

    # thick oxide over every device and tap
    draw.cover(cell, "ThickGateOx", "Activ", 0.7)

    # ports at the edges, IN alone on the west
    ports = {"IN": ("Metal2", draw.rect(cell, "Metal2", -2.8, IN_Y - 0.15, -2.3, IN_Y + 0.15))}
    for name, y, width in (("IBCL", 8.33, 0.3), ("EN", 2.33, 0.3), ("VDD", VDD_Y, 0.4), ("VSS", VSS_Y, 0.4)):
        ports[name] = ("Metal2", draw.rect(cell, "Metal2", EAST - 0.5, y - width / 2, EAST, y + width / 2))
    if labels:
        draw.labels(cell, ports)
    return ports


if __name__ == "__main__":
    draw.build("crail_clamp", draw_clamp)
