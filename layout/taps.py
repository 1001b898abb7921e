import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# LAYERS (sky130 GDS numbers)
DIFF, TAP, NSDM, PSDM, NWELL, DNWELL, POLY = (65, 20), (65, 44), (93, 44), (94, 20), (64, 20), (64, 18), (66, 20)
# from the tap up, each conductor joined to the next one in the list
STACK = [("tap", TAP), ("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)),
         ("via", (68, 44)), ("met2", (69, 20)), ("via2", (69, 44)), ("met3", (70, 20)), ("via3", (70, 44)),
         ("met4", (71, 20)), ("via4", (71, 44)), ("met5", (72, 20))]
METALS = ("li", "met1", "met2", "met3", "met4", "met5")
LABEL_DATATYPES = (5, 20)  # label layers, and text that Magic may write on the drawing layer

# RULES
RAILS = {"vpw": "vpw", "substrate": "vss", "nwell": "vdd"}  # tap kind: the label it must reach
# an nfet channel lies within this of a tied tap of its own well; the plain Euclidean distance between the channel
# and the tap shape is enough here
REACH_UM = 15.0


class TapError(Exception):
    pass


@dataclass
class Tap:
    kind: str  # vpw, substrate, nwell or unknown
    x: float  # centre, um
    y: float
    labels: list = field(default_factory=list)
    verdict: str = ""  # tied, floating, wrong rail or unclassified
    reason: str = ""
    polygon: db.Polygon = field(default=None, repr=False)


@dataclass
class Channel:
    well: str  # vpw or substrate
    x: float
    y: float
    nearest: float  # um to the nearest tied tap of its well; inf when there is none


@dataclass
class Result:
    path: str
    taps: list
    channels: list

    @property
    def far(self):
        return [channel for channel in self.channels if channel.nearest > REACH_UM]

    @property
    def faults(self):
        return sum(tap.verdict != "tied" for tap in self.taps) + len(self.far)


# GEOMETRY

def centre(polygon, dbu):
    box = polygon.bbox()
    return round((box.left + box.right) / 2 * dbu, 3), round((box.bottom + box.top) / 2 * dbu, 3)


def point_inside(polygon):
    points = list(polygon.decompose_convex()[0].each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def distance(a, b):
    """Plain Euclidean distance between two polygons, in database units; 0 where they touch or overlap."""
    if a.touches(b):
        return 0.0
    return min(min(one.euclidian_distance(other.p1), one.euclidian_distance(other.p2),
                   other.euclidian_distance(one.p1), other.euclidian_distance(one.p2))
               for one in a.each_edge() for other in b.each_edge())


def gap(a, b):
    """Distance between the bounding boxes of two polygons, never more than theirs."""
    a, b = a.bbox(), b.bbox()
    return math.hypot(max(a.left - b.right, b.left - a.right, 0), max(a.bottom - b.top, b.bottom - a.top, 0))


def nearest(polygon, others):
    best = float("inf")
    for other in sorted(others, key=lambda other: gap(polygon, other)):
        if gap(polygon, other) >= best:
            break
        best = min(best, distance(polygon, other))
    return best


def kind_of(piece, psdm, nsdm, nwell, dnwell):
    """Kind of one tap shape, and why it is unknown."""
    p, n = not (piece & psdm).is_empty(), not (piece & nsdm).is_empty()
    if p == n:
        return "unknown", "both p and n implant" if p else "no implant"
    if n:
        return "nwell", ""
    if not piece.overlapping(nwell).is_empty():
        return "unknown", "p-tap in nwell"
    if not piece.inside(dnwell).is_empty():
        return "vpw", ""
    if not piece.overlapping(dnwell).is_empty():
        return "unknown", "straddles the dnwell edge"
    return "substrate", ""


def verdict_of(kind, labels):
    names = {label.lower() for label in labels}
    if not names:
        return "floating", ""
    if len(names) > 1 or not names <= set(RAILS.values()):
        return "unclassified", "net carries " + ", ".join(sorted(names))
    if names != {RAILS[kind]}:
        return "wrong rail", f"reaches {names.pop()}, not {RAILS[kind]}"
    return "tied", ""


# TRACE
# No well or diffusion conducts here. Capacitance-only extraction and LVS join every piece of a well into
# one node, so a tap row with no metal to its rail would pass both.

def trace(path):
    path = Path(path)
    if not path.is_file():
        raise TapError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TapError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TapError(f"{path}: {len(tops)} top cells, not one")
    top, dbu = tops[0], layout.dbu

    def shapes(spec, kind=db.Region):
        index = layout.find_layer(*spec)
        return kind() if index is None else kind(top.begin_shapes_rec(index))

    # flat netlist of the conductors alone, with every label attached to its metal
    l2n = db.LayoutToNetlist(top.name, dbu)
    conductors = {}
    for name, spec in STACK:
        conductors[name] = shapes(spec)
        l2n.register(conductors[name], name)
        l2n.connect(conductors[name])
    stack = list(conductors.values())
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    label_layers = []
    for name in METALS:
        layer = dict(STACK)[name][0]
        for datatype in LABEL_DATATYPES:
            texts = shapes((layer, datatype), db.Texts)
            label_layers.append(l2n.register(texts, f"{name}_label_{datatype}"))
            l2n.connect(conductors[name], texts)
    l2n.extract_netlist()

    psdm, nsdm, nwell, dnwell = (shapes(spec).merged() for spec in (PSDM, NSDM, NWELL, DNWELL))
    taps = []
    for polygon in shapes(TAP).merged().each():
        kind, reason = kind_of(db.Region(polygon), psdm, nsdm, nwell, dnwell)
        net = l2n.probe_net(conductors["tap"], point_inside(polygon))
        labels = sorted({text.string for index in label_layers
                         for text in l2n.texts_of_net(net, index, True).each()}) if net else []
        verdict, why = verdict_of(kind, labels) if kind != "unknown" else ("unclassified", reason)
        taps.append(Tap(kind, *centre(polygon, dbu), labels, verdict, why, polygon))
    if not taps:
        raise TapError(f"{path}: no tap at all")

    # nfet channels against the tied taps of their own well
    channels = []
    tied = {well: [tap.polygon for tap in taps if tap.kind == well and tap.verdict == "tied"]
            for well in ("vpw", "substrate")}
    nfets = (shapes(POLY) & shapes(DIFF) & nsdm) - shapes(TAP)
    for polygon in nfets.merged().each():
        well = "vpw" if not db.Region(polygon).overlapping(dnwell).is_empty() else "substrate"
        channels.append(Channel(well, *centre(polygon, dbu), round(nearest(polygon, tied[well]) * dbu, 3)))
    return Result(str(path), sorted(taps, key=lambda tap: (tap.kind, tap.y, tap.x)), channels)


# REPORT

def report(result):
    lines = [result.path]
    for tap in result.taps:
        labels = "labels " + ", ".join(tap.labels) if tap.labels else "no label"
        verdict = f"{tap.verdict} ({tap.reason})" if tap.reason else tap.verdict
        lines.append(f"  {tap.kind} tap at ({tap.x:.3f}, {tap.y:.3f}) um, {labels}: {verdict}")
    for channel in result.far:
        nearest = (f"nearest tied {channel.well} tap {channel.nearest:.2f} um" if channel.nearest < float("inf")
                   else f"no tied {channel.well} tap")
        lines.append(f"  nfet in {channel.well} at ({channel.x:.3f}, {channel.y:.3f}) um, {nearest}: too far")
    counts = {verdict: sum(tap.verdict == verdict for tap in result.taps)
              for verdict in ("tied", "floating", "wrong rail", "unclassified")}
    lines.append(f"{result.path}: {len(result.taps)} taps, " + ", ".join(f"{n} {v}" for v, n in counts.items())
                 + f"; {len(result.channels)} nfet channels, {len(result.far)} beyond {REACH_UM:g} um of a tied tap; "
                 + ("PASS" if result.faults == 0 else "FAIL"))
    return lines


def main(paths):
    if not paths:
        print("usage: python3 -m layout.taps GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            result = trace(path)
        except TapError as error:
            print(f"taps: {error}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(report(result)))
        if result.faults:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
