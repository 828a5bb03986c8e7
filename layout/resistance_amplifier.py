import os

import pya

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
          "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["v1", "v2", "v3", "v4", "tv1"]
PITCH = 6.7  # capacitor unit pitch, the least that TopMetal1 spacing allows


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, points, width=0.3):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, low, high, pad=0.38, ends=True):
        """Cuts from metal low to metal high, with landing pads on every metal between (and on the ends, unless ends is
        False, where a wire already covers them)."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            cut = 0.42 if CUTS[level] == "tv1" else 0.19
            self.box(CUTS[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        for level in range(first, last + 1):
            if not ends and level in (first, last):
                continue
            size = 1.64 if METALS[level] == "tm1" else 0.62 if METALS[level] == "m5" and last == 5 else pad
            self.box(METALS[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, x, y))

    def place(self, child, x, y, mirror=False):
        turn = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(child.cell_index(), turn))

    def pcell(self, name, x, y, mirror=False, **params):
        child = self.layout.create_cell(name, "SG13_dev", {key: value if isinstance(value, str) else f"{value:g}u" for key, value in params.items()})
        self.place(child, x, y, mirror)
        return child

    def mos(self, kind, w, l, x, y, gate="top", mirror=False):
        """An sg13_hv device with its active area's lower left corner at (x, y) and its gate contacted above, below or
        not at all. Returns the Metal1 pins: the left and right diffusion strips as (x, bottom, top) and the gate pad.
        Under 0.3 um the kit draws a narrow channel between 0.3 um contact pads, and the gate moves 0.03 um right."""
        narrow = w < 0.3
        poly = 0.37 if narrow else 0.34
        height = max(w, 0.3)
        width = l + 2 * poly
        self.pcell("nmosHV" if kind == "n" else "pmosHV", x + width if mirror else x, y, mirror, w=w, l=l, ng="1")
        gate_x = x + poly + l / 2
        if gate in ("top", "none"):
            edge, out = y + height, 1
        else:
            edge, out = y, -1
        pins = {"left": (x + 0.15, y, y + height), "right": (x + l + 2 * poly - 0.15, y, y + height),
                "gate": (gate_x, edge + out * 0.44)}
        if narrow:
            # The kit stops the pads' Metal1 0.02 um short of their edges. Filled in, leads meet them as on wider devices.
            for strip, _, _ in (pins["left"], pins["right"]):
                self.box("m1", strip - 0.08, y, strip + 0.08, y + height)
        if gate == "none":
            return pins
        self.box("poly", x + poly, edge, x + poly + l, edge + out * 0.68)
        self.box("poly", gate_x - 0.15, edge + out * 0.25, gate_x + 0.15, edge + out * 0.68)
        self.box("cont", gate_x - 0.08, edge + out * 0.36, gate_x + 0.08, edge + out * 0.52)
        self.box("m1", gate_x - 0.13, edge + out * 0.25, gate_x + 0.13, edge + out * 0.63)
        return pins

    def tap(self, kind, x1, y1, x2, y2):
        """A substrate (p) or well (n) tie of the kit's PCell over the box."""
        self.pcell("ptap1" if kind == "p" else "ntap1", x1, y1, w=x2 - x1, l=y2 - y1)

    def ring(self, kind, x1, y1, x2, y2, width=1.0):
        """A guard ring of ties whose inner edge is the box."""
        self.tap(kind, x1 - width, y1 - width, x2 + width, y1)
        self.tap(kind, x1 - width, y2, x2 + width, y2 + width)
        self.tap(kind, x1 - width, y1, x1, y2)
        self.tap(kind, x2, y1, x2 + width, y2)
        for x, y in ((x1 - width, y1 - width), (x2, y1 - width), (x1 - width, y2), (x2, y2)):
            self.box("m1", x + 0.08, y - 0.4, x + width - 0.08, y + width + 0.4)


# FRACTION COPY
# Each copy is a 9 x 7 core of 5 um units in a ring of dummies. The top unit sits in the centre with no unit on its four
# sides, so no tap plate faces its driven plate; those places hold grounded TopMetal1 and, to the west, the via that
# takes the top plate down to Metal4. Three grounded dummies next to the ring bring the core to 63 places and keep the
# centroid of the 55 tap units on the top unit.

def unit_kinds():
    kinds = {}
    for i in range(-5, 6):
        for j in range(-4, 5):
            kinds[i, j] = "ring" if abs(i) == 5 or abs(j) == 4 else "tap"
    kinds[0, 0] = "top"
    kinds[-1, 0] = "via"
    for place in [(1, 0), (0, 1), (0, -1)]:
        kinds[place] = "hole"
    for place in [(-4, 0), (4, 3), (0, -3)]:
        kinds[place] = "dummy"
    kinds[4, -4] = "exit"
    return kinds


def joined(kinds, links):
    """Whether the links join every tap unit and the exit into one net."""
    owner = {place: place for place, kind in kinds.items() if kind in ("tap", "exit")}

    def root(place):
        while owner[place] != place:
            place = owner[place]
        return place

    for a, b in links:
        owner[root(a)] = root(b)
    return len({root(place) for place in owner}) == 1


