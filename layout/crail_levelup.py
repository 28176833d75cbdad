import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# rows, bottom up
TAP_Y = 0.0
NMOS_TOP = 4.6
PMOS_Y = 8.0
RAIL_Y = 12.0
START_Y = 13.8

# channel tracks between the nmos and pmos rows
N_BUS = NMOS_TOP + 0.33
P_BUS = PMOS_Y - 0.33
LATCH = 6.9
LATCH_BAR = 5.6
DRIVE = 6.4

# core side
LV_NMOS_Y = 3.5
LV_PMOS_Y = 5.0
LV_PAD = 4.5
LV_TAP_Y = 6.8
THIN_EDGE = 5.5


def bus_via(cell, x, y, upper="Metal2"):
    # onto a 0.26 um gate bus, which is its own Metal1 pad
    draw.cut(cell, "Via1", x, y, 0.19)
    draw.cut(cell, "Metal2", x, y, 0.4)
    if upper != "Metal2":
        draw.via(cell, "Metal2", upper, x, y)


def drain(cell, dev, index, y1, y2):
    # a drain strip on Metal1 and Metal2 over the device, then Metal2 alone from y1 to y2
    x = dev["strips"][index]
    draw.strip(cell, x, dev["y0"], dev["y1"])
    draw.wire(cell, "Metal2", x, min(y1, dev["y0"]), x, max(y2, dev["y0"]), 0.3)
    return x


def inverter(cell, x, gate_from):
    # thin nmos and pmos on one gate, contacted in the gap to the left of the source strips
    nmos = draw.mos(cell, "nmos", 0.5, 0.13, 1, x, LV_NMOS_Y)
    pmos = draw.mos(cell, "pmos", 1.0, 0.25, 1, x, LV_PMOS_Y)
    draw.rect(cell, "GatPoly", x + 0.34, nmos["y1"], x + 0.47, pmos["y0"])
    draw.rect(cell, "GatPoly", x - 0.25, LV_PAD - 0.15, x + 0.47, LV_PAD + 0.15)
    draw.cut(cell, "Cont", x - 0.1, LV_PAD, 0.16)
    draw.rect(cell, "Metal1", gate_from, LV_PAD - 0.13, x + 0.03, LV_PAD + 0.13)

    draw.strip_to(cell, nmos, nmos["strips"][0], TAP_Y + 0.5)
    draw.strip_to(cell, pmos, pmos["strips"][0], LV_TAP_Y + 0.5)
    draw.rect(cell, "Metal1", nmos["strips"][1] - 0.08, nmos["y1"] - 0.1, pmos["strips"][1] + 0.08, pmos["y0"] + 0.1)
    return nmos["strips"][1] - 0.08


def core_side(cell):
    draw.tap(cell, "ptap1", 0.0, TAP_Y, 3.6, vertical=False)
    draw.tap(cell, "ntap1", 0.3, LV_TAP_Y, 3.3, vertical=False)
    # the vddd well stays 5 um clear of the vdd well, because each ntap1 brings its own nBuLay
    # (NBL.c and NBL.d between different nets)
    draw.rect(cell, "NWell", 0.06, LV_PMOS_Y - 0.31, 3.84, LV_TAP_Y + 1.24)

    in_bar = inverter(cell, 0.5, -0.3)
    in_buf = inverter(cell, 2.5, in_bar)
    ports = {"IN": ("Metal1", draw.rect(cell, "Metal1", -0.3, LV_PAD - 0.13, 0.1, LV_PAD + 0.13))}

    # in_buf on Metal1 at the pull-down bus height, in_bar on Metal3
    draw.rect(cell, "Metal1", in_buf, N_BUS - 0.13, 12.4, N_BUS + 0.13)
    draw.via(cell, "Metal1", "Metal3", 1.8, LV_PAD)
    draw.wire(cell, "Metal3", 1.8, LV_PAD, 16.95, LV_PAD, 0.3)
    draw.wire(cell, "Metal3", 16.95, LV_PAD, 16.95, N_BUS, 0.4)

    # vddd up the west side to the start device's gate
    ports["VDDD"] = ("Metal1", draw.rect(cell, "Metal1", 0.45, LV_TAP_Y + 0.3, 0.75, START_Y + 0.76))
    draw.rect(cell, "Metal1", 0.45, START_Y + 0.5, 13.2, START_Y + 0.76)
    return ports


