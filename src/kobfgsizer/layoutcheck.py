# ----------------------------------------------------------------------------
# layoutcheck.py   FG net and guard ring checks on GDS
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kits


class CheckError(Exception):
    pass


# ============================================================================
# kit layers
# ============================================================================

# check name -> layer name in the kit's KLayout layer properties
LAYERS = {
    "nwell":    "nwell.drawing",
    "diff":     "diff.drawing",
    "tap":      "tap.drawing",
    "psdm":     "psdm.drawing",
    "poly":     "poly.drawing",
    "licon":    "licon1.drawing",
    "li":       "li1.drawing",
    "mcon":     "mcon.drawing",
    "met1":     "met1.drawing",
    "via1":     "via.drawing",
    "met2":     "met2.drawing",
    "via2":     "via2.drawing",
    "met3":     "met3.drawing",
    "via3":     "via3.drawing",
    "met4":     "met4.drawing",
    "via4":     "via4.drawing",
    "met5":     "met5.drawing",
    "capm":     "capm.drawing",
    "capm2":    "capm2.drawing",
    "poly_res": "poly.res",
    "rpm":      "rpm.drawing",
    "urpm":     "urpm",
    "li_res":   "li1.res",
    "met1_res": "met1.res",
    "met2_res": "met2.res",
    "met3_res": "met3.res",
    "met4_res": "met4.res",
    "met5_res": "met5.res",
}

# conductor -> its resistor markers
RESISTORS = {
    "poly": ("poly_res", "rpm", "urpm"),
    "li":   ("li_res",),
    "met1": ("met1_res",),
    "met2": ("met2_res",),
    "met3": ("met3_res",),
    "met4": ("met4_res",),
    "met5": ("met5_res",),
}

# conductor -> kit prefix of its label, pin and drawing layers
LABELLED = {"poly": "poly", "li": "li1", "met1": "met1", "met2": "met2",
            "met3": "met3", "met4": "met4", "met5": "met5"}

