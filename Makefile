# palpump: converter core on IHP SG13G2 transistors, its benches and its measurements.
SIGNOFF ?= signoff
CONFIG := signoff/palpump.toml
CORNER ?= tt
MODE ?= 1

.PHONY: convert test pytest signoff stage noise corners clean

# one tone through the whole core at one corner and mode, with its figures
convert:
	$(SIGNOFF) sim $(CONFIG) converter --corner $(CORNER) --samples 0 --at mode=$(MODE)

# the README's test command, as CI runs it
test: pytest signoff

pytest:
	python3 -m pytest -q

signoff:
	cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

stage:
	$(SIGNOFF) sim $(CONFIG) stage --corner $(CORNER) --samples 0

noise:
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNER)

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