def capacitor_array(cell):
    kinds = unit_kinds()
    unit = None
    for (i, j), kind in kinds.items():
        x, y = i * PITCH, j * PITCH
        if kind == "hole":
            cell.box("m5", x - 0.6, y - 0.6, x + 5.6, y + 5.6)
            cell.box("tm1", x - 0.02, y - 0.02, x + 5.02, y + 5.02)
            cell.via(x + 2.5, y + 2.5, "m5", "tm1")
            continue
        if kind == "via":
            cell.box("m5", x - 0.6, y - 0.6, x + 3.5, y + 5.6)
            continue
        if unit is None:
            unit = cell.layout.create_cell("cmim", "SG13_dev", {"w": "5u", "l": "5u"})
        cell.place(unit, x, y)

    # TOP PLATE TO METAL4
    # The tab and via sit in the empty place west of the top unit, behind a grounded TopMetal1 plate.
    x = -PITCH
    cell.box("tm1", -1.87, 1.68, -0.02, 3.32)
    cell.box("tv1", -1.45, 2.29, -1.03, 2.71)
    cell.box("m5", -1.55, 2.19, -0.93, 2.81)
    cell.via(-1.24, 2.5, "m4", "m5")
    cell.box("tm1", x - 0.02, -0.02, -3.51, 5.02)
    cell.via(x + 1.6, 2.5, "m5", "tm1")
    cell.wire("m4", [(-1.24, 2.5), (-36.0, 2.5)])

    # RING DUMMIES
    # Each is tied down outside the array, where its plate can reach past the MIM.
    for (i, j), kind in kinds.items():
        if kind != "ring":
            continue
        x, y = i * PITCH, j * PITCH
        if abs(j) == 4:
            out = -1 if j < 0 else 1
            edge = y + (5.0 if out > 0 else 0.0)
            cell.box("m5", x + 1.9, edge, x + 3.1, edge + out * 0.8)
            cell.box("tm1", x + 1.68, edge - out * 0.1, x + 3.32, edge + out * 1.32)
            cell.box("tv1", x + 2.29, edge + out * 0.2, x + 2.71, edge + out * 0.62)
        else:
            out = -1 if i < 0 else 1
            edge = x + (5.0 if out > 0 else 0.0)
            cell.box("m5", edge, y + 1.9, edge + out * 0.8, y + 3.1)
            cell.box("tm1", edge - out * 0.1, y + 1.68, edge + out * 1.32, y + 3.32)
            cell.box("tv1", edge + out * 0.2, y + 2.29, edge + out * 0.62, y + 2.71)

    # GROUNDED DUMMIES
    cell.box("tm1", -5 * PITCH + 4.9, 1.68, -4 * PITCH + 0.1, 3.32)
    cell.box("tm1", 4 * PITCH + 4.9, 3 * PITCH + 1.68, 5 * PITCH + 0.1, 3 * PITCH + 3.32)
    cell.box("tm1", 1.68, -4 * PITCH + 4.9, 3.32, -3 * PITCH + 0.1)

    # TAP PLATES
    links = []
    for (i, j), kind in kinds.items():
        if kind not in ("tap", "exit"):
            continue
        if kinds.get((i + 1, j)) in ("tap", "exit"):
            links.append(((i, j), (i + 1, j)))
            cell.box("tm1", i * PITCH + 4.9, j * PITCH + 1.68, (i + 1) * PITCH + 0.1, j * PITCH + 3.32)
        if i in (-3, 3) and kinds.get((i, j + 1)) in ("tap", "exit"):
            links.append(((i, j), (i, j + 1)))
            cell.box("tm1", i * PITCH + 1.68, j * PITCH + 4.9, i * PITCH + 3.32, (j + 1) * PITCH + 0.1)
    links.append(((4, -3), (4, -4)))
    cell.box("tm1", 4 * PITCH + 1.68, -4 * PITCH + 4.9, 4 * PITCH + 3.32, -3 * PITCH + 0.1)
    assert joined(kinds, links)

    # BOTTOM PLATES
    # Columns are joined in the gaps between rows, beside the TopMetal1 straps, and the ring joins the columns.
    grounded = {place for place, kind in kinds.items() if kind in ("tap", "ring", "dummy", "hole", "via")}
    for (i, j) in grounded:
        x, y = i * PITCH, j * PITCH
        if (i, j + 1) in grounded:
            cell.box("m5", x - 0.3, y + 5.5, x + 1.0, y + PITCH - 0.5)
        if abs(j) == 4 and (i + 1, j) in grounded:
            cell.box("m5", x + 5.5, y - 0.3, x + PITCH - 0.5, y + 1.0)
    for i in range(-5, -1):
        cell.box("m5", i * PITCH + 5.5, 1.5, (i + 1) * PITCH - 0.5, 3.5)

    # TAP TO METAL4
    # The bottom plate of the top unit and the exit dummy, whose plates are both tap, meet on Metal4 under grounded plates.
    x_exit = 4 * PITCH + 2.5
    cell.via(5.25, 2.5, "m4", "m5")
    cell.wire("m4", [(5.25, 2.5), (x_exit, 2.5), (x_exit, -4 * PITCH - 0.4)])
    cell.via(x_exit, -4 * PITCH - 0.4, "m4", "m5")
    cell.box("m5", x_exit - 0.6, -4 * PITCH - 1.3, x_exit + 0.6, -4 * PITCH)
    cell.box("tm1", x_exit - 0.82, -4 * PITCH - 1.9, x_exit + 0.82, -4 * PITCH + 0.1)
    cell.box("tv1", x_exit - 0.21, -4 * PITCH - 1.2, x_exit + 0.21, -4 * PITCH - 0.78)
    return x_exit


