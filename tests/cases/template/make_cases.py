# Template check cases

import argparse
import os

import klayout.db as db

EDGES = ("left", "bottom", "right", "top")
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
LI1 = (67, 20)
MCON = (67, 44)
LI1_PIN = (67, 16)
LI1_LABEL = (67, 5)
MET1 = (68, 20)
MET1_PIN = (68, 16)
MET1_LABEL = (68, 5)
BOUNDARY = (235, 4)

# Draw pin squares 170 nm wide, the narrowest li1
HALF_PIN = 85
MARGIN = 50
STEP = 5


def pair(text):
    offset, pitch = (int(value) for value in text.split(","))
    return offset, pitch


def arguments():
    parser = argparse.ArgumentParser(description="Write GDS and LEF pairs for the template check's tests.")
    parser.add_argument("--out", required=True, help="folder for CASE.gds and CASE.lef")
    parser.add_argument("--height", required=True, type=int)
    parser.add_argument("--site-width", required=True, type=int)
    parser.add_argument("--li1", required=True, type=pair)
    parser.add_argument("--met1", required=True, type=pair)
    parser.add_argument("--tracks", required=True, type=int)
    parser.add_argument("--rail-width", required=True, type=int)
    parser.add_argument("--split", required=True, type=int)
    parser.add_argument("--inset", required=True, type=int)
    parser.add_argument("--cell", help="name every cell this, instead of after its case")
    return parser.parse_args()


def grid(value):
    return int(round(value / STEP)) * STEP


