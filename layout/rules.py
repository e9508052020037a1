import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

# RULES (um), by their names in the kit's design rules
LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20.0   # any part of N+ Activ in the p-well to a pSD tie in the p-well


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    wider_than: float
    run_above: float
    space: float

    @property
    def key(self):
        return self.name.lower().replace(".", "_")


SPACING_RULES = (
    [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22), SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
    + [rule for n in range(2, 6) for rule in (SpacingRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
                                              SpacingRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6))]
    + [SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]
)

# KIT LAYERS, by their names in the layer map
FRONT_LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block")
METAL_LAYERS = tuple(dict.fromkeys(f"{rule.layer}.drawing" for rule in SPACING_RULES))

# NUMERICS (um)
PRECISION = 1e-4          # coordinate grid of the boolean and offset operations
ARC_POINTS = 2048         # points a full circle in a grown tie: 0.05 nm of sagitta at 20 um
DISTANCE_STEP = 1e-4      # bisection stops here
WIDTH_GUARD = 5e-4        # a tenth of the drawing grid, so a shape exactly at the width is not wide
SLIVER = 1e-6


class RuleError(Exception):
    pass


# READING

def default_layer_map():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    """GDS (layer, datatype) of each layer named in a KLayout layer-properties file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"{path}: cannot read the layer map ({error})") from None
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        try:
            layer, datatype = source.split("@")[0].split("/")
            layers[name.strip()] = (int(layer), int(datatype))
        except ValueError:
            continue
    missing = [name for name in FRONT_LAYERS + METAL_LAYERS if name not in layers]
    if missing:
        raise RuleError(f"{path}: no layer named {', '.join(missing)}")
    return layers


def read_cell(path):
    """The one top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError, ValueError) as error:
        raise RuleError(f"{path}: cannot read the GDS ({error})") from None
    top = library.top_level()
    if len(top) != 1:
        raise RuleError(f"{path}: {len(top)} top cells, one expected")
    return top[0]


# REGIONS

def shapes(cell, layers, name):
    layer, datatype = layers[name]
    return cell.get_polygons(layer=layer, datatype=datatype)


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def subtract(polygons, cut):
    if not polygons:
        return []
    return gdstk.boolean(polygons, cut, "not", precision=PRECISION) if cut else merge(polygons)


def intersect(first, second):
    if not first or not second:
        return []
    return gdstk.boolean(first, second, "and", precision=PRECISION)


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def centre(polygons):
    polygon = max(polygons, key=lambda item: item.area())
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


# LATCH-UP DISTANCE

def latchup_regions(cell, layers):
    """N+ Activ in the p-well and the substrate ties, as the kit's rule deck derives them.

    nactiv = Activ not (pSD or nSD.block); pactiv = Activ and pSD; the p-well is everything
    outside NWell and PWell.block; N+ in the p-well is nactiv there, a tie is pactiv there.
    """
    activ = shapes(cell, layers, "Activ.drawing")
    p_implant = shapes(cell, layers, "pSD.drawing")
    n_blocked = shapes(cell, layers, "nSD.block")
    outside_pwell = shapes(cell, layers, "NWell.drawing") + shapes(cell, layers, "PWell.block")
    n_active = subtract(activ, p_implant + n_blocked)
    p_active = intersect(merge(activ), merge(p_implant))
    return subtract(n_active, outside_pwell), subtract(p_active, outside_pwell)


def uncovered(n_plus, ties, distance):
    grown = gdstk.offset(ties, distance, join="round", tolerance=ARC_POINTS, precision=PRECISION,
                         use_union=True)
    left = subtract(n_plus, grown)
    return [polygon for polygon in left if polygon.area() > SLIVER * SLIVER]