# lower conductor, cut, upper conductor
CONNECTIONS = (
    ("poly", "licon", "li"),
    ("sd", "licon", "li"),
    ("tap", "licon", "li"),
    ("li", "mcon", "met1"),
    ("met1", "via1", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3_m3", "met4"),
    ("capm", "via3_capm", "met4"),
    ("met4", "via4_m4", "met5"),
    ("capm2", "via4_capm2", "met5"),
)

METALS = ("li", "met1", "met2", "met3", "met4", "met5")

# traced layers in the order printed, with their printed names
TRACED = {
    "poly": "poly", "licon": "licon", "li": "li", "mcon": "mcon", "met1": "met1",
    "via1": "via1", "met2": "met2", "via2": "via2", "met3": "met3", "via3_m3": "via3",
    "via3_capm": "via3 on capm", "capm": "capm", "met4": "met4", "via4_m4": "via4",
    "via4_capm2": "via4 on capm2", "capm2": "capm2", "met5": "met5",
    "sd": "source/drain", "tap": "tap",
}

# conductor -> names in the Magic tech file's antenna and height lines
MAGIC_NAMES = {
    "poly": ("poly", "allpoly"),
    "li":   ("li", "allli"),
    "met1": ("m1", "allm1"),
    "met2": ("m2", "allm2"),
    "met3": ("m3", "allm3"),
    "met4": ("m4", "allm4"),
    "met5": ("m5", "allm5"),
}


def layer_map_path(kit):
    return kit.root / "libs.tech" / "klayout" / "tech" / f"{kit.pdk}.lyp"


def magic_tech_path(kit):
    return kit.root / "libs.tech" / "magic" / f"{kit.pdk}.tech"


def read_layer_map(path):
    """Kit layer name -> (GDS layer, datatype) from a KLayout .lyp file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"kit layer map {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise CheckError(f"kit layer map {path} can't be read: {error}") from None
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if match:
            found[name.split(" - ")[0].strip()] = (int(match.group(1)), int(match.group(2)))
    missing = sorted(set(LAYERS.values()) - set(found))
    if missing:
        raise CheckError(f"kit layer map {path} has no {', '.join(missing)}")
    return found


@dataclass
class AntennaRules:
    source: Path
    model: str
    ratio: dict              # conductor -> (area kind, gate ratio)
    thickness: dict          # conductor -> um


def read_antenna_rules(path):
    """Gate ratios and layer thicknesses from the Magic tech file's extract section."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"kit tech file {path} is missing")
    antenna, height, model = {}, {}, None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "antenna":
            for name in words[1].split(","):
                antenna[name] = (words[2], words[3])
        elif len(words) == 4 and words[0] == "height":
            for name in words[1].split(","):
                height[name] = words[3]
        elif len(words) == 2 and words[0] == "model" and words[1] in ("partial", "cumulative"):
            model = words[1]
    if not antenna:
        raise CheckError(f"kit tech file {path} has no antenna lines")
    ratio, thickness = {}, {}
    for conductor, (antenna_name, height_name) in MAGIC_NAMES.items():
        if antenna_name not in antenna or height_name not in height:
            raise CheckError(f"kit tech file {path} gives no antenna ratio or height "
                             f"for {antenna_name}")
        kind, value = antenna[antenna_name]
        try:
            ratio[conductor] = (kind, float(value))
            thickness[conductor] = float(height[height_name])
        except ValueError:
            raise CheckError(f"kit tech file {path}: unreadable antenna line for "
                             f"{antenna_name} ({kind} {value})") from None
        if kind not in ("surface", "sidewall"):
            raise CheckError(f"kit tech file {path}: unknown antenna area '{kind}' "
                             f"for {antenna_name}")
    return AntennaRules(path, model or "unstated", ratio, thickness)


# ============================================================================
# layout geometry
# ============================================================================

@dataclass
class Label:
    text: str
    conductor: str           # None when on no conductor's layer
    layer: tuple
    point: object            # db.Point


class Geometry:
    """Flattened, merged shapes of one cell, by check layer name."""

    def __init__(self, gds, cell, layer_map):
        import klayout.db as db

        self.db = db
        gds = Path(gds)
        if not gds.is_file():
            raise CheckError(f"GDS {gds} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise CheckError(f"GDS {gds} can't be read: {str(error).splitlines()[0]}") from None
        if self.layout.cells() == 0:
            raise CheckError(f"GDS {gds} holds no cell")
        self.top = self.layout.cell(cell)
        if self.top is None:
            names = ", ".join(c.name for c in self.layout.top_cells())
            raise CheckError(f"GDS {gds} has no cell {cell} (top cells: {names})")
        self.gds = gds
        self.layer_map = layer_map
        self.dbu = self.layout.dbu
        self.present = set()
        self.regions = {}
        for name, kit_name in LAYERS.items():
            gds_layer = layer_map[kit_name]
            index = self.layout.find_layer(*gds_layer)
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
                if not region.is_empty():
                    self.present.add(name)
            self.regions[name] = region.merged()
        self._derive()
        self.labels = self._labels()

    def _derive(self):
        r = self.regions
        r["sd"] = r["diff"] - r["poly"]
        r["gate"] = r["poly"] & r["diff"]
        r["via3_capm"] = r["via3"] & r["capm"]
        r["via3_m3"] = r["via3"] - r["capm"]
        r["via4_capm2"] = r["via4"] & r["capm2"]
        r["via4_m4"] = r["via4"] - r["capm2"]

    def _labels(self):
        db = self.db
        on = {}
        for conductor, prefix in LABELLED.items():
            for purpose in ("label", "pin", "drawing"):
                on[self.layer_map[f"{prefix}.{purpose}"]] = conductor
        labels = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            pair = (info.layer, info.datatype)
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                labels.append(Label(text.string, on.get(pair), pair, text.trans.disp))
        return labels

    def region(self, name):
        return self.regions[name]

    def need(self, *names):
        for name in names:
            if name not in self.present:
                pair = self.layer_map[LAYERS[name]]
                raise CheckError(f"layer {LAYERS[name]} ({pair[0]}/{pair[1]}) is missing "
                                 f"from {self.gds.name}")

    def spot(self, point):
        db = self.db
        return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))

    def um(self, box):
        box = box.to_dtype(self.dbu)
        return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"

    def area(self, region):
        return region.area() * self.dbu ** 2

    def perimeter(self, region):
        return region.perimeter() * self.dbu

    def seed(self, name):
        """Conductor shapes under every top-cell label of this name."""
        labels = [label for label in self.labels if label.text == name]
        if not labels:
            raise CheckError(f"no label {name} in cell {self.top.name}")
        seeds = {}
        for label in labels:
            if label.conductor is None:
                raise CheckError(f"label {name} is on layer {label.layer[0]}/{label.layer[1]}, "
                                 f"which is no conductor's label, pin or drawing layer")
            shapes = self.regions[label.conductor].interacting(self.spot(label.point))
            if shapes.is_empty():
                x, y = label.point.x * self.dbu, label.point.y * self.dbu
                raise CheckError(f"label {name} at ({x:.3f}, {y:.3f}) um lies on no "
                                 f"{label.conductor} shape")
            seeds[label.conductor] = seeds.get(label.conductor, self.db.Region()) + shapes
        return seeds


