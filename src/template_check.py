# Template check of one cell

import argparse
import os
import re
import sys

try:
    import klayout.db as db
except ImportError:
    print(f"template: {sys.executable} has no klayout module", file=sys.stderr)
    sys.exit(1)

JUDGED = [
    ("nwell", 64, 20),
    ("diff", 65, 20),
    ("tap", 65, 44),
    ("nsdm", 93, 44),
    ("psdm", 94, 20),
]
NSDM = next(pair for name, *pair in JUDGED if name == "nsdm")
PSDM = next(pair for name, *pair in JUDGED if name == "psdm")
MCON = (67, 44)
LI1_PIN = (67, 16)
LI1_LABEL = (67, 5)
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Exit 1 on bad arguments, as for any other bad input
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"template: {message}", file=sys.stderr)
        sys.exit(1)


def parse_pair(text):
    match = re.fullmatch(r"\s*(\d+)\s*,\s*(\d+)\s*", text)
    if not match or int(match.group(2)) <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not OFFSET,PITCH in whole nm with a positive pitch")
    return int(match.group(1)), int(match.group(2))


def positive(text):
    if not re.fullmatch(r"\d+", text) or int(text) <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive whole number")
    return int(text)


def arguments():
    parser = Parser(
        description="Check one cell's GDS and LEF against the row template. Lengths are whole nm.")
    parser.add_argument("--gds", required=True, help="GDS that Magic wrote")
    parser.add_argument("--lef", required=True, help="LEF abstract of the same cell")
    parser.add_argument("--height", required=True, type=positive, help="cell height, nm")
    parser.add_argument("--li1", required=True, type=parse_pair, help="vertical li1 tracks, OFFSET,PITCH in nm")
    parser.add_argument("--met1", required=True, type=parse_pair, help="horizontal met1 tracks, OFFSET,PITCH in nm")
    parser.add_argument("--tracks", required=True, type=positive, help="number of met1 tracks")
    parser.add_argument("--site", required=True, type=positive, help="site width, nm")
    parser.add_argument("--split", required=True, type=positive, help="height of the nsdm/psdm split, nm")
    parser.add_argument("--inset", required=True, type=positive,
                        help="least distance of an implant island from the split and the cell edges, nm")
    return parser.parse_args()


# Read the LEF abstract

def lef_tokens(path):
    if not os.path.isfile(path):
        raise InputError(f"LEF {path} is missing")
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"LEF {path} cannot be read: {error}")
    text = re.sub(r"#[^\n]*", "", text)
    return text.replace(";", " ; ").split()


class LefReader:
    def __init__(self, path):
        self.path = path
        self.tokens = lef_tokens(path)
        self.index = 0

    def fail(self, message):
        raise InputError(f"LEF {self.path} is garbled: {message}")

    def next(self, where):
        if self.index >= len(self.tokens):
            self.fail(f"it ends inside {where}")
        token = self.tokens[self.index]
        self.index += 1
        return token

    def statement(self, first, where):
        words = [first]
        while True:
            token = self.next(where)
            if token == ";":
                return words
            words.append(token)

    def block_end(self, name, where):
        # Skip a named block such as SITE or UNITS up to its END line
        while True:
            token = self.next(where)
            if token == "END" and self.index < len(self.tokens) and self.tokens[self.index] == name:
                self.index += 1
                return

    def geometry(self, where):
        while True:
            token = self.next(where)
            if token == "END":
                return
            self.statement(token, where)

    def pin(self, name, where):
        where = f"{where} PIN {name}"
        pin = {"name": name, "direction": None, "use": None}
        while True:
            token = self.next(where)
            if token == "END":
                closing = self.next(where)
                if closing != name:
                    self.fail(f"PIN {name} is closed by END {closing}")
                return pin
            if token == "PORT":
                self.geometry(where)
                continue
            words = self.statement(token, where)
            if words[0] in ("DIRECTION", "USE") and len(words) >= 2:
                pin[words[0].lower()] = words[1].upper()

    def number(self, text, what):
        try:
            return float(text)
        except ValueError:
            self.fail(f"{what} '{text}' is not a number")

    def macro(self, name):
        where = f"MACRO {name}"
        macro = {"name": name, "origin": None, "size": None, "pins": []}
        while True:
            token = self.next(where)
            if token == "END":
                closing = self.next(where)
                if closing != name:
                    self.fail(f"MACRO {name} is closed by END {closing}")
                return macro
            if token == "PIN":
                macro["pins"].append(self.pin(self.next(where), where))
                continue
            if token in ("OBS", "DENSITY"):
                self.geometry(where)
                continue
            words = self.statement(token, where)
            if words[0] == "ORIGIN":
                if len(words) != 3:
                    self.fail(f"ORIGIN of {name} is not 'ORIGIN X Y ;'")
                macro["origin"] = (self.number(words[1], "ORIGIN x"), self.number(words[2], "ORIGIN y"))
            elif words[0] == "SIZE":
                if len(words) != 4 or words[2] != "BY":
                    self.fail(f"SIZE of {name} is not 'SIZE W BY H ;'")
                macro["size"] = (self.number(words[1], "SIZE width"), self.number(words[3], "SIZE height"))

    def read(self):
        macros = []
        while self.index < len(self.tokens):
            token = self.next("the library")
            if token == "MACRO":
                macros.append(self.macro(self.next("MACRO")))
            elif token == "END":
                closing = self.next("END")
                if closing != "LIBRARY":
                    self.fail(f"END {closing} outside any block")
            elif token in ("SITE", "UNITS", "PROPERTYDEFINITIONS", "LAYER", "VIA", "VIARULE"):
                name = token if token in ("UNITS", "PROPERTYDEFINITIONS") else self.next(token)
                self.block_end(name, f"{token} {name}")
            else:
                self.statement(token, "the library")
        if len(macros) != 1:
            raise InputError(f"LEF {self.path} holds {len(macros)} macros, not exactly one")
        macro = macros[0]
        if macro["size"] is None:
            raise InputError(f"LEF {self.path} gives MACRO {macro['name']} no SIZE")
        if macro["origin"] is None:
            raise InputError(f"LEF {self.path} gives MACRO {macro['name']} no ORIGIN")
        return macro