def switch_cluster(cell, x0, y0):
    """The reset and output T-switches around the tap. The upper row holds ground, reset middle, tap, output middle and
    beta, then the half-size dummy on beta; the lower row the two devices that drive the middles to sense. Tap and beta
    leave upwards on Metal4 and the phases come from below, so no phase wire passes the held nodes."""
    h = 1.6
    for k in range(4):
        cell.mos("n", 0.3, 0.45, x0 + 0.83 * k, y0 + h, gate="bottom")
    dummy = cell.mos("n", 0.15, 0.45, x0 + 0.83 * 4, y0 + h, gate="bottom")
    for k in (1, 2):
        cell.mos("n", 0.3, 0.45, x0 + 0.83 * k, y0, gate="bottom")
    column = [x0 + 0.83 * c + 0.15 for c in range(5)]
    gate = [x0 + 0.83 * k + 0.565 for k in range(4)]

    # T MIDDLES
    for c in (1, 3):
        cell.box("m1", column[c] - 0.08, y0 + 0.3, column[c] + 0.08, y0 + h)

    # GATES
    # Upper row, contacted between the rows: reset, reset, drive, drive. Lower row: drive, reset.
    upper, lower = y0 + h - 0.44, y0 - 0.44
    for k in range(4):
        cell.box("v1", gate[k] - 0.095, upper - 0.095, gate[k] + 0.095, upper + 0.095)
    cell.wire("m2", [(gate[1], upper), (x0 - 0.8, upper), (x0 - 0.8, y0 - 6.0)])
    cell.wire("m2", [(gate[2], upper), (gate[3], upper), (gate[3], y0 - 2.4)])
    for k, level in ((1, -2.4), (2, -1.6)):
        cell.box("v1", gate[k] - 0.095, lower - 0.095, gate[k] + 0.095, lower + 0.095)
        cell.wire("m2", [(gate[k], lower), (gate[k], y0 + level)])
        cell.via(gate[k], y0 + level, "m2", "m3")
    cell.via(x0 - 0.8, y0 - 1.6, "m2", "m3")
    cell.via(gate[3], y0 - 2.4, "m2", "m3")
    cell.via(x0 + 4.6, y0 - 2.4, "m2", "m3")
    cell.wire("m2", [(x0 + 4.6, y0 - 2.4), (x0 + 4.6, y0 - 6.0)])
    cell.wire("m3", [(x0 - 0.8, y0 - 1.6), (gate[2], y0 - 1.6)])
    cell.wire("m3", [(gate[1], y0 - 2.4), (x0 + 4.6, y0 - 2.4)])
    drive_bar = dummy["gate"][0]
    cell.box("v1", drive_bar - 0.095, upper - 0.095, drive_bar + 0.095, upper + 0.095)
    cell.wire("m2", [(drive_bar, upper), (drive_bar, y0 - 6.0)])

    # SENSE, TAP, BETA, GROUND
    cell.box("m1", column[2] - 0.08, y0 - 3.4, column[2] + 0.08, y0)
    cell.box("m1", column[2] - 0.145, y0 - 3.5, column[2] + 0.145, y0 - 3.1)
    cell.box("v1", column[2] - 0.095, y0 - 3.395, column[2] + 0.095, y0 - 3.205)
    cell.via(column[2], y0 - 3.3, "m2", "m3")
    cell.wire("m3", [(column[2], y0 - 3.3), (x0 + 6.8, y0 - 3.3)])
    cell.via(x0 + 6.8, y0 - 3.3, "m2", "m3")
    cell.wire("m2", [(x0 + 6.8, y0 - 3.3), (x0 + 6.8, y0 - 6.0)])
    for c in (2, 4):
        cell.box("m1", column[c] - 0.08, y0 + h + 0.3, column[c] + 0.08, y0 + h + 1.2)
        cell.via(column[c], y0 + h + 1.05, "m1", "m4")
    outer = dummy["right"][0]
    cell.box("m1", outer - 0.08, y0 + h, outer + 0.08, y0 + h + 1.02)
    cell.box("m1", column[4] - 0.08, y0 + h + 0.86, outer + 0.08, y0 + h + 1.02)
    cell.box("m1", x0 - 2.5, y0 + h, column[0] + 0.08, y0 + h + 0.3)
    cell.ring("p", x0 - 2.0, y0 - 4.0, x0 + 5.4, y0 + h + 2.0)
    cell.via(x0 + 5.6, y0 - 4.5, "m1", "m2", ends=False)
    cell.wire("m2", [(x0 + 5.6, y0 - 4.5), (x0 + 5.6, y0 - 6.0)])
    cell.box("tgo", x0 - 0.5, y0 - 0.8, x0 + 4.85, y0 + h + 0.85)
    return {"tap": (column[2], y0 + h + 1.05), "beta": (column[4], y0 + h + 1.05),
            "pins": [("reset", x0 - 0.8), ("drive_bar", drive_bar), ("drive", x0 + 4.6), ("vss", x0 + 5.6),
                     ("sense", x0 + 6.8)], "bottom": y0 - 6.0}


