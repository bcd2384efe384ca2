# weft build

SHELL := /bin/bash
WEFT := bin/weft
SOURCES := $(wildcard src/*.tcl) tech/template.tcl tech/sizing.tcl
DRAWN := INVX1 INVX2 INVX4 INVX8 BUFX2 BUFX8 CLKBUFX4 CLKBUFX16 TIEHI TIELO TAP FILLX1
CORNERS := ci
CI_CORNERS := tt_025C_1v80 ss_100C_1v60
JOBS ?= $(shell nproc)
VIEWS := sch sym spice cdl mag lef

PENDING ?= signoff/pending

.PHONY: all lib views block block-views unit template signoff corners signoff-corners datasheets release test clean corners-table

all: $(foreach cell,$(DRAWN),build/cells/$(cell)/$(cell).mag)

# generate each drawn cell from its parameters
build/cells/INVX1/INVX1.mag: $(SOURCES)
	$(WEFT) gen inv -drive 1

build/cells/INVX2/INVX2.mag: $(SOURCES)
	$(WEFT) gen inv -drive 2

build/cells/INVX4/INVX4.mag: $(SOURCES)
	$(WEFT) gen inv -drive 4

build/cells/INVX8/INVX8.mag: $(SOURCES)
	$(WEFT) gen inv -drive 8

build/cells/BUFX2/BUFX2.mag: $(SOURCES)
	$(WEFT) gen buf -drive 2

build/cells/BUFX8/BUFX8.mag: $(SOURCES)
	$(WEFT) gen buf -drive 8

build/cells/CLKBUFX4/CLKBUFX4.mag: $(SOURCES)
	$(WEFT) gen clkbuf -drive 4 -stages 2

build/cells/CLKBUFX16/CLKBUFX16.mag: $(SOURCES)
	$(WEFT) gen clkbuf -drive 16 -stages 2

build/cells/TIEHI/TIEHI.mag: $(SOURCES)
	$(WEFT) gen tiehi

build/cells/TIELO/TIELO.mag: $(SOURCES)
	$(WEFT) gen tielo

build/cells/TAP/TAP.mag: $(SOURCES)
	$(WEFT) gen tap

build/cells/FILLX1/FILLX1.mag: $(SOURCES)
	$(WEFT) gen fill -width 1

# characterise at the CI corners, then write the Verilog and merge the library into build/lib
lib: all
	$(WEFT) char $(DRAWN) -corners $(CORNERS)
	$(WEFT) lib $(DRAWN) -corners $(CORNERS) -out build/lib

# copy the built views into the committed tree, and merge the library into lib
views: lib
	for cell in $(DRAWN); do \
	    mkdir -p cells/$$cell; \
	    for view in $(VIEWS) v; do cp build/cells/$$cell/$$cell.$$view cells/$$cell/; done; \
	done
	$(WEFT) lib $(DRAWN) -corners $(CORNERS)

# place, route and time the fan-out tree on weft and on sky130hd
block: lib
	$(WEFT) block $(DRAWN) -jobs $(JOBS)

# copy the trees and the skew report of the last block run into the committed tree
block-views: block
	cp build/block/tree.v build/block/tree_hd.v build/block/tree_hs.v block/
	cp build/block/skew.md reports/skew.md

unit:
	tclsh tests/all.tcl

template: all
	$(WEFT) check -template $(DRAWN)

# sign off, then gather the balance bench's lists into reports/balance.md
signoff: block
	signoff run signoff/weft.toml
	$(WEFT) balance -report

# write the datasheets from the last sign-off into the committed doc/datasheets
datasheets: all
	$(WEFT) sheet $(DRAWN)
	mkdir -p doc/datasheets
	cp build/datasheets/* doc/datasheets/

# Cut the release. Nothing may be pending, the 21 corners characterised afresh must equal the
# committed ones, and both sign-offs must pass at the release bars before the bundle is written.
release:
	tclsh src/release.tcl pending $(PENDING)
	$(MAKE) --no-print-directory block
	$(WEFT) char $(DRAWN) -corners all -jobs $(JOBS) -out build/lib/corners
	tclsh src/release.tcl same build/lib/corners lib/corners
	signoff run signoff/weft.toml --release 2>&1 | tee build/release_weft.log
	tail -n 1 build/release_weft.log | grep -q '^SIGNOFF PASS'
	$(WEFT) sheet $(DRAWN)
	signoff run signoff/corners.toml --release 2>&1 | tee build/release_corners.log
	tail -n 1 build/release_corners.log | grep -q '^SIGNOFF PASS'
	tclsh src/release.tcl bundle build/release

# characterise at all 21 corners of the thesis's table into the committed lib/corners
corners: all
	$(WEFT) char $(DRAWN) -corners all -jobs $(JOBS) -out build/lib/corners
	mkdir -p lib/corners
	cp build/lib/corners/weft__*.lib lib/corners/

# sign off the committed 21-corner Liberty against the cells as now built
signoff-corners: block
	mkdir -p build/lib/corners
	cp lib/corners/weft__*.lib build/lib/corners/
	$(WEFT) sheet $(DRAWN)
	signoff run signoff/corners.toml

# Time each stage so that CI's log shows where the minutes go. The unit tests take one core beside
# the two CI corners' sessions. The 21 corners are not characterised here: their committed Liberty
# is re-simulated against the rebuilt cells by the last stage.
test:
	@set -e; start=$$(date +%s); $(MAKE) --no-print-directory -j $(JOBS) all; \
	echo "time: generate $$(( $$(date +%s) - start )) s"
	@set -e; start=$$(date +%s); mkdir -p build; rm -f build/unit.log build/unit.status; \
	{ $(MAKE) --no-print-directory unit > build/unit.log 2>&1; echo $$? > build/unit.status; } & \
	$(WEFT) char $(DRAWN) -corners $(CORNERS) -jobs 2; \
	echo "time: characterisation at the CI corners $$(( $$(date +%s) - start )) s"; \
	wait; cat build/unit.log; test "$$(cat build/unit.status)" = 0; \
	echo "time: unit tests, beside the characterisation, $$(( $$(date +%s) - start )) s"
	@set -e; start=$$(date +%s); $(WEFT) lib $(DRAWN) -corners $(CORNERS) -out build/lib; \
	echo "time: library $$(( $$(date +%s) - start )) s"
	@set -e; start=$$(date +%s); $(WEFT) check -template $(DRAWN); \
	echo "time: template check $$(( $$(date +%s) - start )) s"
	@set -e; start=$$(date +%s); $(WEFT) block $(DRAWN) -jobs $(JOBS); \
	echo "time: block $$(( $$(date +%s) - start )) s"
	@set -e; start=$$(date +%s); signoff run signoff/weft.toml; $(WEFT) balance -report; \
	echo "time: signoff run $$(( $$(date +%s) - start )) s"
	@set -e; start=$$(date +%s); $(WEFT) sheet $(DRAWN); \
	echo "time: datasheets $$(( $$(date +%s) - start )) s"
	@set -e; start=$$(date +%s); mkdir -p build/lib/corners; cp lib/corners/weft__*.lib build/lib/corners/; \
	signoff run signoff/corners.toml; \
	echo "time: signoff run at 21 corners, on the committed Liberty, $$(( $$(date +%s) - start )) s"

# cut the corner table from the thesis text, named by THESIS
corners-table:
	@test -n "$(THESIS)" || { echo "corners-table: set THESIS to the thesis text file" >&2; exit 1; }
	tclsh tech/cut_corners.tcl $(THESIS) tech/corners.tsv

clean:
	rm -rf build