def signal_pins(macro):
    names = []
    for pin in macro["pins"]:
        use = pin["use"]
        if use == "SIGNAL" or (pin["direction"] in ("INPUT", "OUTPUT") and use not in ("POWER", "GROUND")):
            names.append(pin["name"])
    return names


# Read the GDS

def read_gds(path):
    if not os.path.isfile(path):
        raise InputError(f"GDS {path} is missing")
    with open(path, "rb") as handle:
        if handle.read(len(GDS_HEADER)) != GDS_HEADER:
            raise InputError(f"GDS {path} does not begin with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"GDS {path} is garbled: {error}")
    return layout


def to_dbu(layout, microns, what):
    value = microns / layout.dbu
    if abs(value - round(value)) > 1e-6:
        raise InputError(f"{what} ({microns} um) is off the GDS grid of {layout.dbu} um")
    return int(round(value))


def nm_to_dbu(layout, nm, what):
    return to_dbu(layout, nm / 1000.0, what)


def shapes(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        yield iterator.shape(), iterator.trans()
        iterator.next()


def main():
    options = arguments()
    findings = []
    try:
        macro = LefReader(options.lef).read()
        layout = read_gds(options.gds)
        name = macro["name"]

        # Find the one top cell
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"GDS {options.gds} holds {len(tops)} top cells, not exactly one")
        top = tops[0]
        if top.name != name:
            raise InputError(f"GDS top cell {top.name} is not the LEF macro {name}")

        # Take the boundary from the LEF
        if macro["origin"] != (0.0, 0.0):
            raise InputError(f"LEF ORIGIN of {name} is {macro['origin'][0]:.3f} {macro['origin'][1]:.3f}, not 0 0")
        width = to_dbu(layout, macro["size"][0], "LEF width")
        height = to_dbu(layout, macro["size"][1], "LEF height")
        expected = nm_to_dbu(layout, options.height, "template height")
        if height != expected:
            raise InputError(f"LEF height of {name} is {macro['size'][1]:.3f} um, not the template's "
                             f"{options.height / 1000.0:.3f} um")
        if width <= 0:
            raise InputError(f"LEF width of {name} is {macro['size'][0]} um")
        li1_offset, li1_pitch = (nm_to_dbu(layout, value, "li1 track") for value in options.li1)
        met1_offset, met1_pitch = (nm_to_dbu(layout, value, "met1 track") for value in options.met1)
        site = nm_to_dbu(layout, options.site, "site width")
        split = nm_to_dbu(layout, options.split, "implant split")
        inset = nm_to_dbu(layout, options.inset, "island inset")
        if split >= height:
            raise InputError(f"implant split {options.split} nm lies at or above the cell height {options.height} nm")
    except InputError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1

    def um(value):
        text = f"{value * layout.dbu:.6f}".rstrip("0")
        whole, fraction = text.split(".")
        return f"{whole}.{fraction.ljust(3, '0')}"

    def box_text(box):
        return f"({um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)})"

    # Judge every shape on the well, diffusion and implant layers
    for layer_name, layer, datatype in JUDGED:
        for shape, trans in shapes(layout, top, layer, datatype):
            if shape.is_text():
                continue
            box = shape.polygon.transformed(trans).bbox()
            past = [
                ("left", -box.left),
                ("bottom", -box.bottom),
                ("right", box.right - width),
                ("top", box.top - height),
            ]
            for edge, distance in past:
                if distance > 0:
                    findings.append(f"{layer_name} {layer}/{datatype} shape {box_text(box)} "
                                    f"reaches {um(distance)} um past the {edge} edge")

    # Judge the implant on the wrong side of the split: nsdm above it, psdm below it
    sides = (
        ("nsdm", NSDM, db.Box(0, split, width, height), "above"),
        ("psdm", PSDM, db.Box(0, 0, width, split), "below"),
    )
    for layer_name, (layer, datatype), side, where in sides:
        region = db.Region()
        for shape, trans in shapes(layout, top, layer, datatype):
            if not shape.is_text():
                region.insert(shape.polygon.transformed(trans))
        for polygon in (region.merged() & db.Region(side)).each():
            box = polygon.bbox()
            gaps = [
                ("the split", box.bottom - split if where == "above" else split - box.top),
                ("the left edge", box.left),
                ("the right edge", width - box.right),
                ("the bottom edge", box.bottom),
                ("the top edge", height - box.top),
            ]
            close = [f"{edge} ({um(max(gap, 0))} um)" for edge, gap in gaps if gap < inset]
            if close:
                findings.append(f"{layer_name} island {box_text(box)} {where} the split lies less than "
                                f"{um(inset)} um from {', '.join(close)}")

    # Judge the rail mcons: centred on the edge, one on each site's centre line
    lines = list(range(site // 2, width, site))
    for edge, y in (("bottom", 0), ("top", height)):
        found = set()
        for shape, trans in shapes(layout, top, *MCON):
            if shape.is_text():
                continue
            box = shape.polygon.transformed(trans).bbox()
            if box.bottom > y or box.top < y:
                continue
            centre_x2 = box.left + box.right
            if box.bottom + box.top != 2 * y:
                findings.append(f"rail mcon {box_text(box)} is not centred on the {edge} edge")
            if centre_x2 % 2 or centre_x2 // 2 not in lines:
                findings.append(f"rail mcon {box_text(box)} on the {edge} edge is off the site centre lines")
            else:
                found.add(centre_x2 // 2)
        for x in lines:
            if x not in found:
                findings.append(f"no rail mcon on the {edge} edge at the site centre line x = {um(x)} um")

    # Collect the track crossings inside the cell
    crossings = []
    x = li1_offset
    while x <= width:
        for track in range(options.tracks):
            y = met1_offset + track * met1_pitch
            if 0 <= y <= height:
                crossings.append(db.Point(x, y))
        x += li1_pitch

    # Join each li1 pin shape to the label that names it
    labels = []
    for shape, trans in shapes(layout, top, *LI1_LABEL):
        if shape.is_text():
            text = shape.text.transformed(trans)
            labels.append((text.string, db.Point(text.x, text.y)))
    pin_shapes = {}
    for shape, trans in shapes(layout, top, *LI1_PIN):
        if shape.is_text():
            continue
        polygon = shape.polygon.transformed(trans)
        for label, point in labels:
            if polygon.inside(point):
                pin_shapes.setdefault(label, []).append(polygon)

    # Judge every signal pin
    for pin in signal_pins(macro):
        polygons = pin_shapes.get(pin, [])
        if not polygons:
            findings.append(f"pin {pin}: no li1 pin shape {LI1_PIN[0]}/{LI1_PIN[1]} "
                            f"holds a label {pin} on {LI1_LABEL[0]}/{LI1_LABEL[1]}")
            continue
        if not any(polygon.inside(point) for polygon in polygons for point in crossings):
            drawn = " ".join(box_text(polygon.bbox()) for polygon in polygons)
            findings.append(f"pin {pin}: no li1/met1 track crossing inside the cell lies on its pin shape {drawn}")

    for finding in findings:
        print(f"{name}: {finding}")
    if findings:
        print(f"template: {name} fail ({len(findings)} findings)")
        return 1
    print(f"template: {name} pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