def top_plate_driver(cell, x0, y0):
    """Three starved inverters from reset to the top plate. Returns the output and the pins, which leave downwards on
    Metal2."""
    def at(x, y):
        return x0 + x, y0 + y

    # PMOS ROW
    # Sources from the bias line on the left, inverter devices on the right, each pair joined at y = 0.
    for x, w, l in ((0.0, 5, 2), (6.0, 5, 2), (12.0, 10, 0.4)):
        cell.mos("p", w, l, *at(x, 0), gate="bottom")
        cell.box("m1", *at(x + 0.07, w), *at(x + 0.23, 11.1))
    for x, w in ((3.6, 0.3), (9.6, 0.3), (14.4, 1)):
        cell.mos("p", w, 0.4, *at(x, 0), gate="none")
    for source_drain, inverter in ((2.45, 3.83), (8.45, 9.83), (12.85, 14.63)):
        cell.box("m1", *at(source_drain, 0), *at(inverter, 0.3))
    cell.wire("m2", [at(1.34, -0.44), at(12.54, -0.44)])
    for x in (1.34, 7.34, 12.54):
        cell.box("v1", *at(x - 0.095, -0.535), *at(x + 0.095, -0.345))

    # NMOS ROW AND INPUTS
    # Each inverter's gates are one poly line, contacted halfway; the outputs are Metal1 links beside it.
    for x, w in ((3.6, 0.3), (9.6, 1), (14.4, 0.5)):
        cell.mos("n", w, 0.45, *at(x, -2.3 - w), gate="none")
        cell.box("poly", *at(x + 0.34, -2.3), *at(x + 0.74, 0))
        cell.box("poly", *at(x + 0.25, -1.93), *at(x + 0.55, -1.47))
        cell.box("cont", *at(x + 0.32, -1.78), *at(x + 0.48, -1.62))
        cell.box("m1", *at(x + 0.27, -1.89), *at(x + 0.53, -1.51))
        cell.box("m1", *at(x + 0.85, -2.3), *at(x + 1.06, 0))
        cell.box("m1", *at(x + 0.07, -4.1), *at(x + 0.23, -2.3 - w))
    cell.wire("m1", [at(4.6, -1.7), at(9.98, -1.7)])
    cell.wire("m1", [at(10.6, -1.7), at(14.78, -1.7)])
    cell.wire("m1", [at(15.4, -1.7), at(16.4, -1.7)])
    cell.via(*at(16.4, -1.7), "m1", "m4")

    # DELAY CAPACITOR
    # Placed over the first stage, so its top plate drops straight onto the delay1 wire; every femtofarad of wiring
    # on delay1 lengthens the top plate's delay by about 8 %. The kit's 1.5 um cell has a TopMetal1 plate under the
    # least width, so a wider plate is drawn over it.
    cell.pcell("cmim", *at(5.4, -2.45), w="1.5u", l="1.5u")
    cell.box("tm1", *at(5.33, -2.52), *at(9.14, -0.88))
    cell.box("tv1", *at(8.3, -1.91), *at(8.72, -1.49))
    cell.box("m5", *at(8.2, -2.01), *at(8.82, -1.39))
    cell.via(*at(8.51, -1.7), "m1", "m5", ends=False)
    cell.box("m5", *at(5.8, -4.8), *at(6.5, -3.0))
    cell.via(*at(6.15, -4.5), "m1", "m5", ends=False)

    # RAILS, WELLS AND PINS
    cell.tap("n", *at(-0.6, 11.0), *at(16.0, 12.0))
    cell.tap("p", *at(-0.6, -5.0), *at(16.0, -4.0))
    cell.box("nwell", *at(-1.3, -0.7), *at(16.7, 12.7))
    cell.box("psd", *at(-0.3, -0.45), *at(15.7, 10.45))
    cell.box("tgo", *at(-1.6, -5.3), *at(16.8, 12.8))
    pins = []
    for net, x, y in (("vdd", 0.8, 11.5), ("bias", 1.34, -0.44), ("vss", 2.4, -4.5), ("reset", 4.0, -1.7)):
        if net in ("vdd", "vss"):
            cell.via(*at(x, y), "m1", "m2", ends=False)
        if net == "reset":
            cell.box("v1", *at(x - 0.095, y - 0.095), *at(x + 0.095, y + 0.095))
        if net == "vdd":
            cell.wire("m2", [at(x, y), at(-1.0, y)])
            x = -1.0
        cell.wire("m2", [at(x, y), at(x, -12.0)])
        pins.append((net, x0 + x))
    return {"top": at(16.4, -1.7), "pins": pins, "bottom": y0 - 12.0}


def fraction_copy(layout, name, bottom=-42.0):
    """One beta copy: the capacitor array, its T-switches below the exit dummy and the top-plate driver to the west.
    Every pin ends on Metal2 at the bottom edge, beta on Metal4 at the east edge."""
    cell = Cell(layout, name)
    x_exit = capacitor_array(cell)
    cluster = switch_cluster(cell, x_exit - 1.81, -34.0)
    cell.wire("m4", [(x_exit, -4 * PITCH - 0.4), cluster["tap"]])
    cell.wire("m4", [cluster["beta"], (44.0, cluster["beta"][1])])
    driver = top_plate_driver(cell, -53.4, 4.2)
    cell.wire("m4", [(-36.0, 2.5), (driver["top"][0], 2.5), driver["top"]])

    # GROUND OF THE ARRAY
    x = -4 * PITCH + 2.5
    cell.box("m5", x - 0.6, -4 * PITCH - 3.2, x + 0.6, -4 * PITCH - 0.5)
    cell.via(x, -4 * PITCH - 2.8, "m2", "m5")
    pins = []
    for group, start in ((cluster["pins"], cluster["bottom"]), (driver["pins"], driver["bottom"]), ([("vss", x)], -4 * PITCH - 2.8)):
        for net, x in group:
            cell.wire("m2", [(x, start), (x, bottom)])
            pins.append((net, x))
    return cell, pins


# AMPLIFIERS
# Devices stand in rows with their strips and gate pads led out to channels between the rows, where every net has
# a Metal3 track of its own and Metal2 runs vertically. The helpers below only draw what a row asks for.

class Channel:
    def __init__(self, cell, y0, nets, pitch=0.8):
        self.cell = cell
        self.track = {net: y0 + pitch * (k + 0.5) for k, net in enumerate(nets)}
        self.top = y0 + pitch * len(nets)
        self.reach = {}

    def stub(self, net, x, y):
        track = self.track[net]
        self.cell.wire("m2", [(x, y), (x, track)])
        self.cell.via(x, track, "m2", "m3")
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.reach.items():
            self.cell.wire("m3", [(low, self.track[net]), (high, self.track[net])])


def lead(cell, strip, end, direction):
    """Carry a diffusion strip on Metal1 to y = end and put a via to Metal2 there."""
    x, bottom, top = strip
    if direction > 0:
        cell.box("m1", x - 0.08, top, x + 0.08, end)
    else:
        cell.box("m1", x - 0.08, end, x + 0.08, bottom)
    cell.box("m1", x - 0.19, end - 0.19, x + 0.19, end + 0.19)
    cell.box("v1", x - 0.095, end - 0.095, x + 0.095, end + 0.095)
    return x, end


def gate_via(cell, pad):
    x, y = pad
    cell.box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    cell.box("m2", x - 0.15, y - 0.19, x + 0.15, y + 0.19)
    return pad


