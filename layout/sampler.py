#!/usr/bin/env python3
"""Draw the sampling array of spice/sampler.spice for IHP SG13G2 with gdstk.

usage: sampler.py OUTPUT.gds
"""

import datetime
import sys
from pathlib import Path

import gdstk

GRID = 0.005

# layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN = 2

# unit capacitor, as the kit's cmim cell draws a 25.77 um square
UNIT = 25.77
PLATE_MARGIN = 0.6
VMIM_SIZE = 0.42
VMIM_PITCH = 1.26
VMIM_FIRST = 0.705
VMIM_COUNT = 20
TOP_PLATE = (0.285, 25.485)

# array pitch: columns leave room for the top plate tabs and their via stacks; rows leave
# 0.63 um between the 26.97 um Metal5 plates, above the 0.6 um that the kit asks beside a line
# wider than 10 um over a run of more than 10 um (M5.f)
PITCH_X = 29.5
PITCH_Y = 27.6
ROWS = 7
COLUMNS = 15
ARRAY_Y = 42.0

# top plate tab and the stack down to Metal4 in the gap right of each unit
TAB_Y = 12.885
TAB_X = (25.0, 27.88)
TAB_HALF = 1.0
STACK_X = 27.25

# column tracks in Metal4 under each unit column
TRACK_X = 10.0
TRACK_PITCH = 6.0
WIRE = 0.4

# switch row
SWITCH_X = 94.0
SWITCH_PITCH = 8.0
FINGERS = 4
FINGER_W = 10.0
FINGER_PITCH = 0.51
GATE_L = 0.13
ACTIV_W = 2.34
DRAIN_STRAP_Y = 2.0
SOURCE_STRAP_Y = 8.0
DRAIN_RISER_DX = -2.1
SOURCE_RISER_DX = 4.4
GATE_RISER_DX = 1.17
TAP_STACK_DX = 3.2
GATE_STRAP = (-0.60, -0.30)
NTAP_Y = -1.95
PTAP_Y = -12.0

# channel above the switch row, bottom to top: neighbouring tracks of two channels carry the
# same side, so their coupling is common mode
CHANNEL_A = ["iph", None, "dref"] + [f"{side}{k}" for k in range(8)
                                     for side in ("rs" if k % 2 == 0 else "sr")]
CHANNEL_A_Y = 12.0
CHANNEL_A_PITCH = 1.5
# channel below the switch row, top to bottom
CHANNEL_B = [f"sw_b{k}" for k in range(8)]
CHANNEL_B_Y = -3.5
CHANNEL_B_PITCH = 1.0

PORTS = (["vss", "iph", "vreset"] + [f"sw_b{k}" for k in range(8)]
         + [f"s{k}" for k in range(8)] + [f"r{k}" for k in range(8)])


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y, port=True):
    datatype = PIN if port else layer[1]
    if port:
        rect(cell, (layer[0], PIN), x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=datatype))


def via(cell, cut, x, y, size, lower=None, upper=None, pad=0.4):
    square(cell, cut, x, y, size)
    for metal in (lower, upper):
        if metal is not None:
            square(cell, metal, x, y, pad)


# unit capacitor cell

def unit_cell():
    cell = gdstk.Cell("cmim_unit")
    rect(cell, MIM, 0, 0, UNIT, UNIT)
    rect(cell, METAL5, -PLATE_MARGIN, -PLATE_MARGIN, UNIT + PLATE_MARGIN, UNIT + PLATE_MARGIN)
    rect(cell, TOPMETAL1, TOP_PLATE[0], TOP_PLATE[0], TOP_PLATE[1], TOP_PLATE[1])
    for i in range(VMIM_COUNT):
        for j in range(VMIM_COUNT):
            x = VMIM_FIRST + i * VMIM_PITCH
            y = VMIM_FIRST + j * VMIM_PITCH
            rect(cell, VMIM, x, y, x + VMIM_SIZE, y + VMIM_SIZE)

    # tab out of the plate and TopVia1 onto a Metal5 pad in the gap
    rect(cell, TOPMETAL1, TAB_X[0], TAB_Y - TAB_HALF, TAB_X[1], TAB_Y + TAB_HALF)
    square(cell, TOPVIA1, STACK_X, TAB_Y, 0.42)
    square(cell, METAL5, STACK_X, TAB_Y, 0.62)
    return cell


# switch cell, the kit's pmos w=40u l=0.13u ng=4 with a gate strap below

