# Stand-in for src/plot.py in tests/sheet.test

import sys


def value(flag):
    if flag not in sys.argv:
        sys.exit(f"plot stub: {flag} is missing")
    return sys.argv[sys.argv.index(flag) + 1]


with open(value("--data")) as data:
    lines = [line for line in data.read().splitlines() if not line.startswith("#")]
if lines[0] != "library\tcell\tcorner\tload_ff\trise_ps\tfall_ps":
    sys.exit(f"plot stub: header is '{lines[0]}'")
with open(value("--out"), "w") as out:
    out.write(f'<svg xmlns="http://www.w3.org/2000/svg"><text>{value("--cell")} {len(lines) - 1} rows</text></svg>\n')