def pair(cell, kind, w, l, x, y, gate):
    """Two devices that share the middle strip, the left one mirrored. Returns left, middle and right strips and the
    two gate pads."""
    width = l + 0.68
    a = cell.mos(kind, w, l, x, y, gate=gate, mirror=True)
    b = cell.mos(kind, w, l, x + width - 0.3, y, gate=gate)
    return {"left": a["left"], "middle": b["left"], "right": b["right"], "gates": (a["gate"], b["gate"])}


def quad(cell, w, l, x, y, gap):
    """Common-centroid quad of four halves: A B on top, B A below, sources in the middle. Returns the pins that face
    up and down."""
    lower = pair(cell, "p", w, l, x, y, "bottom")
    upper = pair(cell, "p", w, l, x, y + w + gap, "top")
    cell.box("m1", lower["middle"][0] - 0.08, y + w, lower["middle"][0] + 0.08, y + w + gap)
    return upper, lower


def chain(cell, x, y, gate="bottom"):
    """Two 0.3/0.45 um switches in series on one diffusion. Returns the three strips and the two gate pads."""
    first = cell.mos("n", 0.3, 0.45, x, y, gate=gate)
    second = cell.mos("n", 0.3, 0.45, x + 0.83, y, gate=gate)
    return {"left": first["left"], "middle": second["left"], "right": second["right"], "gates": (first["gate"], second["gate"])}


