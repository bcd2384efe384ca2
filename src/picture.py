# Datasheet pictures of a cell

import argparse
import math
import os
import re
import sys
import tempfile
from xml.sax.saxutils import escape

GDS_HEADER = b"\x00\x06\x00\x02"

# Drawn layers, bottom first: name, layer, datatype, colour, fill opacity
LAYERS = [
    ("nwell", 64, 20, "#c9b458", 0.30),
    ("diff", 65, 20, "#2e9e3e", 0.55),
    ("tap", 65, 44, "#7a5230", 0.55),
    ("poly", 66, 20, "#d2232a", 0.60),
    ("licon1", 66, 44, "#202020", 0.85),
    ("li1", 67, 20, "#8a4fc4", 0.45),
    ("mcon", 67, 44, "#1aa6b7", 0.85),
    ("met1", 68, 20, "#2f6fc0", 0.35),
]
LABELS = [(67, 5, "#3d1466"), (68, 5, "#0d2d57")]
BOUNDARY = (235, 4)

LAYOUT_WIDTH = 600
LAYOUT_HEIGHT = 400
LEGEND_HEIGHT = 30
LEGEND_STEP = 75
LABEL_PX = 12
MARGIN_DBU_FRACTION = 0.04

SYMBOL_SCALE = 2
SYMBOL_MARGIN = 12
SYMBOL_FONT = 52
SYMBOL_BASELINE = 0.9
SYMBOL_COLOURS = {4: "#1a1a1a", 5: "#b22200", 7: "#5a5a5a"}
SYMBOL_COLOUR = "#1a1a1a"


class InputError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Exit 1 on bad arguments, as for any other bad input
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"picture: {message}", file=sys.stderr)
        sys.exit(1)


def arguments():
    parser = Parser(description="Draw a cell's layout or symbol as a small SVG.")
    views = parser.add_subparsers(dest="view", required=True, parser_class=Parser)
    layout = views.add_parser("layout", help="layout from the cell's GDS")
    layout.add_argument("--gds", required=True)
    layout.add_argument("--cell", required=True)
    layout.add_argument("--out", required=True)
    symbol = views.add_parser("symbol", help="xschem symbol")
    symbol.add_argument("--sym", required=True)
    symbol.add_argument("--out", required=True)
    return parser.parse_args()


def number(value):
    if float(value).is_integer():
        return str(int(value))
    return f"{value:.3f}".rstrip("0")


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    if not os.path.isdir(folder):
        raise InputError(f"output folder {folder} does not exist")
    handle, scratch = tempfile.mkstemp(prefix=".picture-", suffix=".svg", dir=folder)
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(text)
        os.chmod(scratch, 0o644)
        os.replace(scratch, path)
    except BaseException:
        if os.path.exists(scratch):
            os.remove(scratch)
        raise


# Layout

def read_gds(path):
    if not os.path.isfile(path):
        raise InputError(f"GDS {path} is missing")
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise InputError(f"GDS {path} cannot be read: {error}")
    if head != GDS_HEADER:
        raise InputError(f"GDS {path} does not begin with a GDS header record")
    try:
        import klayout.db as db
    except ImportError:
        raise InputError(f"{sys.executable} has no klayout module")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"GDS {path} is garbled: {error}")
    return db, layout


def region_of(db, layout, cell, layer, datatype):
    region = db.Region()
    index = layout.find_layer(layer, datatype)
    if index is None:
        return region
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            region.insert(shape.polygon.transformed(iterator.trans()))
        iterator.next()
    return region.merged()


def texts_of(layout, cell, layer, datatype):
    found = []
    index = layout.find_layer(layer, datatype)
    if index is None:
        return found
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.x, text.y))
        iterator.next()
    return sorted(found)