# Describe the clean cell of two sites that every case starts from
class Base:
    def __init__(self, options):
        self.width = 2 * options.site_width
        self.height = options.height
        self.rail = options.rail_width
        width, height = self.width, self.height
        split = options.split
        self.split = split
        self.inset = options.inset
        self.layers = {
            "nwell": [MARGIN, split, width - MARGIN, height - MARGIN],
            "diff": [2 * MARGIN, grid(height * 0.15), width - 2 * MARGIN, grid(height * 0.3)],
            "tap": [2 * MARGIN, grid(height * 0.8), width - 2 * MARGIN, height - 2 * MARGIN],
            "nsdm": [MARGIN, MARGIN, width - MARGIN, split],
            "psdm": [MARGIN, split, width - MARGIN, height - MARGIN],
        }

        # islands of the other implant, each added by its own cases
        self.islands = []

        # rail mcons centred on both edges, one on each site centre line
        self.mcons = []
        for y in (0, height):
            x = options.site_width // 2
            while x < width:
                self.mcons.append(square((x, y)))
                x += options.site_width
        li1_offset, li1_pitch = options.li1
        met1_offset, met1_pitch = options.met1
        self.crossing_a = (li1_offset, met1_offset + 3 * met1_pitch)
        self.crossing_y = (li1_offset + li1_pitch, met1_offset + 5 * met1_pitch)
        x = li1_offset
        while x <= width:
            x += li1_pitch
        self.crossing_outside = (x, self.crossing_a[1])
        self.pins = {
            "A": square(self.crossing_a),
            "Y": square(self.crossing_y),
        }
        self.pinned = {"A", "Y"}
        self.labelled = {"A", "Y"}
        self.vgnd = [0, 0, width, self.rail // 2]
        self.vpwr = [0, height - self.rail // 2, width, height]


def square(point):
    x, y = point
    return [x - HALF_PIN, y - HALF_PIN, x + HALF_PIN, y + HALF_PIN]


def on_edge(point, edge, gap):
    # Place a pin square whose given edge lies gap nm beyond the crossing
    x, y = point
    side = 2 * HALF_PIN
    if edge == "left":
        return [x + gap, y - HALF_PIN, x + gap + side, y + HALF_PIN]
    if edge == "right":
        return [x - gap - side, y - HALF_PIN, x - gap, y + HALF_PIN]
    if edge == "bottom":
        return [x - HALF_PIN, y + gap, x + HALF_PIN, y + gap + side]
    return [x - HALF_PIN, y - gap - side, x + HALF_PIN, y - gap]


def moved(box, edge, width, height, distance):
    # Move one edge of a shape to the cell's edge, then distance nm past it
    left, bottom, right, top = box
    if edge == "left":
        left = -distance
    elif edge == "bottom":
        bottom = -distance
    elif edge == "right":
        right = width + distance
    else:
        top = height + distance
    return [left, bottom, right, top]


def write_gds(path, name, cell, extra_top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def box(layer, coordinates):
        top.shapes(layout.layer(*layer)).insert(db.Box(*coordinates))

    def label(layer, text, coordinates):
        x = (coordinates[0] + coordinates[2]) // 2
        y = (coordinates[1] + coordinates[3]) // 2
        top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))

    # Draw the boundary, wells, implants and diffusion
    box(BOUNDARY, [0, 0, cell.width, cell.height])
    for layer, coordinates in cell.layers.items():
        box(LAYERS[layer], coordinates)
    for layer, coordinates in cell.islands:
        box(LAYERS[layer], coordinates)
    for coordinates in cell.mcons:
        box(MCON, coordinates)

    # Draw the li1 signal pins and the met1 rails
    for pin, coordinates in cell.pins.items():
        box(LI1, coordinates)
        if pin in cell.pinned:
            box(LI1_PIN, coordinates)
        if pin in cell.labelled:
            label(LI1_LABEL, pin, coordinates)
    for pin, coordinates in (("VGND", cell.vgnd), ("VPWR", cell.vpwr)):
        box(MET1, coordinates)
        box(MET1_PIN, coordinates)
        label(MET1_LABEL, pin, coordinates)

    if extra_top:
        layout.create_cell(extra_top)
    layout.write(path)


def um(value):
    return f"{value / 1000:.3f}"


def rect(coordinates):
    return "RECT " + " ".join(um(value) for value in coordinates) + " ;"


def lef_text(name, cell, origin=(0, 0), size=True, height=None, a_use="SIGNAL", vpwr_direction="INOUT"):
    height = cell.height if height is None else height
    lines = [
        "# generated by tests/cases/template/make_cases.py",
        "VERSION 5.7 ;",
        "  BUSBITCHARS \"[]\" ;",
        "  DIVIDERCHAR \"/\" ;",
        f"MACRO {name}",
        "  CLASS CORE ;",
        f"  FOREIGN {name} ;",
        f"  ORIGIN {um(origin[0])} {um(origin[1])} ;",
    ]
    if size:
        lines.append(f"  SIZE {um(cell.width)} BY {um(height)} ;")
    lines.append("  SITE weft9t ;")
    pins = [
        ("A", "INPUT", a_use, "li1", cell.pins["A"]),
        ("Y", "OUTPUT", "SIGNAL", "li1", cell.pins["Y"]),
        ("VPWR", vpwr_direction, "POWER", "met1", cell.vpwr),
        ("VGND", "INOUT", "GROUND", "met1", cell.vgnd),
    ]
    for pin, direction, use, layer, coordinates in pins:
        lines.append(f"  PIN {pin}")
        lines.append(f"    DIRECTION {direction} ;")
        if use:
            lines.append(f"    USE {use} ;")
        lines += ["    PORT", f"      LAYER {layer} ;", f"        {rect(coordinates)}", "    END", f"  END {pin}"]
    lines += [f"END {name}", "END LIBRARY", ""]
    return "\n".join(lines)


def write_text(path, text):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)