# ============================================================================
# net tracing
# ============================================================================

def trace(geometry, seeds):
    """Every conductor and cut shape connected to the seed shapes."""
    db = geometry.db
    names = {name for link in CONNECTIONS for name in link}
    net = {name: db.Region() for name in names}
    for name, region in seeds.items():
        net[name] = geometry.region(name).interacting(region)
    grown = True
    while grown:
        grown = False
        for lower, cut, upper in CONNECTIONS:
            for start, end in ((lower, upper), (upper, lower)):
                if net[start].is_empty():
                    continue
                cuts = geometry.region(cut).interacting(net[start])
                if cuts.is_empty():
                    continue
                reached = geometry.region(end).interacting(cuts)
                if (reached - net[end]).is_empty() and (cuts - net[cut]).is_empty():
                    continue
                net[end] = (net[end] + reached).merged()
                net[cut] = (net[cut] + cuts).merged()
                grown = True
    return net


def labels_on(geometry, net):
    names = set()
    for label in geometry.labels:
        if label.conductor and not net[label.conductor].interacting(
                geometry.spot(label.point)).is_empty():
            names.add(label.text)
    return sorted(names)


# ============================================================================
# report
# ============================================================================

def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


class Report:
    def __init__(self, check, out=None):
        self.check = check
        self.out = out or sys.stdout
        self.failures = []

    def note(self, text):
        print(f"{self.check}: {text}", file=self.out)

    def fail(self, reason):
        self.failures.append(reason)

    def finish(self, summary):
        if self.failures:
            self.note("FAIL " + "; ".join(self.failures))
            return False
        self.note("PASS " + summary)
        return True


# ============================================================================
# FG net
# ============================================================================

@dataclass
class FgNet:
    name: str
    net: dict
    gates: int = 0
    gate_area: float = 0.0
    top_plates: int = 0
    bottom_plates: int = 0
    forbidden: list = field(default_factory=list)


def fg_trace(geometry, name):
    net = trace(geometry, geometry.seed(name))
    found = FgNet(name, net)
    gates = net["poly"] & geometry.region("diff")
    found.gates = gates.merged().count()
    found.gate_area = geometry.area(gates)
    found.top_plates = net["capm"].count() + net["capm2"].count()
    found.bottom_plates = (net["met3"].overlapping(geometry.region("capm")).count()
                           + net["met4"].overlapping(geometry.region("capm2")).count())

    for layer, what in (("sd", "source/drain diffusion"), ("tap", "tap")):
        for polygon in net[layer].each():
            found.forbidden.append(f"{what} {geometry.um(polygon.bbox())}")
    for conductor, markers in RESISTORS.items():
        for marker in markers:
            body = net[conductor] & geometry.region(marker)
            for polygon in body.merged().each():
                found.forbidden.append(f"{conductor} resistor body ({LAYERS[marker]}) "
                                       f"{geometry.um(polygon.bbox())}")
    return found


@dataclass
class AntennaRow:
    conductor: str
    area: float              # um2, top surface
    sidewall: float          # um2, perimeter times thickness
    area_ratio: float
    kit_ratio: float         # the kit's kind of area over gate area
    kind: str
    limit: float
    limit_of: str = ""