def draw_layout(gds, name):
    db, layout = read_gds(gds)
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"GDS {gds} holds no cell {name}")

    # Merge each drawn layer
    regions = [(entry, region_of(db, layout, cell, entry[1], entry[2])) for entry in LAYERS]
    drawn = db.Box()
    for _, region in regions:
        drawn += region.bbox()
    if drawn.empty():
        raise InputError(f"cell {name} in {gds} has no shapes on the drawn layers")

    # Take the boundary, or the bounding box without one
    boundary = region_of(db, layout, cell, *BOUNDARY)
    outline = boundary.bbox() if not boundary.is_empty() else cell.bbox()

    # Fit the drawing and its margin into the picture
    extent = drawn + outline
    margin = int(math.ceil(MARGIN_DBU_FRACTION * max(extent.width(), extent.height())))
    left = extent.left - margin
    top = extent.top + margin
    width = extent.width() + 2 * margin
    height = extent.height() + 2 * margin
    scale = min(LAYOUT_WIDTH / width, LAYOUT_HEIGHT / height)
    offset_x = (LAYOUT_WIDTH - width * scale) / 2
    picture_height = int(math.ceil(height * scale)) + LEGEND_HEIGHT
    stroke = max(1, round(1.2 / scale))

    def x_of(x):
        return x - left

    def y_of(y):
        return top - y

    def path_of(polygon):
        loops = [list(polygon.each_point_hull())]
        loops += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        parts = []
        for loop in loops:
            points = " L".join(f"{x_of(point.x)} {y_of(point.y)}" for point in loop)
            parts.append(f"M{points} Z")
        return " ".join(parts)

    lines = [
        '<?xml version="1.0" encoding="UTF-8"?>',
        f"<!-- Drawn by weft's picture.py from the GDS of {escape(name)}. Do not edit. -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{LAYOUT_WIDTH}" height="{picture_height}" '
        f'viewBox="0 0 {LAYOUT_WIDTH} {picture_height}" font-family="DejaVu Sans, Arial, sans-serif">',
        f'<rect width="{LAYOUT_WIDTH}" height="{picture_height}" fill="#ffffff"/>',
        f'<g transform="translate({number(round(offset_x, 3))} 0) scale({scale:.6f})">',
    ]

    # Draw the layers in order
    for (layer_name, layer, datatype, colour, opacity), region in regions:
        paths = sorted(path_of(polygon) for polygon in region.each())
        for path in paths:
            lines.append(f'<path class="{layer_name}" d="{path}" fill="{colour}" fill-opacity="{opacity}" '
                         f'fill-rule="evenodd" stroke="{colour}" stroke-width="{stroke}"/>')

    # Outline the boundary
    lines.append(f'<rect class="boundary" x="{x_of(outline.left)}" y="{y_of(outline.top)}" '
                 f'width="{outline.width()}" height="{outline.height()}" fill="none" stroke="#000000" '
                 f'stroke-width="{stroke}" stroke-dasharray="{6 * stroke} {3 * stroke}"/>')

    # Write the pin labels
    font = round(LABEL_PX / scale)
    for layer, datatype, colour in LABELS:
        for text, x, y in texts_of(layout, cell, layer, datatype):
            lines.append(f'<text class="label" x="{x_of(x)}" y="{y_of(y) + font // 3}" font-size="{font}" '
                         f'font-weight="bold" text-anchor="middle" fill="{colour}" stroke="#ffffff" '
                         f'stroke-width="{3 * stroke}" paint-order="stroke">{escape(text)}</text>')
    lines.append("</g>")

    # Add the legend
    legend_y = picture_height - LEGEND_HEIGHT + 8
    start = (LAYOUT_WIDTH - LEGEND_STEP * len(LAYERS)) // 2
    lines.append('<g class="legend" font-size="12">')
    for position, (layer_name, _, _, colour, opacity) in enumerate(LAYERS):
        x = start + position * LEGEND_STEP
        lines.append(f'<rect x="{x}" y="{legend_y}" width="14" height="14" fill="{colour}" '
                     f'fill-opacity="{opacity}" stroke="{colour}"/>')
        lines.append(f'<text x="{x + 19}" y="{legend_y + 12}">{layer_name}</text>')
    lines.append("</g>")
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


# Symbol

FIELDS = {"L": 4, "B": 4, "A": 5, "N": 4}
HEADERS = set("vGKVSEF")


def symbol_tokens(path):
    if not os.path.isfile(path):
        raise InputError(f"symbol {path} is missing")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"symbol {path} cannot be read: {error}")

    # Split into words and brace groups, each with its line number
    tokens = []
    index = 0
    line = 1
    while index < len(text):
        char = text[index]
        if char == "\n":
            line += 1
            index += 1
        elif char.isspace():
            index += 1
        elif char == "{":
            start_line = line
            depth = 0
            body = []
            while True:
                if index >= len(text):
                    raise InputError(f"symbol {path} line {start_line}: a brace is never closed")
                char = text[index]
                if char == "\\" and index + 1 < len(text):
                    body.append(text[index:index + 2])
                    line += text[index + 1] == "\n"
                    index += 2
                    continue
                if char == "\n":
                    line += 1
                if char == "{":
                    depth += 1
                    if depth == 1:
                        index += 1
                        continue
                elif char == "}":
                    depth -= 1
                    if depth == 0:
                        index += 1
                        break
                body.append(char)
                index += 1
            tokens.append(("group", "".join(body), start_line, line))
        elif char == "}":
            raise InputError(f"symbol {path} line {line}: a closing brace without an opening one")
        else:
            start = index
            while index < len(text) and not text[index].isspace() and text[index] not in "{}":
                index += 1
            tokens.append(("word", text[start:index], line, line))
    return tokens