def pull_downs(cell):
    ports = {}
    down = draw.mos(cell, "nmosHV", 6, 0.45, 2, 12.0, NMOS_TOP - 3)
    down_bar = draw.mos(cell, "nmosHV", 6, 0.45, 2, 16.8, NMOS_TOP - 3)
    hold = draw.mos(cell, "nmosHV", 0.3, 0.6, 1, 20.0, NMOS_TOP - 0.3)
    driven = draw.mos(cell, "nmosHV", 2, 0.6, 1, 22.5, NMOS_TOP - 2)
    outn = draw.mos(cell, "nmosHV", 3, 0.6, 1, 25.0, NMOS_TOP - 3)
    draw.tap(cell, "ptap1", 6.0, TAP_Y, 22.5, vertical=False)
    draw.rect(cell, "Metal1", 3.3, TAP_Y + 0.3, 6.3, TAP_Y + 0.7)
    ports["VSS"] = ("Metal1", draw.rect(cell, "Metal1", 7.0, TAP_Y + 0.2, 8.0, TAP_Y + 0.8))

    for dev, sources in [(down, (0, 2)), (down_bar, (0, 2)), (hold, (1,)), (driven, (0,)), (outn, (0,))]:
        for index in sources:
            draw.strip_to(cell, dev, dev["strips"][index], TAP_Y + 0.5)

    draw.gate_bus(cell, down, [0, 1], 1)
    bus = draw.gate_bus(cell, down_bar, [0, 1], 1)
    draw.rect(cell, "Metal1", 16.75, bus.bottom, bus.right, bus.top)
    bus_via(cell, 16.95, N_BUS, "Metal3")
    bus = draw.gate_bus(cell, hold, [0], 1)
    draw.rect(cell, "Metal1", bus.left, bus.bottom, 22.0, bus.top)
    draw.gate_bus(cell, driven, [0], 1)
    bus = draw.gate_bus(cell, outn, [0], 1)
    draw.rect(cell, "Metal1", 24.27, bus.bottom, bus.right, bus.top)

    # drains up the channel
    drain(cell, down, 1, down["y0"], START_Y + 0.3)
    drain(cell, down_bar, 1, down_bar["y0"], PMOS_Y + 0.3)
    drain(cell, hold, 0, hold["y0"], LATCH)
    drain(cell, driven, 1, driven["y0"], PMOS_Y + 0.3)
    out = drain(cell, outn, 1, outn["y0"], PMOS_Y + 3)
    ports["OUT"] = ("Metal2", draw.rect(cell, "Metal2", out - 0.15, LATCH - 0.5, out + 0.15, LATCH + 0.5))
    return ports


