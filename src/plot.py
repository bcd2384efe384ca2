# Delay against load plot of a cell

import argparse
import math
import os
import sys
import tempfile

HEADER = ["library", "cell", "corner", "load_ff", "rise_ps", "fall_ps"]
LIBRARIES = {"weft": "-", "hd": "--", "hs": ":"}
CORNERS = {"tt_025C_1v80": "TT, 25 C, 1.80 V", "ss_100C_1v60": "SS, 100 C, 1.60 V"}
COLOURS = ["#1f5fa8", "#c0392b", "#2e8b3e", "#8e44ad", "#d68910", "#17a2b8"]
MARKERS = {"rise": "^", "fall": "v"}
SLEW_NS = "0.1225"


class InputError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Exit 1 on bad arguments, as for any other bad input
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"plot: {message}", file=sys.stderr)
        sys.exit(1)


def arguments():
    parser = Parser(description="Plot a cell's delay against load at TT and SS beside the kit's cells.")
    parser.add_argument("--data", required=True, help="tab-separated delays")
    parser.add_argument("--cell", required=True, help="weft cell that the data describes")
    parser.add_argument("--out", required=True, help="SVG to write")
    return parser.parse_args()


def read_data(path, cell):
    if not os.path.isfile(path):
        raise InputError(f"data {path} is missing")
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"data {path} cannot be read: {error}")
    if lines and lines[-1] == "":
        lines.pop()

    # Skip the comment, then match the header
    number = 1
    if lines and lines[0].startswith("#"):
        lines.pop(0)
        number = 2
    if not lines or lines[0].split("\t") != HEADER:
        found = lines[0] if lines else "nothing"
        raise InputError(f"data {path} line {number}: the header is '{found}', not '{chr(9).join(HEADER)}'")

    # Read the rows
    rows = []
    seen = set()
    for offset, line in enumerate(lines[1:], start=number + 1):
        fields = line.split("\t")
        if len(fields) != len(HEADER):
            raise InputError(f"data {path} line {offset} has {len(fields)} fields, not {len(HEADER)}")
        library, name, corner = fields[:3]
        if library not in LIBRARIES:
            raise InputError(f"data {path} line {offset}: library '{library}' is not one of "
                             f"{', '.join(LIBRARIES)}")
        if corner not in CORNERS:
            raise InputError(f"data {path} line {offset}: corner '{corner}' is not one of {', '.join(CORNERS)}")
        if name == "":
            raise InputError(f"data {path} line {offset} names no cell")
        if library == "weft" and name != cell:
            raise InputError(f"data {path} line {offset}: weft cell '{name}' is not {cell}")
        values = []
        for column, text in zip(HEADER[3:], fields[3:]):
            try:
                value = float(text)
            except ValueError:
                raise InputError(f"data {path} line {offset}: {column} '{text}' is not a number")
            if not math.isfinite(value):
                raise InputError(f"data {path} line {offset}: {column} '{text}' is not a finite number")
            values.append(value)
        load, rise, fall = values
        if load <= 0:
            raise InputError(f"data {path} line {offset}: load_ff {fields[3]} is not positive")
        key = (library, name, corner, load)
        if key in seen:
            raise InputError(f"data {path} line {offset} repeats {library} {name} at {corner} and {fields[3]} fF")
        seen.add(key)
        rows.append((library, name, corner, load, rise, fall))

    # Require weft at both corners
    for corner in CORNERS:
        if not any(row[0] == "weft" and row[2] == corner for row in rows):
            raise InputError(f"data {path} has no weft rows at {corner}")
    return rows


def draw(rows, cell):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FormatStrFormatter, LogLocator, NullLocator

    matplotlib.rcParams.update({
        "svg.hashsalt": "weft",
        "svg.fonttype": "none",
        "font.family": "DejaVu Sans",
        "font.size": 9,
        "path.simplify": False,
    })

    # Give each cell a colour and its library's line style
    cells = []
    for library in LIBRARIES:
        for name in sorted({row[1] for row in rows if row[0] == library}):
            cells.append((library, name))
    colours = {key: COLOURS[index % len(COLOURS)] for index, key in enumerate(cells)}

    figure = Figure(figsize=(7.5, 3.6))
    panels = figure.subplots(1, 2, sharey=True)
    for panel, corner in zip(panels, CORNERS):
        for library, name in cells:
            points = sorted((row[3], row[4], row[5]) for row in rows
                            if row[0] == library and row[1] == name and row[2] == corner)
            if not points:
                continue
            loads = [point[0] for point in points]
            for edge, column in (("rise", 1), ("fall", 2)):
                panel.plot(loads, [point[column] for point in points], linestyle=LIBRARIES[library],
                           color=colours[(library, name)], marker=MARKERS[edge], markersize=4, linewidth=1.2)
        panel.set_xscale("log")
        panel.xaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
        panel.xaxis.set_major_formatter(FormatStrFormatter("%g"))
        panel.xaxis.set_minor_locator(NullLocator())
        panel.set_title(CORNERS[corner])
        panel.set_xlabel("load (fF)")
        panel.grid(True, linewidth=0.4, color="#d0d0d0")
    panels[0].set_ylabel("delay (ps)")

    # Name each cell once below the panels, and the edges by their markers
    edges = [Line2D([], [], color="#404040", linestyle="none", marker=MARKERS[edge], label=edge)
             for edge in MARKERS]
    panels[0].legend(handles=edges, loc="upper left", fontsize=8)
    handles = [Line2D([], [], color=colours[key], linestyle=LIBRARIES[key[0]], label=f"{key[1]} ({key[0]})")
               for key in cells]
    columns = min(len(handles), 3)
    figure.legend(handles=handles, loc="lower center", ncol=columns, frameon=False, fontsize=8)
    figure.suptitle(f"{cell}: delay against load, input slew {SLEW_NS} ns")
    legend_rows = math.ceil(len(handles) / columns)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.85, bottom=0.16 + 0.05 * legend_rows, wspace=0.08)
    return figure


def main():
    options = arguments()
    try:
        rows = read_data(options.data, options.cell)
        folder = os.path.dirname(os.path.abspath(options.out))
        if not os.path.isdir(folder):
            raise InputError(f"output folder {folder} does not exist")
        try:
            figure = draw(rows, options.cell)
        except ImportError as error:
            raise InputError(f"{sys.executable} cannot load matplotlib: {error}")
    except InputError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    # Write beside the output and rename, so a failure leaves nothing
    handle, scratch = tempfile.mkstemp(prefix=".plot-", suffix=".svg", dir=folder)
    os.close(handle)
    try:
        figure.savefig(scratch, format="svg", metadata={"Date": None, "Creator": None})
        with open(scratch, encoding="utf-8") as stream:
            text = stream.read()
        prolog, newline, rest = text.partition("\n")
        if not prolog.startswith("<?xml"):
            raise RuntimeError("matplotlib wrote no XML prolog")
        note = f"<!-- Drawn by weft's plot.py for {options.cell}. Do not edit. -->"
        with open(scratch, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(prolog + newline + note + "\n" + rest)
        os.chmod(scratch, 0o644)
        os.replace(scratch, options.out)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"plot: cannot write {options.out}: {error}", file=sys.stderr)
        return 1
    finally:
        if os.path.exists(scratch):
            os.remove(scratch)
    print(f"plot: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