def switch_cell():
    cell = gdstk.Cell("pmos_switch")
    rect(cell, ACTIV, 0, 0, ACTIV_W, FINGER_W)
    rect(cell, PSD, -0.18, -0.3, ACTIV_W + 0.18, FINGER_W + 0.3)
    for finger in range(FINGERS):
        x = 0.34 + finger * FINGER_PITCH
        rect(cell, GATPOLY, x, GATE_STRAP[0], x + GATE_L, FINGER_W + 0.18)
    rect(cell, GATPOLY, 0.34, GATE_STRAP[0], 0.34 + 3 * FINGER_PITCH + GATE_L, GATE_STRAP[1])
    gate_y = (GATE_STRAP[0] + GATE_STRAP[1]) / 2
    for x in (0.41, 0.87, 1.33, 1.77):
        rect(cell, CONT, x, gate_y - 0.08, x + 0.16, gate_y + 0.08)
    rect(cell, METAL1, 0.34, gate_y - 0.13, 0.34 + 3 * FINGER_PITCH + GATE_L, gate_y + 0.13)

    # source and drain stripes, contacts at the pitch of the kit's cell
    for stripe in range(FINGERS + 1):
        x = 0.07 + stripe * FINGER_PITCH
        rect(cell, METAL1, x, 0, x + 0.16, FINGER_W)
        y = 0.175
        while y + 0.16 <= FINGER_W - 0.07 + 1e-9:
            rect(cell, CONT, x, y, x + 0.16, y + 0.16)
            y += 0.345
    return cell


def stripe_x(origin, stripe):
    return origin + 0.15 + stripe * FINGER_PITCH


# placement of the hold units
#
# Inner units are (row, column) with row 0..4 and column 0..12, and every net's units lie in
# pairs mirrored through the centre unit, which is the diode dummy. A channel's signal and
# reference units alternate up its columns, and across the rows a unit faces the same side of
# the next channel, so that coupling between channels stays common mode.
def unit_nets():
    nets = {}
    for j in range(6):
        mirror = 12 - j
        for row, net in ((0, f"s{j}"), (1, f"r{j}"), (2, f"s{j}"), (3, f"r{j}")):
            nets[(row, j)] = net
        for row, net in ((1, f"r{j}"), (2, f"s{j}"), (3, f"r{j}"), (4, f"s{j}")):
            nets[(row, mirror)] = net
    # left over pairs and the centre column carry channels 6 and 7
    spare = {0: "s7", 1: "r7", 2: "s7", 3: "r7", 4: "s6", 5: "r6"}
    for j, net in spare.items():
        nets[(4, j)] = net
        nets[(0, 12 - j)] = net
    for row, net in ((0, "s6"), (1, "r6"), (2, "dref"), (3, "r6"), (4, "s6")):
        nets[(row, 6)] = net
    return nets


def check_centroids(nets):
    groups = {}
    for (row, column), net in nets.items():
        groups.setdefault(net, []).append((row, column))
    for net, units in groups.items():
        expected = 1 if net == "dref" else 4
        if len(units) != expected:
            raise SystemExit(f"sampler.py: {net} has {len(units)} units, not {expected}")
        row = sum(u[0] for u in units) / len(units)
        column = sum(u[1] for u in units) / len(units)
        if (row, column) != (2, 6):
            raise SystemExit(f"sampler.py: the centroid of {net} is off the centre")


def unit_origin(row, column):
    return column * PITCH_X, ARRAY_Y + row * PITCH_Y


def switches():
    order = []
    for k in range(4):
        order += [(f"xreset{k}", f"s{k}"), (f"xresetref{k}", f"r{k}")]
    for k in range(8):
        order += [(f"xsample{k}", f"s{k}"), (f"xsampleref{k}", f"r{k}")]
    for k in range(4, 8):
        order += [(f"xreset{k}", f"s{k}"), (f"xresetref{k}", f"r{k}")]
    placed = []
    for slot, (name, source) in enumerate(order):
        channel = int(source[1:])
        if name.startswith("xsample"):
            drain = "dref" if "ref" in name else "iph"
            gate = f"sw_b{channel}"
        else:
            drain = "vreset"
            gate = f"sw_b{(channel - 1) % 8}"
        placed.append((SWITCH_X + slot * SWITCH_PITCH, source, drain, gate))
    return placed


