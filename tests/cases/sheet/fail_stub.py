# Stand-in for a picture or plot script that fails, in tests/sheet.test

import sys

sys.exit("fail stub: refused on purpose")
