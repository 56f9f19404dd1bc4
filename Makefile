# ----------------------------------------------------------------------------
# Makefile: build, test and sign-off of the front end
# ----------------------------------------------------------------------------
PYTHON ?= python3
CONFIG  = signoff/onarx.toml

.PHONY: all build gmid plots stimulus test signoff sim crossings clean

all: build test signoff

build: gmid

gmid:
	$(PYTHON) -m onarx.gmid --out build/gmid

# generated files that are committed
plots:
	$(PYTHON) -m onarx.gmid --out build/gmid --plot doc/gmid.png

stimulus:
	$(PYTHON) -m onarx.stimulus benches/data/manchester_prbs7.inc

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=ac CORNER=tt
BENCH  ?= ac
CORNER ?= tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block benches at the crossings, outside CI
CROSSINGS = sf_cold_high ff_hot_low ss_hot_bcs ff_cold_wcs
crossings:
	for deck in benches/blocks/*_tb.sp; do \
	    for corner in $(CROSSINGS); do \
	        echo "== $$deck $$corner"; \
	        $(PYTHON) -m onarx.bench $$deck --corner $$corner || exit 1; \
	    done; \
	done

clean:
	rm -rf build