def pull_ups(cell):
    ports = {}
    up = draw.mos(cell, "pmosHV", 0.3, 3, 1, 9.45, PMOS_Y)
    up_bar = draw.mos(cell, "pmosHV", 0.3, 3, 1, 14.25, PMOS_Y)
    drivep = draw.mos(cell, "pmosHV", 0.3, 1, 1, 22.1, PMOS_Y)
    outp = draw.mos(cell, "pmosHV", 6, 0.5, 2, 25.1, PMOS_Y)
    diode = draw.mos(cell, "pmosHV", 0.3, 20, 1, 72.83, PMOS_Y)
    start_cap = draw.mos(cell, "pmosHV", 2, 2, 1, 18.6, PMOS_Y)
    start = draw.mos(cell, "pmosHV", 0.3, 80, 1, 12.83, START_Y)
    draw.tap(cell, "ntap1", 9.45, RAIL_Y, 84.06, vertical=False)
    draw.rect(cell, "NWell", 8.83, PMOS_Y - 0.62, 94.13, START_Y + 0.92)
    ports["VDD"] = ("Metal1", draw.rect(cell, "Metal1", 30.0, RAIL_Y + 0.2, 31.0, RAIL_Y + 0.8))

    for dev, sources in [(up, (0,)), (up_bar, (0,)), (drivep, (0,)), (outp, (0, 2)), (diode, (0,)), (start_cap, (0, 1))]:
        for index in sources:
            draw.strip_to(cell, dev, dev["strips"][index], RAIL_Y + 0.5)
    for dev in (up, up_bar, drivep, outp):
        draw.strip(cell, dev["strips"][1], dev["y0"], dev["y1"])

    # cross-coupled gates onto the latch tracks
    draw.gate_bus(cell, up, [0], -1)
    bus_via(cell, 12.2, P_BUS)
    draw.wire(cell, "Metal2", 12.2, P_BUS, 12.2, LATCH, 0.3)
    draw.via(cell, "Metal2", "Metal3", 12.2, LATCH)
    draw.gate_bus(cell, up_bar, [0], -1)
    bus_via(cell, 15.5, P_BUS)
    draw.wire(cell, "Metal2", 15.5, P_BUS, 15.5, LATCH_BAR, 0.3)
    draw.via(cell, "Metal2", "Metal3", 15.5, LATCH_BAR)
    draw.gate_bus(cell, drivep, [0], -1)
    bus = draw.gate_bus(cell, outp, [0, 1], -1)
    draw.rect(cell, "Metal1", 24.27, bus.bottom, bus.right, bus.top)

    # power-up bias gate, onto the latch_bar riser
    bus = draw.gate_bus(cell, start_cap, [0], -1)
    draw.rect(cell, "Metal1", bus.right, bus.bottom, 21.95, bus.top)
    bus_via(cell, 21.75, P_BUS)

    # start stack: the diode's gate and drain, then up to the start device's source
    bus = draw.gate_bus(cell, diode, [0], -1)
    corner = diode["strips"][1]
    draw.rect(cell, "Metal1", bus.left, bus.bottom, corner + 0.08, bus.top)
    draw.strip_to(cell, diode, corner, P_BUS)
    draw.strip(cell, corner, diode["y0"], diode["y1"])
    draw.strip(cell, start["strips"][1], start["y0"], start["y1"])
    draw.wire(cell, "Metal2", corner, diode["y0"], corner, start["y1"], 0.3)
    draw.strip(cell, start["strips"][0], start["y0"], start["y1"])
    draw.gate_bus(cell, start, [0], 1)
    return ports


def latch_tracks(cell):
    # latch on its Metal3 track, to the hold drain and the first driver's gates
    draw.wire(cell, "Metal3", 12.2, LATCH, 22.95, LATCH, 0.3)
    for x in (17.78, 20.15):
        draw.via(cell, "Metal2", "Metal3", x, LATCH)
    draw.rect(cell, "Metal1", 22.82, N_BUS - 0.13, 23.08, P_BUS + 0.13)
    draw.via(cell, "Metal1", "Metal3", 22.95, LATCH)

    # latch_bar on its track, to the hold gate and the power-up bias gate
    draw.wire(cell, "Metal3", 12.98, LATCH_BAR, 21.75, LATCH_BAR, 0.3)
    draw.via(cell, "Metal2", "Metal3", 12.98, LATCH_BAR)
    bus_via(cell, 21.75, N_BUS)
    draw.wire(cell, "Metal2", 21.75, N_BUS, 21.75, P_BUS, 0.3)
    draw.via(cell, "Metal2", "Metal3", 21.75, LATCH_BAR)

    # drive, from the drains across to the output stage's gates
    draw.rect(cell, "Metal1", 24.27, N_BUS - 0.13, 24.53, P_BUS + 0.13)
    draw.wire(cell, "Metal2", 23.63, DRIVE, 24.4, DRIVE, 0.3)
    draw.via(cell, "Metal1", "Metal2", 24.4, DRIVE)


def draw_levelup(cell):
    ports = core_side(cell)
    ports.update(pull_downs(cell))
    ports.update(pull_ups(cell))
    latch_tracks(cell)

    # thick oxide over the hv devices only, clear of the thin inverters
    draw.rect(cell, "ThickGateOx", THIN_EDGE, TAP_Y - 0.5, 94.5, START_Y + 1.2)

    draw.labels(cell, ports)
    return ports


if __name__ == "__main__":
    draw.build("crail_levelup", draw_levelup)