def amplifiers(layout, name):
    """Main and nulling amplifiers with the nulling switches and the pass device. Row A holds every NMOS in a
    substrate ring; rows B2 (nulling) and B1 (main) hold the PMOS in one well ring. Returns the cell and its pins."""
    cell = Cell(layout, name)
    used = []

    def up(net, strip, end):
        used.append((net, "up", lead(cell, strip, end, 1)))

    def down(net, strip, end):
        used.append((net, "down", lead(cell, strip, end, -1)))

    def gate(net, pad, side):
        used.append((net, side, gate_via(cell, pad)))

    def cross(upper, lower, first, second, upper_side, lower_side):
        gate(first, upper["gates"][0], upper_side)
        gate(second, upper["gates"][1], upper_side)
        gate(second, lower["gates"][0], lower_side)
        gate(first, lower["gates"][1], lower_side)

    # ROW A
    # Switches: fb | p1 | null_in | p2 | beta, store | p1 | null_out | p2 | hold and the twin for the reference side.
    up_a = 10.0
    switches = [chain(cell, x, 0.0) for x in (0.0, 4.0, 8.0)]
    for group, (left, middle, right) in zip(switches, (("fb", "null_in", "beta"), ("store", "null_out", "hold"),
                                                        ("store_ref", "null_ref", "hold_ref"))):
        for net, strip in zip((left, middle, right), (group["left"], group["middle"], group["right"])):
            up(net, strip, up_a)
        gate("p1", group["gates"][0], "c0")
        gate("p2", group["gates"][1], "c0")

    # INPUT SWITCH DUMMIES
    # Half-size, on the end strips of the first chain, and one on null_in between the second and third chains.
    fb_dummy = cell.mos("n", 0.15, 0.45, -0.89, 0.0, gate="bottom")
    up("fb", fb_dummy["left"], up_a)
    gate("p1b", fb_dummy["gate"], "c0")
    beta_dummy = cell.mos("n", 0.15, 0.45, 1.66, 0.0, gate="bottom")
    up("beta", beta_dummy["right"], up_a)
    gate("p2b", beta_dummy["gate"], "c0")
    input_dummy = cell.mos("n", 0.15, 0.45, 6.4, 0.0, gate="bottom")
    up("null_in", input_dummy["left"], up_a)
    up("null_in", input_dummy["right"], up_a)
    gate("p1b", input_dummy["gate"], "c0")

    loads = [pair(cell, "n", 1.5, 10, 12.0, 0.0, "top"), pair(cell, "n", 3, 10, 36.0, 0.0, "top")]
    for group, (left, right, gates) in zip(loads, (("null_ref", "null_out", "null_ref"), ("stage1_ref", "stage1_out", "stage1_ref"))):
        up(left, group["left"], up_a)
        up(right, group["right"], up_a)
        for pad in group["gates"]:
            gate(gates, pad, "c1")
        cell.box("m1", group["middle"][0] - 0.08, -2.5, group["middle"][0] + 0.08, 0.0)
    stage2 = cell.mos("n", 8.4, 10, 60.0, 0.0)
    up("pass_gate", stage2["left"], up_a)
    gate("stage1_out", stage2["gate"], "c1")
    cell.box("m1", stage2["right"][0] - 0.08, -2.5, stage2["right"][0] + 0.08, 0.0)
    passing = cell.mos("n", 2, 2, 73.0, 0.0)
    up("iref", passing["left"], up_a)
    up("sense", passing["right"], up_a)
    gate("pass_gate", passing["gate"], "c1")

    # DUMMIES ON SENSE
    # One full-size dummy for each phase, joined to the pass device's source strip by a Metal1 bar, their gates led
    # straight down to pins of their own.
    sense_dummies = chain(cell, 76.2, 0.0)
    for strip in ("left", "middle", "right"):
        x = sense_dummies[strip][0]
        cell.box("m1", x - 0.08, 0.3, x + 0.08, 0.76)
    cell.box("m1", passing["right"][0] - 0.08, 0.6, sense_dummies["right"][0] + 0.08, 0.76)
    phase_pins = []
    for net, pad in zip(("p1b", "p2b"), sense_dummies["gates"]):
        gate_via(cell, pad)
        cell.wire("m2", [pad, (pad[0], -8.0)])
        phase_pins.append((net, pad[0]))

    # LOAD BIAS, NMOS
    # The mirror and the sink of the load-bias branch share their grounded middle strip east of the pass device, placed
    # so that their leads pass between the gate drops of the PMOS stack above. The branch's nets take tracks at the
    # east end of channel C1, which is free beyond the pass device.
    east = []
    load_nmos = pair(cell, "n", 0.5, 2, 92.83, 0.0, "top")
    cell.box("m1", load_nmos["middle"][0] - 0.08, -2.5, load_nmos["middle"][0] + 0.08, 0.0)
    east.append(("vss", lead(cell, load_nmos["middle"], up_a, 1)))
    east.append(("load_mirror", lead(cell, load_nmos["left"], up_a, 1)))
    east.append(("load_ref", lead(cell, load_nmos["right"], up_a, 1)))
    for pad in load_nmos["gates"]:
        east.append(("load_mirror", gate_via(cell, pad)))
    cell.ring("p", -2.0, -2.2, 99.0, 11.0)
    cell.box("tgo", -1.3, -1.2, 98.0, 9.8)

    # ROW B2
    y2 = 27.0

    def nulling_pair(tail_w, x, quad_w, gap, tail_net, first, second):
        tail = cell.mos("p", tail_w, 10, x, y2)
        up(tail_net, tail["right"], y2 + 13.5)
        gate("bias_null", tail["gate"], "c2")
        cell.box("m1", tail["left"][0] - 0.08, 25.0, tail["left"][0] + 0.08, y2)
        upper, lower = quad(cell, quad_w, 10, x + 14.0, y2, gap)
        for net, strip in (("null_out", upper["left"]), (tail_net, upper["middle"]), ("null_ref", upper["right"])):
            up(net, strip, y2 + 13.5)
        for net, strip in (("null_ref", lower["left"]), ("null_out", lower["right"])):
            down(net, strip, y2 - 1.0)
        cross(upper, lower, first, second, "c2", "c1")

    nulling_pair(9.375, 0.0, 5, 2.5, "null_tail", "fb", "null_in")
    nulling_pair(3.125, 40.0, 2.5, 2.0, "naux_tail", "store", "store_ref")

    # LOAD BIAS, PMOS
    # Five devices stacked east of the nulling pairs, each 2.6 um above and 0.8 um right of the one below, so that
    # every strip and gate pad has a lane of its own. Sources on vdd drop to the ring, the rest lead down to C1.
    for k, (length, left, right, gate_net) in enumerate(((20, "vdd", "load_bias", "load_bias"),
                                                         (20, "vss", "load_bias", "load_ref"),
                                                         (10, "load_ref", "load_mid", "load_ref"),
                                                         (10, "vdd", "load_mid", "load_mid"),
                                                         (10, "vdd", "load_mirror", "bias_main"))):
        device = cell.mos("p", 0.3, length, 78.5 + 0.8 * k, y2 + 2.6 * k)
        for net, strip in ((left, device["left"]), (right, device["right"])):
            if net == "vdd":
                cell.box("m1", strip[0] - 0.08, 25.0, strip[0] + 0.08, strip[1])
            else:
                east.append((net, lead(cell, strip, y2 - 1.0, -1)))
        if gate_net == "bias_main":
            used.append((gate_net, "c3", gate_via(cell, device["gate"])))
        else:
            east.append((gate_net, gate_via(cell, device["gate"])))

    # ROW B1
    y1 = 56.3

    def main_pair(tail_w, x, quad_w, gap, tail_net, side_nets, first, second):
        tail = cell.mos("p", tail_w, 10, x, y1)
        down(tail_net, tail["right"], y1 - 1.0)
        gate("bias_main", tail["gate"], "c3")
        cell.box("m1", tail["left"][0] - 0.08, y1 + tail_w, tail["left"][0] + 0.08, 77.0)
        upper, lower = quad(cell, quad_w, 10, x + 14.0, y1, gap)
        for net, strip in zip(side_nets, (upper["left"], upper["right"])):
            up(net, strip, y1 + 13.5)
        for net, strip in zip((side_nets[1], tail_net, side_nets[0]), (lower["left"], lower["middle"], lower["right"])):
            down(net, strip, y1 - 1.0)
        cross(upper, lower, first, second, "c3", "c2")

    main_pair(12.5, 0.0, 5, 2.5, "main_tail", ("stage1_ref", "stage1_out"), "fb", "beta")
    main_pair(3.125, 40.0, 2.5, 2.0, "aux_tail", ("stage1_out", "stage1_ref"), "hold", "hold_ref")
    # The second-stage load on load_bias is two devices of 8.745 and 10.94 um. Its part on bias_main stands above the
    # narrower one, 0.8 um to the west, so that its gate and strips have lanes of their own.
    narrow = 8.745
    for x, w in ((80.0, narrow), (91.68, 10.94)):
        load = cell.mos("p", w, 10, x, y1, mirror=x > 90)
        down("pass_gate", load["right" if x > 90 else "left"], y1 - 1.0)
        gate("load_bias", load["gate"], "c3")
        source = load["left" if x > 90 else "right"]
        cell.box("m1", source[0] - 0.08, y1 + w, source[0] + 0.08, 77.0)
    fast_load = cell.mos("p", 2.19, 10, 79.2, y1 + narrow + 1.6)
    down("pass_gate", fast_load["left"], y1 - 1.0)
    gate("bias_main", fast_load["gate"], "c3")
    cell.box("m1", fast_load["right"][0] - 0.08, fast_load["right"][2], fast_load["right"][0] + 0.08, 77.0)
    cell.ring("n", -2.0, 25.2, 103.0, 76.6)
    cell.tap("n", -2.0, 53.8, 103.0, 54.8)
    cell.box("nwell", -3.62, 23.58, 104.62, 78.22)
    cell.box("tgo", -3.7, 23.5, 104.7, 78.3)

    # CAPACITORS
    # Hold and store pairs side by side above the well, the Miller capacitor at the end. Each top plate comes down
    # beside its MIM to a track of channel C4.
    top_y = 87.0
    for net, x in (("hold", 0.0), ("hold_ref", 22.5), ("store", 45.0), ("store_ref", 67.5)):
        cell.pcell("cmim", x, top_y, w="20u", l="20u")
        used.append((net, "c4", cap_tap(cell, x, top_y)))
    cell.pcell("cmim", 91.0, top_y + 2.0, w="18u", l="18u")
    used.append(("pass_gate", "c4", cap_tap(cell, 91.0, top_y + 2.0)))
    cell.box("m5", 90.0, top_y + 17.0, 91.0, top_y + 19.0)
    used.append(("stage1_out", "c4", plate_tap(cell, 90.3, top_y + 18.0)))
    cell.box("m5", 19.5, top_y + 9.0, 23.1, top_y + 11.0)
    cell.box("m5", 64.5, top_y + 9.0, 68.1, top_y + 11.0)
    cell.box("m5", 42.0, top_y + 9.0, 45.6, top_y + 11.0)
    used.append(("vss", "c4", plate_tap(cell, 21.3, top_y + 10.0)))

    # CHANNELS
    # The twins of the hold and store pairs get neighbours of the same role in every channel.
    channels = {
        "c0": Channel(cell, -7.0, ["p2b", "p1b", "p2", "p1"]),
        "c1": Channel(cell, 12.5, ["iref", "sense", "pass_gate", "stage1_out", "hold", "null_out", "store", "vss",
                                   "store_ref", "null_ref", "hold_ref", "stage1_ref", "null_in", "fb", "beta"]),
        "c2": Channel(cell, 41.2, ["bias_null", "null_tail", "naux_tail", "null_out", "store", "store_ref", "null_ref",
                                   "null_in", "fb", "beta", "pass_gate", "main_tail", "aux_tail", "stage1_out", "hold",
                                   "hold_ref", "stage1_ref"]),
        "c3": Channel(cell, 70.4, ["bias_main", "stage1_out", "hold", "hold_ref", "stage1_ref", "fb", "beta", "load_bias"]),
        "c4": Channel(cell, 78.2, ["stage1_out", "pass_gate", "store", "store_ref", "vss", "hold", "hold_ref"]),
    }
    cell.via(71.5, 11.5, "m1", "m2", ends=False)
    used.append(("vss", "c1", (71.5, 11.5)))
    for net, side, (x, y) in used:
        if side in ("up", "down"):
            side = "c1" if y < 27 else "c2" if y < 56 else "c3"
        channels[side].stub(net, x, y)

    # RISERS
    # Metal2 between the tracks of one net in several channels, placed where no stub runs.
    for net, x, names in (("fb", 11.3, "c1 c2 c3"), ("beta", 13.15, "c1 c2 c3"), ("stage1_ref", 37.6, "c1 c2 c3"),
                          ("stage1_out", 38.4, "c1 c2 c3 c4"), ("null_ref", 36.9, "c1 c2"), ("null_out", 39.2, "c1 c2"),
                          ("null_in", 40.0, "c1 c2"), ("store", 43.0, "c1 c2 c4"), ("store_ref", 44.0, "c1 c2 c4"),
                          ("hold", 76.5, "c1 c2 c3 c4"), ("hold_ref", 77.5, "c1 c2 c3 c4"), ("pass_gate", 88.0, "c1 c2 c4")):
        names = names.split()
        tracks = [channels[one].track[net] for one in names]
        cell.wire("m2", [(x, min(tracks)), (x, max(tracks))])
        for one in names:
            channels[one].stub(net, x, channels[one].track[net])

    # EAST END OF C1
    # The tracks of null_out to null_ref, whose reach ends west of the pass device. load_bias climbs to C3 outside the
    # well.
    east_channel = Channel(cell, channels["c1"].track["null_out"] - 0.4, ["load_bias", "load_mid", "load_ref",
                                                                          "load_mirror", "vss"])
    for net, (x, y) in east:
        east_channel.stub(net, x, y)
    riser = 105.2
    cell.wire("m2", [(riser, east_channel.track["load_bias"]), (riser, channels["c3"].track["load_bias"])])
    east_channel.stub("load_bias", riser, east_channel.track["load_bias"])
    channels["c3"].stub("load_bias", riser, channels["c3"].track["load_bias"])
    east_channel.draw()

    # PINS
    # Every pin leaves the bottom edge on Metal2; beta enters on Metal4 at the left edge.
    bottom = -8.0
    pins = []
    for net, x, source in (("bias_main", -4.5, "c3"), ("bias_null", -5.3, "c2"), ("fb", -6.1, "c1"), ("p1", -7.7, "c0"),
                           ("p2", -8.5, "c0"), ("p1b", -9.3, "c0"), ("p2b", -10.1, "c0"), ("sense", 81.5, "c1"),
                           ("iref", 82.3, "c1")):
        channels[source].stub(net, x, bottom)
        pins.append((net, x))
    pins += phase_pins
    cell.via(-2.5, 75.0, "m1", "m2", ends=False)
    cell.wire("m2", [(-2.5, 75.0), (-6.9, 75.0), (-6.9, bottom)])
    pins.append(("vdd", -6.9))
    cell.via(30.0, -2.7, "m1", "m2", ends=False)
    cell.wire("m2", [(30.0, -2.7), (30.0, bottom)])
    pins.append(("vss", 30.0))
    channels["c4"].stub("vss", 106.0, bottom)
    pins.append(("vss", 106.0))
    beta = channels["c1"].track["beta"]
    cell.via(-1.0, beta, "m3", "m4")
    cell.wire("m4", [(-10.0, beta), (112.0, beta)])
    channels["c1"].stub("beta", -1.0, beta)
    for channel in channels.values():
        channel.draw()
    return cell, pins, beta