def build():
    library = gdstk.Library("fiemux", unit=1e-6, precision=1e-9)
    unit = unit_cell()
    switch = switch_cell()
    top = gdstk.Cell("sampler")
    library.add(unit, switch, top)

    nets = unit_nets()
    check_centroids(nets)

    channel_a = {net: CHANNEL_A_Y + i * CHANNEL_A_PITCH for i, net in enumerate(CHANNEL_A) if net}
    channel_b = {net: CHANNEL_B_Y - i * CHANNEL_B_PITCH for i, net in enumerate(CHANNEL_B)}
    spans = {}

    def reach(net, x):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # units and the vss mesh on Metal5
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = unit_origin(row, column)
            top.add(gdstk.Reference(unit, (x, y)))
            if column < COLUMNS - 1:
                rect(top, METAL5, x + UNIT, y + 2.0, x + PITCH_X, y + 5.0)
            if row < ROWS - 1:
                rect(top, METAL5, x + 2.0, y + UNIT, x + 5.0, y + PITCH_Y)

    # top plates: dummies onto their own bottom plate, the rest down to column tracks
    tracks = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = unit_origin(row, column)
            net = nets.get((row - 1, column - 1))
            stack_x, stack_y = x + STACK_X, y + TAB_Y
            if net is None:
                rect(top, METAL5, x + UNIT, stack_y - 0.31, stack_x + 0.31, stack_y + 0.31)
                continue
            column_tracks = tracks.setdefault(column, {})
            if net not in column_tracks:
                column_tracks[net] = [x + TRACK_X + len(column_tracks) * TRACK_PITCH, stack_y]
            track = column_tracks[net]
            track[1] = max(track[1], stack_y)
            via(top, VIA4, stack_x, stack_y, 0.19, METAL4, None)
            via(top, VIA3, stack_x, stack_y, 0.19, None, METAL3)
            rect(top, METAL3, track[0] - WIRE / 2, stack_y - WIRE / 2, stack_x, stack_y + WIRE / 2)
            via(top, VIA3, track[0], stack_y, 0.19)

    for column, column_tracks in tracks.items():
        for net, (track_x, top_y) in column_tracks.items():
            bottom = channel_a[net]
            rect(top, METAL4, track_x - WIRE / 2, bottom - WIRE / 2, track_x + WIRE / 2, top_y + WIRE / 2)
            via(top, VIA3, track_x, bottom, 0.19)
            reach(net, track_x)

    # switch row
    placed = switches()
    for origin, source, drain, gate in placed:
        top.add(gdstk.Reference(switch, (origin, 0)))

        # drain stripes 1 and 3, source stripes 0, 2 and 4
        for stripe in (1, 3):
            via(top, VIA1, stripe_x(origin, stripe), DRAIN_STRAP_Y, 0.19)
            rect(top, METAL1, stripe_x(origin, stripe) - 0.105, DRAIN_STRAP_Y - 0.145,
                 stripe_x(origin, stripe) + 0.105, DRAIN_STRAP_Y + 0.145)
        for stripe in (0, 2, 4):
            via(top, VIA1, stripe_x(origin, stripe), SOURCE_STRAP_Y, 0.19)
            rect(top, METAL1, stripe_x(origin, stripe) - 0.105, SOURCE_STRAP_Y - 0.145,
                 stripe_x(origin, stripe) + 0.105, SOURCE_STRAP_Y + 0.145)
        drain_x = origin + DRAIN_RISER_DX
        source_x = origin + SOURCE_RISER_DX
        rect(top, METAL2, drain_x - WIRE / 2, DRAIN_STRAP_Y - WIRE / 2,
             stripe_x(origin, 3) + 0.1, DRAIN_STRAP_Y + WIRE / 2)
        rect(top, METAL2, stripe_x(origin, 0) - 0.1, SOURCE_STRAP_Y - WIRE / 2,
             source_x + WIRE / 2, SOURCE_STRAP_Y + WIRE / 2)

        rect(top, METAL2, source_x - WIRE / 2, SOURCE_STRAP_Y - WIRE / 2,
             source_x + WIRE / 2, channel_a[source] + WIRE / 2)
        via(top, VIA2, source_x, channel_a[source], 0.19, None, METAL3)
        reach(source, source_x)
        if drain == "vreset":
            rect(top, METAL2, drain_x - WIRE / 2, NTAP_Y - WIRE / 2, drain_x + WIRE / 2,
                 DRAIN_STRAP_Y + WIRE / 2)
            via(top, VIA2, drain_x, NTAP_Y, 0.19)
        else:
            rect(top, METAL2, drain_x - WIRE / 2, DRAIN_STRAP_Y - WIRE / 2, drain_x + WIRE / 2,
                 channel_a[drain] + WIRE / 2)
            via(top, VIA2, drain_x, channel_a[drain], 0.19, None, METAL3)
            reach(drain, drain_x)

        # gate strap down to its line below the row
        gate_x = origin + GATE_RISER_DX
        gate_y = (GATE_STRAP[0] + GATE_STRAP[1]) / 2
        via(top, VIA1, gate_x, gate_y, 0.19, None, METAL2)
        rect(top, METAL2, gate_x - WIRE / 2, channel_b[gate] - WIRE / 2, gate_x + WIRE / 2, gate_y + WIRE / 2)
        via(top, VIA2, gate_x, channel_b[gate], 0.19, None, METAL3)
        reach(gate, gate_x)

        # n-well tie to vreset beside each switch
        tap_x = origin + TAP_STACK_DX
        via(top, VIA1, tap_x, NTAP_Y, 0.19, None, METAL2)
        via(top, VIA2, tap_x, NTAP_Y, 0.19)
        via(top, VIA1, tap_x, PTAP_Y, 0.19, None, METAL2)
        via(top, VIA2, tap_x, PTAP_Y, 0.19)

    row_left = placed[0][0] + DRAIN_RISER_DX - 1.0
    row_right = placed[-1][0] + SOURCE_RISER_DX + 1.0
    rect(top, NWELL, row_left, NTAP_Y - 0.65, row_right, FINGER_W + 0.5)

    # n-well tie stripe under vreset, substrate tie stripe under vss
    for tap_y, implant in ((NTAP_Y, None), (PTAP_Y, PSD)):
        rect(top, ACTIV, row_left + 0.4, tap_y - 0.25, row_right - 0.4, tap_y + 0.25)
        if implant:
            rect(top, implant, row_left + 0.3, tap_y - 0.35, row_right - 0.3, tap_y + 0.35)
        rect(top, METAL1, row_left + 0.4, tap_y - 0.15, row_right - 0.4, tap_y + 0.15)
        x = row_left + 0.6
        while x + 0.16 <= row_right - 0.6:
            rect(top, CONT, x, tap_y - 0.08, x + 0.16, tap_y + 0.08)
            x += 1.0
    rect(top, METAL3, row_left, NTAP_Y - WIRE / 2, row_right, NTAP_Y + WIRE / 2)

    # vss from the substrate ties up to the bottom plates at the lower left corner
    vss_x = 5.0
    rect(top, METAL3, vss_x - WIRE / 2, PTAP_Y - WIRE / 2, row_right, PTAP_Y + WIRE / 2)
    via(top, VIA3, vss_x, PTAP_Y, 0.19, None, METAL4)
    corner_y = ARRAY_Y + TAB_Y - 4.0
    rect(top, METAL4, vss_x - WIRE / 2, PTAP_Y - WIRE / 2, vss_x + WIRE / 2, corner_y + WIRE / 2)
    via(top, VIA4, vss_x, corner_y, 0.19)

    # channel tracks
    for net, y in list(channel_a.items()) + list(channel_b.items()):
        low, high = spans[net]
        rect(top, METAL3, low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)

    # labels
    for net, y in channel_a.items():
        label(top, METAL3, net, spans[net][0], y, port=net != "dref")
    for net, y in channel_b.items():
        label(top, METAL3, net, spans[net][0], y)
    label(top, METAL3, "vreset", row_left + 0.5, NTAP_Y)
    label(top, METAL3, "vss", vss_x + 1.0, PTAP_Y)

    missing = [port for port in PORTS if not any(l.text == port for l in top.labels)]
    if missing:
        raise SystemExit(f"sampler.py: ports without a label: {' '.join(missing)}")
    return library


def main(argv):
    if len(argv) != 2 or not argv[1].endswith(".gds"):
        raise SystemExit("usage: sampler.py OUTPUT.gds")
    output = Path(argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    library = build()
    # a fixed time stamp, so that a rebuild gives the same file
    library.write_gds(str(output), timestamp=datetime.datetime(2000, 1, 1))
    top = library.top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"sampler: {x1 - x0:.2f} um by {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2")


if __name__ == "__main__":
    main(sys.argv)
