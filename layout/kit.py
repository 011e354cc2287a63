"""Drawing helpers for IHP SG13G2 analog blocks, on the kit's own PCells."""
import os
import sys

# layers, from the kit's layer map
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
NWELL = (31, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

# rules in um, from the kit's technology parameters
CONT_SIZE, CONT_POLY_ENCLOSURE = 0.16, 0.07
VIA_SIZE = 0.19
STRAP = 0.3  # strap width on every metal, above the minimum widths


def pcells(devices, path):
    """Write one kit PCell per (kind, w, l, ng) into `path`, named by its key (klayout module)."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [pdk, pdk + "/pycell4klayout-api/source/python"]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    for key in sorted(set(devices)):
        kind, width, length, fingers = key
        parameters = {"w": f"{width}u", "l": f"{length}u"}
        if fingers:
            parameters["ng"] = fingers
        variant = layout.create_cell(kind, "SG13_dev", parameters)
        cell = layout.create_cell(device_name(key))
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)
    layout.write(str(path))


def device_name(key):
    kind, width, length, fingers = key
    return f"{kind}_w{width:g}_l{length:g}_f{fingers}".replace(".", "p")


# gdstk side

def load_devices(path):
    import gdstk

    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    import gdstk

    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def extent(polygons):
    xs = [x for polygon in polygons for x, _ in polygon.points]
    ys = [y for polygon in polygons for _, y in polygon.points]
    return tuple(round(float(value), 4) for value in (min(xs), min(ys), max(xs), max(ys)))


def on_layer(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


class Device:
    """A kit MOS with its fingers strapped: gate bar on Metal1 above, sources on Metal1 below,
    drains on Metal2 across the middle. The active area's lower left corner goes to (x, y).
    Terminals are (x, y, metal) points where a Metal3 drop may start, clear of each other."""

    def __init__(self, block, source_cell, x, y, name):
        import gdstk

        self.name = name
        active = extent(on_layer(source_cell, ACTIV))
        dx, dy = x - active[0], y - active[1]
        block.add(gdstk.Reference(source_cell, (dx, dy)))
        shift = lambda b: (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
        # the PCell repeats some shapes, so each strip and finger is taken once
        strips = sorted(set(extent([p]) for p in on_layer(source_cell, METAL[1])))
        fingers = sorted(set(extent([p]) for p in on_layer(source_cell, GATPOLY)))
        strips = [shift(s) for s in strips if s[3] - s[1] > 0.2]
        fingers = [shift(f) for f in fingers]
        ax0, ay0, ax1, ay1 = shift(active)
        sources, drains = strips[0::2], strips[1::2]
        self.active = (ax0, ay0, ax1, ay1)

        # gate bar, widened past short fingers so the end contacts keep their poly enclosure
        top = ay1 + 0.1
        length = fingers[0][2] - fingers[0][0]
        flare = max(0.0, (CONT_SIZE + 2 * CONT_POLY_ENCLOSURE - length) / 2)
        left, right = fingers[0][0] - flare, fingers[-1][2] + flare
        box(block, GATPOLY, left, top, right, top + 0.4)
        box(block, METAL[1], left, top + 0.1, right, top + 0.7)
        for finger in fingers:
            centre = (finger[0] + finger[2]) / 2
            box(block, CONT, centre - 0.08, top + 0.12, centre + 0.08, top + 0.28)
        self.gate = ((left + right) / 2, top + 0.4, 1)
        self.gate_bar = (left, top + 0.1, right, top + 0.7)

        # source bar
        bottom = ay0 - 0.6
        for strip in sources:
            box(block, METAL[1], strip[0], bottom, strip[2], strip[3])
        box(block, METAL[1], sources[0][0], bottom, sources[-1][2], bottom + STRAP)
        self.source_bar = (sources[0][0], bottom, sources[-1][2], bottom + STRAP)
        self.first_source = sources[0]
        self.source = (ax0 - 0.3, bottom + STRAP / 2, 1)

        # drain bar, run out to the right for its drop
        middle = (ay0 + ay1) / 2
        for strip in drains:
            centre = (strip[0] + strip[2]) / 2
            box(block, METAL[1], centre - 0.16, middle - 0.15, centre + 0.16, middle + 0.15)
            box(block, VIA[1], centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
        left = min(s[0] for s in drains) - 0.05
        box(block, METAL[2], left, middle - STRAP / 2, ax1 + 0.5, middle + STRAP / 2)
        self.drain = (ax1 + 0.3, middle, 2)
        self.block = block
        self.bounds = (ax0 - 0.5, bottom, ax1 + 0.5, top + 0.7)

    def source_out(self):
        """Run the source bar out to the left for its drop."""
        x0, y0, x1, y1 = self.source_bar
        # as tall as the via pad up to the first strip, so the pad leaves no notch
        box(self.block, METAL[1], self.source[0] - 0.2, y0 - 0.05, self.first_source[2], y1 + 0.05)

    def source_down(self, y):
        """Join the source bar on Metal1 to a tap strip whose top edge is at y."""
        x0, y0, x1, y1 = self.source_bar
        box(self.block, METAL[1], x0, y, x1, y1)

    def tie_off(self):
        """Tie gate and drain to the source, for a dummy."""
        x = self.active[0] - 0.3
        x0, y0, x1, y1 = self.source_bar
        gx0, gy0, gx1, gy1 = self.gate_bar
        box(self.block, METAL[1], x - STRAP / 2, y0, self.active[0] + 0.15, gy1)
        box(self.block, METAL[1], x, y0, x1, y1)
        box(self.block, METAL[1], x, gy0, gx1, gy1)
        middle = self.drain[1]
        box(self.block, METAL[2], x - 0.2, middle - STRAP / 2, self.drain[0], middle + STRAP / 2)
        box(self.block, METAL[2], x - 0.2, middle - 0.2, x + 0.2, middle + 0.2)
        box(self.block, VIA[1], x - VIA_SIZE / 2, middle - VIA_SIZE / 2, x + VIA_SIZE / 2, middle + VIA_SIZE / 2)


def via(cell, x, y, lower, upper):
    """Via stack from metal `lower` to `upper` at (x, y), with square landing pads."""
    for level in range(lower, upper + 1):
        half = 0.2
        box(cell, METAL[level], x - half, y - half, x + half, y + half)
    for level in range(lower, upper):
        box(cell, VIA[level], x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def wire(cell, level, points, width=STRAP):
    """Manhattan wire on one metal through the given points."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        half = width / 2
        box(cell, METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def label(cell, level, text, x, y):
    import gdstk

    cell.add(gdstk.Label(text, (x, y), layer=LABEL[level][0], texttype=LABEL[level][1]))