def attributes(text):
    found = {}
    for match in re.finditer(r'(\w+)=("(?:[^"\\]|\\.)*"|\S*)', text):
        value = match.group(2)
        if value.startswith('"'):
            value = value[1:-1]
        found[match.group(1)] = value
    return found


def read_symbol(path):
    tokens = symbol_tokens(path)
    records = []
    position = 0
    last_line = 0

    def garbled(line, message):
        raise InputError(f"symbol {path} line {line} is garbled: {message}")

    def take(kind, line, what):
        nonlocal position
        if position >= len(tokens):
            garbled(line, f"it ends before {what}")
        token = tokens[position]
        if token[0] != kind:
            found = f"'{token[1]}'" if token[0] == "word" else f"{{{token[1]}}}"
            garbled(token[2], f"{found} stands where {what} should")
        position += 1
        return token

    def value(line, what):
        token = take("word", line, what)
        try:
            result = float(token[1])
        except ValueError:
            garbled(token[2], f"{what} '{token[1]}' is not a number")
        if not math.isfinite(result):
            garbled(token[2], f"{what} '{token[1]}' is not a finite number")
        return result

    def layer(line):
        result = value(line, "the layer")
        if not result.is_integer() or result < 0:
            garbled(line, f"layer {number(result)} is not a whole number")
        return int(result)

    while position < len(tokens):
        kind, tag, line, _ = tokens[position]
        if kind != "word" or len(tag) != 1:
            garbled(line, f"'{tag}' is not a record tag")
        if line <= last_line:
            garbled(line, f"record {tag} does not begin a line")
        position += 1
        if tag in HEADERS:
            group = take("group", line, f"the {{...}} field of {tag}")
            last_line = group[3]
            continue
        if tag == "C":
            garbled(line, "a symbol that places other symbols is not drawn")
        if tag in FIELDS:
            # Wires carry no layer
            shape_layer = 0 if tag == "N" else layer(line)
            numbers = [value(line, "a coordinate") for _ in range(FIELDS[tag])]
            records.append((tag, shape_layer, numbers, attributes(take("group", line, "the attributes")[1])))
        elif tag == "P":
            shape_layer = layer(line)
            count = value(line, "the point count")
            if not count.is_integer() or count < 2:
                garbled(line, f"point count {number(count)} is not a whole number of 2 or more")
            numbers = [value(line, "a coordinate") for _ in range(2 * int(count))]
            records.append((tag, shape_layer, numbers, attributes(take("group", line, "the attributes")[1])))
        elif tag == "T":
            text = take("group", line, "the text")[1]
            numbers = [value(line, "a text field") for _ in range(6)]
            if numbers[2] not in (0, 1, 2, 3) or numbers[3] not in (0, 1):
                garbled(line, "text rotation must be 0 to 3 and flip 0 or 1")
            records.append((tag, text, numbers, attributes(take("group", line, "the attributes")[1])))
        else:
            garbled(line, f"'{tag}' is not a record tag")
        last_line = tokens[position - 1][3]
    if not any(tag in ("L", "B", "P", "A") for tag, *_ in records):
        raise InputError(f"symbol {path} draws no lines, boxes, polygons or arcs")
    return records