def cap_tap(cell, x, y):
    """Bring the top plate of a MIM whose lower left corner is (x, y) down to Metal2 below its bottom plate."""
    cell.box("tm1", x + 2.0, y - 2.4, x + 3.64, y + 1.0)
    cell.box("tv1", x + 2.61, y - 1.95, x + 3.03, y - 1.53)
    cell.box("m5", x + 2.51, y - 2.05, x + 3.13, y - 1.43)
    cell.via(x + 2.82, y - 1.74, "m2", "m5")
    return x + 2.82, y - 1.74


def plate_tap(cell, x, y):
    """Bring a bottom plate down to Metal2 at (x, y)."""
    cell.via(x, y, "m2", "m5")
    return x, y


# RESISTOR
# Sixteen rppd strips in series, side by side, with a grounded dummy strip at each side of the bank. Strip 1 is the
# top of the resistor (sense) and strip 16 its grounded end, both at the left.

def resistor_bank(layout, name, length=984.0, pitch=1.5):
    cell = Cell(layout, name)
    strip = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": f"{length:g}u", "b": "0"})
    heads = []
    for k in range(18):
        y = -k * pitch
        cell.cell.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(length, y))))
        heads.append(((-0.28, y + 0.25), (length + 0.28, y + 0.25)))

    # SERPENTINE
    for k in range(1, 16):
        side = 1 if k % 2 else 0
        (x, y_top), (x, y_bottom) = heads[k][side], heads[k + 1][side]
        cell.box("m1", x - 0.15, y_bottom - 0.23, x + 0.15, y_top + 0.23)

    # ENDS AND DUMMIES
    # Both ends of each dummy strip are grounded on metal, so the dummies drop out of the comparison.
    sense, ground = heads[1][0], heads[16][0]
    cell.box("m1", sense[0] - 2.2, sense[1] - 0.23, sense[0] + 0.15, sense[1] + 0.23)
    cell.via(sense[0] - 2.2, sense[1], "m1", "m2")
    cell.wire("m2", [(sense[0] - 2.2, sense[1]), (sense[0] - 2.2, 1.5)])
    x_ground = ground[0] - 3.0
    for x, y in (ground, heads[0][0], heads[17][0]):
        cell.box("m1", x_ground, y - 0.23, x + 0.15, y + 0.23)
        cell.via(x_ground, y, "m1", "m2")
    cell.wire("m2", [(x_ground, heads[17][0][1]), (x_ground, 1.5)])
    for k in (0, 17):
        (x1, y), (x2, _) = heads[k]
        for x in (x1, x2):
            cell.box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        cell.wire("m2", [(x1, y), (x2, y)])
    return cell, [("sense", sense[0] - 2.2), ("vss", x_ground)]


