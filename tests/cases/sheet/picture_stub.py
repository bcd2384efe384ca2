# Stand-in for src/picture.py in tests/sheet.test

import os
import sys


def value(flag):
    if flag not in sys.argv:
        sys.exit(f"picture stub: {flag} is missing")
    return sys.argv[sys.argv.index(flag) + 1]


mode = sys.argv[1] if len(sys.argv) > 1 else ""
if mode == "layout":
    source = value("--gds")
    name = value("--cell")
elif mode == "symbol":
    source = value("--sym")
    name = os.path.basename(source)
else:
    sys.exit(f"picture stub: unknown mode '{mode}'")
if not os.path.isfile(source):
    sys.exit(f"picture stub: {source} is missing")
with open(value("--out"), "w") as out:
    out.write(f'<svg xmlns="http://www.w3.org/2000/svg"><text>{mode} {name}</text></svg>\n')
