import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# kind, l, w, (strip 0, gate, strip 1)
NMOS = [
    ("nmosHV", 0.6, 1, ("testen_n", "TESTEN", "VSS")),
    ("nmosHV", 0.6, 1, ("T", "testen_n", "VSS")),
    ("nmosHV", 0.6, 2, ("T", "TESTEN", "VTEST")),
]
PMOS = [
    ("pmosHV", 0.5, 2, ("testen_n", "TESTEN", "VDD")),
    ("pmosHV", 0.5, 4, ("T", "testen_n", "VTEST")),
]
TRACKS = {"T": -4.0, "testen_n": -4.8, "TESTEN": -5.6, "VTEST": -6.4}
PITCH = 3.0


def switches(cell, x, y):
    # one finger each, every terminal on a Metal3 riser down to the Metal2 track of its net
    ground = (y + 2.95, y + 3.95)
    supply = (y - 2.2, y - 1.2)
    spots = {}
    position = x
    for kind, length, width, (first, gate, second) in NMOS + PMOS:
        if kind == "pmosHV" and position < x + len(NMOS) * PITCH + 2.5:
            position = x + len(NMOS) * PITCH + 2.5
        dev = draw.mos(cell, kind, width, length, 1, position, y)
        bus = draw.gate_bus(cell, dev, [0], -1 if kind == "nmosHV" else 1)
        centre = bus.center().y
        draw.rect(cell, "Metal1", position - 1.1, bus.bottom, bus.right, bus.top)
        draw.via(cell, "Metal1", "Metal3", position - 0.9, centre)
        spots.setdefault(gate, []).append((position - 0.9, centre))
        rail = ground if kind == "nmosHV" else supply
        for x_strip, net in zip(dev["strips"], (first, second)):
            if net in ("VSS", "VDD"):
                draw.rect(cell, "Metal1", x_strip - 0.08, min(rail[0], y), x_strip + 0.08, max(rail[1], y + width))
            else:
                draw.via(cell, "Metal1", "Metal3", x_strip, y + width / 2)
                spots.setdefault(net, []).append((x_strip, y + width / 2))
        position += PITCH
    east = position - PITCH + 2.0

    # taps, the pmos well 2 um clear of the nmos
    well_x = x + len(NMOS) * PITCH + 1.5
    draw.tap(cell, "ptap1", x - 1.5, ground[0], well_x - x - 0.5, vertical=False)
    draw.tap(cell, "ntap1", well_x + 0.5, supply[0], east - well_x - 0.5, vertical=False)
    draw.rect(cell, "NWell", well_x - 0.3, supply[0] - 0.8, east + 0.8, y + 4 + 1.1)
    return spots, ground, supply, east


def draw_inject(cell, labels=True):
    x, y = 0.0, -13.0
    spots, ground, supply, east = switches(cell, x, y)

    # test unit, drawn and strapped as a bank unit, top plate (IN) strapped up
    unit_x = x - 13.0
    draw.place(cell, "cmim", {"w": "10u", "l": "10u"}, unit_x, 0)
    strap_x = unit_x + 5.75
    draw.rect(cell, "TopMetal1", strap_x - 1.0, 9.5, strap_x + 1.0, 12.4)
    draw.cut(cell, "TopVia1", strap_x, 11.7, 0.42)
    draw.rect(cell, "Metal5", strap_x - 0.5, 11.2, strap_x + 0.5, 12.2)
    draw.cut(cell, "Via4", strap_x, 11.7, 0.19)
    ports = {"IN": ("Metal4", draw.rect(cell, "Metal4", strap_x - 0.5, 11.2, strap_x + 0.5, 12.2))}

    # bottom plate (T) down to the switches' track west of them
    riser_x = x - 1.6
    draw.rect(cell, "Metal5", unit_x + 9.0, -2.0, riser_x + 0.5, -0.3)
    draw.via(cell, "Metal3", "Metal5", riser_x, -1.5)
    spots["T"].append((riser_x, -1.5))

    # tracks south of the switches
    for net, height in TRACKS.items():
        track_y = y + TRACKS[net] + 1.0
        xs = [spot[0] for spot in spots[net]]
        track = draw.rect(cell, "Metal2", min(xs) - 0.2, track_y - 0.15, max(xs) + 0.2, track_y + 0.15)
        for spot_x, spot_y in spots[net]:
            draw.wire(cell, "Metal3", spot_x, spot_y, spot_x, track_y, 0.3)
            draw.via(cell, "Metal2", "Metal3", spot_x, track_y)
        if net in ("TESTEN", "VTEST"):
            ports[net] = ("Metal2", track)

    ports["VSS"] = ("Metal1", draw.rect(cell, "Metal1", x - 1.4, ground[0] + 0.1, x - 0.6, ground[1] - 0.1))
    ports["VDD"] = ("Metal1", draw.rect(cell, "Metal1", east - 1.3, supply[0] + 0.1, east - 0.5, supply[1] - 0.1))
    draw.cover(cell, "ThickGateOx", "Activ", 0.7)
    if labels:
        draw.labels(cell, ports)
    return ports


if __name__ == "__main__":
    draw.build("crail_inject", draw_inject)