def draw_symbol(path):
    records = read_symbol(path)
    name = os.path.splitext(os.path.basename(path))[0]
    body = []
    bounds = []

    def colour(layer):
        return SYMBOL_COLOURS.get(layer, SYMBOL_COLOUR)

    def points(pairs):
        return " ".join(f"{number(x)},{number(y)}" for x, y in pairs)

    # Draw the shapes
    for tag, layer, numbers, attrs in records:
        if tag in ("L", "N"):
            x1, y1, x2, y2 = numbers
            bounds += [(x1, y1), (x2, y2)]
            body.append(f'<line x1="{number(x1)}" y1="{number(y1)}" x2="{number(x2)}" y2="{number(y2)}" '
                        f'stroke="{colour(layer)}"/>')
        elif tag == "B":
            x1, y1, x2, y2 = numbers
            x1, x2 = sorted((x1, x2))
            y1, y2 = sorted((y1, y2))
            bounds += [(x1, y1), (x2, y2)]
            fill = colour(layer) if layer == 5 or attrs.get("fill") == "true" else "none"
            body.append(f'<rect x="{number(x1)}" y="{number(y1)}" width="{number(x2 - x1)}" '
                        f'height="{number(y2 - y1)}" fill="{fill}" stroke="{colour(layer)}"/>')
        elif tag == "P":
            pairs = list(zip(numbers[0::2], numbers[1::2]))
            bounds += pairs
            fill = colour(layer) if attrs.get("fill") == "true" else "none"
            body.append(f'<polyline points="{points(pairs)}" fill="{fill}" stroke="{colour(layer)}"/>')
        elif tag == "A":
            x, y, radius, start, sweep = numbers
            bounds += [(x - radius, y - radius), (x + radius, y + radius)]
            if abs(sweep) >= 360:
                body.append(f'<circle cx="{number(x)}" cy="{number(y)}" r="{number(radius)}" fill="none" '
                            f'stroke="{colour(layer)}"/>')
                continue
            # Angles run counter-clockwise on the screen, whose y points down
            first = math.radians(start)
            last = math.radians(start + sweep)
            begin = (x + radius * math.cos(first), y - radius * math.sin(first))
            end = (x + radius * math.cos(last), y - radius * math.sin(last))
            large = 1 if abs(sweep) > 180 else 0
            direction = 0 if sweep > 0 else 1
            body.append(f'<path d="M{number(round(begin[0], 3))} {number(round(begin[1], 3))} '
                        f'A{number(radius)} {number(radius)} 0 {large} {direction} '
                        f'{number(round(end[0], 3))} {number(round(end[1], 3))}" fill="none" '
                        f'stroke="{colour(layer)}"/>')

    # Write the texts, the cell name for @symname and no other template field
    shown = set()
    for tag, text, numbers, attrs in records:
        if tag != "T":
            continue
        text = text.replace("@symname", name)
        if "@" in text or text.strip() == "":
            continue
        x, y, rotation, flip, _, yscale = numbers
        size = SYMBOL_FONT * yscale
        if attrs.get("hcenter") == "true":
            anchor = "middle"
        else:
            anchor = "end" if (flip == 1) != (rotation == 2) else "start"
        rows = text.split("\n")
        block = size * len(rows)
        top = -block / 2 if attrs.get("vcenter") == "true" else 0
        angle = {0: 0, 1: 90, 2: 0, 3: 270}[int(rotation)]
        if rotation == 2:
            top -= block
        transform = f"translate({number(x)} {number(y)})" + (f" rotate({angle})" if angle else "")
        for row, content in enumerate(rows):
            baseline = top + row * size + SYMBOL_BASELINE * size
            body.append(f'<text transform="{transform}" y="{number(round(baseline, 3))}" '
                        f'font-size="{number(round(size, 3))}" text-anchor="{anchor}">{escape(content)}</text>')
            shown.add(content.strip())

        # Estimate the text's extent from its size
        span = 0.6 * size * max(len(content) for content in rows)
        if angle:
            reach = max(span, block)
            bounds += [(x - reach, y - reach), (x + reach, y + reach)]
        else:
            begin = {"start": x, "middle": x - span / 2, "end": x - span}[anchor]
            bounds += [(begin, y + top), (begin + span, y + top + block)]

    # Name every pin that no text names
    for tag, layer, numbers, attrs in records:
        pin = attrs.get("name") if tag == "B" else None
        if pin and pin not in shown:
            x = (numbers[0] + numbers[2]) / 2
            y = min(numbers[1], numbers[3]) - 4
            body.append(f'<text transform="translate({number(x)} {number(y)})" font-size="{SYMBOL_FONT * 0.2:g}" '
                        f'text-anchor="middle" fill="{colour(5)}">{escape(pin)}</text>')
            shown.add(pin)

    # Fit the view around everything drawn
    left = math.floor(min(x for x, _ in bounds)) - SYMBOL_MARGIN
    right = math.ceil(max(x for x, _ in bounds)) + SYMBOL_MARGIN
    top = math.floor(min(y for _, y in bounds)) - SYMBOL_MARGIN
    bottom = math.ceil(max(y for _, y in bounds)) + SYMBOL_MARGIN
    width = right - left
    height = bottom - top
    lines = [
        '<?xml version="1.0" encoding="UTF-8"?>',
        f"<!-- Drawn by weft's picture.py from the symbol of {escape(name)}. Do not edit. -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width * SYMBOL_SCALE}" height="{height * SYMBOL_SCALE}" '
        f'viewBox="{left} {top} {width} {height}" font-family="DejaVu Sans, Arial, sans-serif">',
        f'<rect x="{left}" y="{top}" width="{width}" height="{height}" fill="#ffffff"/>',
        '<g stroke-width="1.5" stroke-linecap="round" fill="#1a1a1a">',
        *body,
        "</g>",
        "</svg>",
    ]
    return "\n".join(lines) + "\n"


def main():
    options = arguments()
    try:
        if options.view == "layout":
            text = draw_layout(options.gds, options.cell)
        else:
            text = draw_symbol(options.sym)
        write_atomic(options.out, text)
    except InputError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"picture: cannot write {options.out}: {error}", file=sys.stderr)
        return 1
    print(f"picture: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