def antenna(geometry, found, rules):
    """Metal-to-gate area ratios of a traced net, per layer then cumulative."""
    if found.gate_area <= 0:
        raise CheckError(f"{found.name} has no gate area, so no antenna ratio")
    rows = []
    shapes = dict(found.net)
    shapes["poly"] = found.net["poly"] - geometry.region("diff")
    for conductor in ("poly",) + METALS:
        region = shapes[conductor]
        if region.is_empty():
            continue
        area = geometry.area(region)
        sidewall = geometry.perimeter(region) * rules.thickness[conductor]
        kind, limit = rules.ratio[conductor]
        counted = sidewall if kind == "sidewall" else area
        rows.append(AntennaRow(conductor, area, sidewall, area / found.gate_area,
                               counted / found.gate_area, kind, limit))
    metals = [row for row in rows if row.conductor in METALS]
    if metals:
        kinds = {row.kind for row in metals}
        kind = kinds.pop() if len(kinds) == 1 else "mixed"
        area = sum(row.area for row in metals)
        sidewall = sum(row.sidewall for row in metals)
        ratio = sum(row.kit_ratio for row in metals)
        rows.append(AntennaRow("cumulative", area, sidewall, area / found.gate_area,
                               ratio, kind, metals[-1].limit, metals[-1].conductor))
    return rows


def fg_net(geometry, names, rules, report, gates=None):
    """Trace each FG; with gates given, each must reach exactly that many
    MOS gates, so that an FG split in two fails."""
    geometry.need("poly", "diff")
    summary = []
    for name in names:
        found = fg_trace(geometry, name)
        for layer, printed in TRACED.items():
            region = found.net[layer]
            if not region.is_empty():
                report.note(f"{name} on {printed}: {count(region.count(), 'shape')}, "
                            f"{geometry.area(region):.3f} um2")
        report.note(f"{name} reaches {count(found.gates, 'MOS gate')} "
                    f"({found.gate_area:.3f} um2), {count(found.top_plates, 'MiM top plate')}, "
                    f"{count(found.bottom_plates, 'MiM bottom plate')}")
        for item in found.forbidden:
            report.note(f"{name} reaches {item}")
        if found.forbidden:
            more = len(found.forbidden) - 1
            report.fail(f"{name} reaches {found.forbidden[0]}"
                        + (f" and {more} more" if more else ""))
        if found.gates == 0:
            report.fail(f"{name} reaches no MOS gate")
        elif gates is not None and found.gates != gates:
            report.fail(f"{name} reaches {count(found.gates, 'MOS gate')}, {gates} expected")
        if found.top_plates + found.bottom_plates == 0:
            report.fail(f"{name} reaches no capacitor plate")

        if found.gates:
            report.note(f"{name} antenna figures from {rules.source} (model {rules.model})")
            for row in antenna(geometry, found, rules):
                verdict = "under" if row.kit_ratio < row.limit else "NOT under"
                of = f" ({row.limit_of} figure)" if row.limit_of else ""
                report.note(f"{name} antenna {row.conductor:<10} area {row.area:8.3f} um2 "
                            f"ratio {row.area_ratio:7.3f}, {row.kind} ratio {row.kit_ratio:7.3f} "
                            f"{verdict} kit {row.limit:g}{of}")
        plates = found.top_plates + found.bottom_plates
        summary.append(f"{name}: {count(found.gates, 'MOS gate')}, "
                       f"{count(plates, 'capacitor plate')}, no diffusion, tap or resistor")
    return "; ".join(summary)


# ============================================================================
# guard ring
# ============================================================================

DEVICE_LAYERS = ("diff", "gate", "nwell", "capm", "capm2")