def main():
    options = arguments()
    os.makedirs(options.out, exist_ok=True)
    written = []

    def case(case_name, change=None, lef=None, gds=True, extra_top=None, top_name=None):
        name = options.cell or case_name
        cell = Base(options)
        if change:
            change(cell)
        stem = os.path.join(options.out, case_name)
        if gds:
            write_gds(stem + ".gds", top_name or name, cell, extra_top)
        if lef is not False:
            write_text(stem + ".lef", (lef or lef_text)(name, cell))
        written.append(case_name)
        print(f"make_cases: {case_name}")
        return stem

    # Write the clean cell
    case("base")

    # Move each judged shape onto each edge, then 5 nm past it
    for layer in LAYERS:
        for edge in EDGES:
            for label, distance in (("on", 0), ("past", STEP)):
                def change(cell, layer=layer, edge=edge, distance=distance):
                    cell.layers[layer] = moved(cell.layers[layer], edge, cell.width, cell.height, distance)
                case(f"{layer}_{label}_{edge}", change)

    # Put an implant island exactly the inset from the split and the cell edges, then 5 nm closer to one
    for layer, sides in (("psdm", ("split", "left", "right", "bottom")), ("nsdm", ("split", "left", "right", "top"))):
        def change(cell, layer=layer, closer=None):
            left, right = cell.inset, cell.width - cell.inset
            if layer == "psdm":
                bottom, top = cell.inset, cell.split - cell.inset
            else:
                bottom, top = cell.split + cell.inset, cell.height - cell.inset
            if closer == "left":
                left -= STEP
            elif closer == "right":
                right += STEP
            elif closer == "bottom" or (closer == "split" and layer == "nsdm"):
                bottom -= STEP
            elif closer == "top" or (closer == "split" and layer == "psdm"):
                top += STEP
            cell.islands.append((layer, [left, bottom, right, top]))
        case(f"{layer}_island", change)
        for side in sides:
            case(f"{layer}_island_{side}", lambda cell, change=change, side=side: change(cell, closer=side))

    # Move a rail mcon 5 nm off its site centre line, 5 nm off the edge, or leave it out
    def mcon_off_line(cell):
        left, bottom, right, top = cell.mcons[0]
        cell.mcons[0] = [left + STEP, bottom, right + STEP, top]
    case("mcon_off_line", mcon_off_line)

    def mcon_off_edge(cell):
        left, bottom, right, top = cell.mcons[-1]
        cell.mcons[-1] = [left, bottom - STEP, right, top - STEP]
    case("mcon_off_edge", mcon_off_edge)

    def mcon_missing(cell):
        del cell.mcons[1]
    case("mcon_missing", mcon_missing)

    # Touch a crossing with each pin edge, then move the pin 5 nm off it
    for edge in EDGES:
        for label, gap in (("edge", 0), ("off", STEP)):
            def change(cell, edge=edge, gap=gap):
                cell.pins["A"] = on_edge(cell.crossing_a, edge, gap)
            case(f"pin_{label}_{edge}", change)

    # Break the pins in other ways
    def drop_y(cell):
        cell.pinned.discard("Y")
        cell.labelled.discard("Y")
    case("pin_missing", drop_y)

    def unlabel_y(cell):
        cell.labelled.discard("Y")
    case("pin_unlabelled", unlabel_y)

    def outside(cell):
        cell.pins["A"] = square(cell.crossing_outside)
    case("pin_outside", outside)

    def off_left(cell):
        cell.pins["A"] = on_edge(cell.crossing_a, "left", STEP)
    case("pin_no_use", off_left, lef=lambda name, cell: lef_text(name, cell, a_use=None))
    case("power_input", lef=lambda name, cell: lef_text(name, cell, vpwr_direction="INPUT"))

    # Draw the VGND rail across the bottom edge, as the real cells do
    def rail_past(cell):
        cell.vgnd = [0, -cell.rail // 2, cell.width, cell.rail // 2]
    case("met1_past_bottom", rail_past)

    # Spoil the files
    case("gds_missing", gds=False)
    case("lef_missing", lef=False)
    stem = case("gds_truncated")
    with open(stem + ".gds", "rb") as handle:
        data = handle.read()
    with open(stem + ".gds", "wb") as handle:
        handle.write(data[: len(data) // 2])
    stem = case("gds_is_lef", gds=False)
    write_text(stem + ".gds", open(stem + ".lef", encoding="ascii").read())
    case("gds_two_tops", extra_top="SPARE")
    case("gds_top_name", top_name="OTHER")
    case("lef_no_size", lef=lambda name, cell: lef_text(name, cell, size=False))
    case("lef_origin", lef=lambda name, cell: lef_text(name, cell, origin=(STEP, 0)))
    case("lef_height", lef=lambda name, cell: lef_text(name, cell, height=cell.height + options.met1[1]))
    case("lef_two_macros", lef=lambda name, cell: lef_text(name, cell) + lef_text(name + "_SPARE", cell))
    stem = case("lef_truncated")
    text = open(stem + ".lef", encoding="ascii").read()
    write_text(stem + ".lef", text[: len(text) // 2])

    write_text(os.path.join(options.out, "cases.txt"), "\n".join(written) + "\n")


if __name__ == "__main__":
    main()