def latchup(cell, layers):
    """Largest distance from any point of N+ in the p-well to the nearest tie, with its place.

    The distance is the smallest growth of the ties that covers every N+ area, found by bisection.
    """
    n_plus, ties = latchup_regions(cell, layers)
    if not n_plus:
        return {"note": "no N+ Activ outside the n-well"}
    if not ties:
        return {"note": "N+ Activ outside the n-well but no substrate tie"}

    (x0, y0), (x1, y1) = gdstk.Cell("extent").add(*n_plus, *ties).bounding_box()
    low, high = 0.0, float(np.hypot(x1 - x0, y1 - y0)) + 1.0
    if uncovered(n_plus, ties, high):
        raise RuleError("ties grown past the cell's extent leave N+ uncovered")
    while high - low > DISTANCE_STEP:
        middle = (low + high) / 2
        if uncovered(n_plus, ties, middle):
            low = middle
        else:
            high = middle
    worst = uncovered(n_plus, ties, low)
    return {"distance": high, "margin": LATCHUP_DISTANCE - high,
            "where": centre(worst) if worst else None}


# SPACING BESIDE WIDE METAL

def outline_edges(polygons):
    """Axis-parallel edges of merged polygons: horizontal (y, x0, x1, normal) and vertical (x, y0, y1, normal).

    normal is +1 where the outside lies towards larger y (or x). gdstk joins holes to their outline by
    a slit whose two edges face each other at zero distance; the shielding test discards them.
    """
    horizontal, vertical = [], []
    for polygon in polygons:
        points = polygon.points
        following = np.roll(points, -1, axis=0)
        signed = np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1])
        turn = 1.0 if signed > 0 else -1.0
        for (xa, ya), (xb, yb) in zip(points, following):
            if abs(ya - yb) < SLIVER and abs(xa - xb) >= SLIVER:
                # counter-clockwise: outside is to the right of the direction of travel
                horizontal.append((ya, min(xa, xb), max(xa, xb), -turn * np.sign(xb - xa)))
            elif abs(xa - xb) < SLIVER and abs(ya - yb) >= SLIVER:
                vertical.append((xa, min(ya, yb), max(ya, yb), turn * np.sign(yb - ya)))
            elif abs(xa - xb) >= SLIVER or abs(ya - yb) >= SLIVER:
                raise RuleError(f"edge ({xa:.3f}, {ya:.3f}) to ({xb:.3f}, {yb:.3f}) is not axis-parallel; "
                                "the spacing measure takes Manhattan shapes only")
    return np.array(horizontal).reshape(-1, 4), np.array(vertical).reshape(-1, 4)


def wide_parts(metal, width):
    """Parts of the metal wider than width, as the kit's rule deck takes them (shrink, then grow)."""
    half = width / 2 + WIDTH_GUARD
    core = gdstk.offset(metal, -half, join="miter", precision=PRECISION)
    if not core:
        return []
    return gdstk.offset(core, half, join="miter", precision=PRECISION)


def facing_pairs(wide, metal):
    """Gap, run start, run end, wide edge and metal edge coordinates, and axis of each facing pair."""
    pairs = []
    for axis, (wide_edges, metal_edges) in enumerate(zip(outline_edges(wide), outline_edges(metal))):
        if not len(wide_edges) or not len(metal_edges):
            continue
        for direction in (1.0, -1.0):
            a = wide_edges[wide_edges[:, 3] == direction]
            b = metal_edges[metal_edges[:, 3] == -direction]
            if not len(a) or not len(b):
                continue
            gap = direction * (b[None, :, 0] - a[:, None, 0])
            start = np.maximum(a[:, None, 1], b[None, :, 1])
            end = np.minimum(a[:, None, 2], b[None, :, 2])
            i, j = np.nonzero((gap > SLIVER) & (end - start > SLIVER))
            for first, second in zip(i, j):
                pairs.append((gap[first, second], start[first, second], end[first, second],
                              a[first, 0], b[second, 0], axis))
    pairs.sort()
    return pairs