def guard_ring(geometry, ground, report):
    db = geometry.db
    geometry.need("tap", "psdm")
    ptap = ((geometry.region("tap") & geometry.region("psdm")) - geometry.region("nwell")).merged()
    rings = [polygon for polygon in ptap.each() if polygon.holes() > 0]
    report.note(f"p+ tap outside n-well: {count(ptap.count(), 'piece')}, "
                f"{len(rings)} with a hole")
    if not rings:
        report.fail("p+ tap forms no closed ring")
        return ""
    if len(rings) > 1:
        report.fail(f"p+ tap forms {len(rings)} closed rings, one expected")
        return ""
    ring = rings[0]
    report.note(f"ring {geometry.um(ring.bbox())}, {count(ring.holes(), 'hole')}")
    if ring.holes() != 1:
        report.fail(f"p+ tap ring has {ring.holes()} holes, one expected")
        return ""

    ring_region = db.Region(ring)
    inside = db.Region(db.Polygon([point for point in ring.each_point_hole(0)]))
    devices = {name: geometry.region(name).merged() for name in DEVICE_LAYERS}
    devices["tap"] = (geometry.region("tap") - ring_region).merged()
    total, outside = 0, []
    for name, region in devices.items():
        total += region.count()
        for polygon in region.not_inside(inside).each():
            where = "over" if ring_region.interacting(db.Region(polygon)).count() else "outside"
            outside.append(f"{name} {geometry.um(polygon.bbox())} {where} the ring")
    counts = ", ".join(f"{name} {region.count()}" for name, region in devices.items()
                       if not region.is_empty())
    report.note(f"ring encloses {total - len(outside)} of {total} device shapes ({counts})")
    for item in outside:
        report.note(item)
    if outside:
        report.fail(f"{count(len(outside), 'device shape')} not inside the ring, "
                    f"first {outside[0]}")

    net = trace(geometry, {"tap": ring_region})
    reached = labels_on(geometry, net)
    report.note(f"ring net carries labels: {', '.join(reached) or 'none'}")
    if ground not in reached:
        report.fail(f"ring is not tied to {ground} (its net carries "
                    f"{', '.join(reached) or 'no label'})")
    others = [name for name in reached if name != ground]
    if ground in reached and others:
        report.fail(f"ring net carries {', '.join(others)} as well as {ground}")
    return f"one p+ ring, {total} device shapes inside, tied to {ground}"


# ============================================================================
# command line
# ============================================================================

CHECKS = ("fg_net", "guard_ring")


def run(gds, cell, fg_names, ground="VSS", kit_name="sky130", checks=CHECKS, out=None, gates=None):
    """The named checks on one GDS; True when every one passes."""
    out = out or sys.stdout
    try:
        kit = kits.get(kit_name)
        layer_map = read_layer_map(layer_map_path(kit))
        rules = read_antenna_rules(magic_tech_path(kit))
        geometry = Geometry(gds, cell, layer_map)
    except (CheckError, kits.KitError) as error:
        for check in checks:
            print(f"{check}: FAIL {error}", file=out)
        return False
    except Exception as error:
        for check in checks:
            print(f"{check}: FAIL crashed: {type(error).__name__}: {error}", file=out)
        return False
    print(f"{gds} cell {cell}, layers from {layer_map_path(kit)}", file=out)

    bodies = {
        "fg_net":     lambda report: fg_net(geometry, fg_names, rules, report, gates),
        "guard_ring": lambda report: guard_ring(geometry, ground, report),
    }
    passed = True
    for check in checks:
        report = Report(check, out)
        summary = ""
        try:
            summary = bodies[check](report)
        except CheckError as error:
            report.fail(str(error))
        except Exception as error:
            report.fail(f"crashed: {type(error).__name__}: {error}")
        passed = report.finish(summary) and passed
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kobfgsizer.layoutcheck",
                                     description="FG net and guard ring checks of a cell's GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the GDS file's name)")
    parser.add_argument("--fg", nargs="+", required=True, help="labels of the floating gates")
    parser.add_argument("--ground", default="VSS", help="label that the guard ring is tied to")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--only", nargs="+", choices=CHECKS, default=list(CHECKS))
    parser.add_argument("--gates", type=int, help="MOS gates that each floating gate must reach")
    args = parser.parse_args(argv)
    cell = args.cell or Path(args.gds).stem
    return 0 if run(args.gds, cell, args.fg, args.ground, args.kit, args.only, gates=args.gates) else 1


if __name__ == "__main__":
    sys.exit(main())
