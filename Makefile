# ----------------------------------------------------------------------------
# Makefile: build, test and sign-off of the front end
# ----------------------------------------------------------------------------
PYTHON ?= python3
CONFIG  = signoff/onarx.toml

.PHONY: all build gmid plots stimulus test signoff sim crossings acquisition clean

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

# block benches and the trim at the crossings, outside CI
crossings:
	$(PYTHON) -m onarx.bench --crossings --out build/crossings

# ambient steps on transistors at tt and ss_hot, outside CI
acquisition:
	$(PYTHON) -m onarx.acquisition --corner tt --corner ss_hot --out build/acquisition

clean:
	rm -rf build
