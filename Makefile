# palpump: converter core on IHP SG13G2 transistors, its benches and its measurements.
SIGNOFF ?= signoff
CONFIG := signoff/palpump.toml
CORNER ?= tt
MODE ?= 1

.PHONY: convert test pytest layout signoff stage sha noise corners crossings lines clean

# one tone through the whole core at one corner and mode, with its figures
convert:
	$(SIGNOFF) sim $(CONFIG) converter --corner $(CORNER) --samples 0 --at mode=$(MODE)

# the README's test command, as CI runs it
test: pytest layout signoff

pytest:
	python3 -m pytest -q

# the drawn stage, from its script, and the circuit that the drawing must match (the stage with its
# followers); every configuration simulates the stage extracted from this drawing
layout: build/stage.gds build/stage_drawn.spice build/stage_extracted.spice

build/stage.gds: layout/stage.py
	mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/stage.py

build/stage_drawn.spice: cells/stage.spice cells/follower.spice
	mkdir -p build
	cat cells/stage.spice cells/follower.spice > $@

# Magic writes each finger as a device of its own; merged, the converter runs about a third faster
build/stage_extracted.spice: build/stage.gds build/stage_drawn.spice layout/merge_fingers.py
	$(SIGNOFF) extract layout/extract.toml stage
	python3 layout/merge_fingers.py build/extracted/stage.spice $@

# every configuration, each with its own verdict; the drawn stage runs beside the core on two cores,
# and the target fails if either verdict fails
signoff: layout
	cat signoff/pending
	mkdir -p build
	$(SIGNOFF) run -j 2 signoff/stage.toml > build/signoff-stage.log 2>&1 & drawn=$$!; \
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$drawn || status=1; \
	cat build/signoff-stage.log; \
	exit $$status

stage:
	$(SIGNOFF) sim $(CONFIG) stage --corner $(CORNER) --samples 0

noise:
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNER)

sha:
	$(SIGNOFF) sim $(CONFIG) sha --corner $(CORNER) --at mode=$(MODE)

# both modes at every corner, too long for CI; every run's figures and every failure go to build/corners.log
corners:
	mkdir -p build
	: > build/corners.log
	for corner in tt ss_hot ss_cold ff_hot ff_cold; do \
	  for mode in 0 1; do \
	    $(SIGNOFF) sim $(CONFIG) converter --corner $$corner --samples 0 --at mode=$$mode >> build/corners.log 2>&1 \
	      || echo "FAILED converter $$corner mode=$$mode" >> build/corners.log; \
	  done; \
	done
	grep -E "^converter|FAILED" build/corners.log

clean:
	rm -rf build

# each phase line's load of one drawn stage and the flash at tt, which the stage bench's line loads
# come from; outside CI
lines: layout
	$(SIGNOFF) sim benches/lines.toml char_lines --corner tt --at mode=1 --out build/lines

# each block's shortest bench once at every crossed corner of benches/crossings.toml, outside CI;
# every run's figures and every failure go to build/crossings.log (results in doc/crossings.rst); the
# stage runs on the drawn stage's extraction, so the layout is built first
CROSSINGS := ff_hot_lowvdd ss_cold_bcs ff_hot_wcs ff_cold_wcs sf_cold sf_hot fs_cold fs_hot
crossings: layout
	mkdir -p build
	: > build/crossings.log
	for corner in $(CROSSINGS); do \
	  for bench in sha char_bias char_clockgen char_comparator char_flash2 stage; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --at mode=1 \
	      --out build/crossings/$${bench}_$$corner >> build/crossings.log 2>&1 \
	      || echo "FAILED $$bench $$corner" >> build/crossings.log; \
	  done; \
	done
	grep -E "^(sha|char_|stage)|FAILED" build/crossings.log