def free_run(metal, start, end, low, high, axis):
    """Longest part of [start, end] along the edges over which the gap holds no metal."""
    if axis == 0:
        gap = gdstk.rectangle((start, low), (end, high))
    else:
        gap = gdstk.rectangle((low, start), (high, end))
    blocked = []
    for piece in intersect([gap], metal):
        (x0, y0), (x1, y1) = piece.bounding_box()
        if min(x1 - x0, y1 - y0) > SLIVER:
            blocked.append((x0, x1) if axis == 0 else (y0, y1))
    best, at, cursor = 0.0, start, start
    for block_start, block_end in sorted(blocked) + [(end, end)]:
        if block_start - cursor > best:
            best, at = block_start - cursor, cursor
        cursor = max(cursor, block_end)
    return best, at


def spacing(cell, layers, rule):
    metal = merge(shapes(cell, layers, f"{rule.layer}.drawing"))
    wide = wide_parts(metal, rule.wider_than) if metal else []
    if not wide:
        return {"note": f"no shape wider than {rule.wider_than:g} um on {rule.layer}"}
    for gap, start, end, wide_at, metal_at, axis in facing_pairs(wide, metal):
        if end - start <= rule.run_above:
            continue
        low, high = sorted((wide_at, metal_at))
        run, at = free_run(metal, start, end, low, high, axis)
        if run > rule.run_above:
            along, across = at + run / 2, (low + high) / 2
            where = (along, across) if axis == 0 else (across, along)
            return {"space": gap, "margin": gap - rule.space, "run": run, "where": where}
    return {"note": f"no space with a parallel run above {rule.run_above:g} um beside a shape wider than "
                    f"{rule.wider_than:g} um on {rule.layer}"}


# REPORT

def measure_cell(cell, layers):
    (x0, y0), (x1, y1) = cell.bounding_box()
    results = {"width": x1 - x0, "height": y1 - y0, LATCHUP_RULE: latchup(cell, layers)}
    for rule in SPACING_RULES:
        results[rule.name] = spacing(cell, layers, rule)
    return results


def report(name, results):
    lines = [f"{name}.area_um2 = {results['width'] * results['height']:.2f}",
             f"{name}.size: {results['width']:.2f} x {results['height']:.2f} um bounding box"]
    latch = results[LATCHUP_RULE]
    if "note" in latch:
        lines.append(f"{name}.lu_b: {latch['note']}")
    else:
        lines.append(f"{name}.lu_b_distance_um = {latch['distance']:.4f}")
        lines.append(f"{name}.lu_b_margin_um = {latch['margin']:.4f}")
        x, y = latch["where"]
        lines.append(f"{name}.lu_b_worst: N+ Activ at ({x:.3f}, {y:.3f}) um, {latch['distance']:.3f} um "
                     f"from the nearest substrate tie, rule {LATCHUP_DISTANCE:g} um")
    for rule in SPACING_RULES:
        found = results[rule.name]
        if "note" in found:
            lines.append(f"{name}.{rule.key}: {found['note']}")
            continue
        x, y = found["where"]
        lines.append(f"{name}.{rule.key}_space_um = {found['space']:.4f}")
        lines.append(f"{name}.{rule.key}_margin_um = {found['margin']:.4f}")
        lines.append(f"{name}.{rule.key}_worst: {rule.layer} gap centred at ({x:.3f}, {y:.3f}) um, "
                     f"run {found['run']:.3f} um, rule {rule.space:g} um beside a shape wider than "
                     f"{rule.wider_than:g} um over a run above {rule.run_above:g} um")
    return lines


def main(argv):
    arguments = list(argv)
    map_path = default_layer_map()
    if "--layers" in arguments:
        index = arguments.index("--layers")
        if index + 1 >= len(arguments):
            print("usage: rules.py [--layers LAYERS.lyp] CELL.gds ...", file=sys.stderr)
            return 2
        map_path = Path(arguments[index + 1])
        del arguments[index:index + 2]
    if not arguments:
        print("usage: rules.py [--layers LAYERS.lyp] CELL.gds ...", file=sys.stderr)
        return 2
    try:
        layers = read_layer_map(map_path)
        for path in arguments:
            cell = read_cell(path)
            print("\n".join(report(cell.name, measure_cell(cell, layers))), flush=True)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