# TOP LEVEL

PORTS = ["vdd", "vss", "iref", "bias_main", "bias_null", "sense", "fb", "p1", "p1b", "p2", "p2b"]


def build(layout):
    top = Cell(layout, "resistance_amplifier")
    copy, copy_pins = fraction_copy(layout, "resistance_amplifier_copy")
    amp, amp_pins, beta_y = amplifiers(layout, "resistance_amplifier_core")
    bank, bank_pins = resistor_bank(layout, "resistance_amplifier_resistor")

    # PLACEMENT
    # Copy A to the west of the amplifiers and copy B mirrored to the east, each one's beta level with the amplifier's
    # beta line, so the two fraction arrays stand about 135 um apart with the amplifiers and two grounded walls between.
    copy_y = beta_y + 31.35
    top.place(amp.cell, 0.0, 0.0)
    top.place(copy.cell, -58.0, copy_y)
    top.place(copy.cell, 160.0, copy_y, mirror=True)
    bank_y = -30.0
    top.place(bank.cell, -113.0, bank_y)

    # SHIELDS BETWEEN THE COPIES
    walls = []
    for x in (-12.35, 114.35):
        top.box("m5", x - 0.85, copy_y - 36.0, x + 0.85, copy_y + 34.0)
        top.box("tm1", x - 0.85, copy_y - 36.0, x + 0.85, copy_y + 34.0)
        top.via(x, copy_y - 35.0, "m5", "tm1")
        top.via(x, copy_y - 35.0, "m2", "m5")
        walls.append(("vss", x, copy_y - 35.0))

    # BETA
    top.wire("m4", [(-14.0, beta_y), (-10.0, beta_y)])
    top.wire("m4", [(112.0, beta_y), (116.0, beta_y)])

    # BUS
    # Phases lie at the bottom of the bus, furthest from the circuit, with ground between them and the rest; every
    # block drops its pins onto it on Metal2.
    order = ["p1b", "p2b", "p1", "p2", "vss", "iref", "sense", "fb", "bias_null", "bias_main", "vdd"]
    bus = Channel(top, -27.0, order, pitch=1.5)
    pin_y = copy_y - 42.0
    copy_a = {"reset": "p2", "drive": "p1", "drive_bar": "p1b"}
    copy_b = {"reset": "p1", "drive": "p2", "drive_bar": "p2b"}
    top_pins = [(copy_a.get(net, net), -58.0 + x, pin_y) for net, x in copy_pins]
    top_pins += [(copy_b.get(net, net), 160.0 - x, pin_y) for net, x in copy_pins]
    top_pins += [(net, x, -8.0) for net, x in amp_pins] + walls
    top_pins += [(net, -113.0 + x, bank_y + 1.5) for net, x in bank_pins]
    for net, x, y in top_pins:
        bus.stub({"bias": "bias_null"}.get(net, net), x, y)
    bus.draw()
    # PORT LABELS
    # All at the west end of the bus but iref, which is labelled where it leaves the amplifiers, so that its track
    # crosses none of the phase drops.
    left = -120.0
    for net in order:
        if net == "iref":
            top.label("m3", net, bus.reach[net][0], bus.track[net])
            continue
        top.wire("m3", [(left, bus.track[net]), (bus.reach[net][0], bus.track[net])])
        top.label("m3", net, left + 0.3, bus.track[net])
    return top


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    build(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/resistance_amplifier.gds")


if __name__ == "__main__":
    main()
