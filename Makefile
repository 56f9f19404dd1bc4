# ----------------------------------------------------------------------------
# Makefile: build, test and sign-off of the front end
# ----------------------------------------------------------------------------
PYTHON ?= python3
CONFIG  = signoff/onarx.toml

.PHONY: all build gmid gds extracted layout-image flow flow-image plots datasheet stimulus test seq signoff sim crossings acquisition model-acquisition gain-spread clean

all: build test signoff

build: gmid gds extracted

gmid:
	$(PYTHON) -m onarx.gmid --out build/gmid

# drawn blocks: kit PCells first, then placement and wiring
DRAWN = tia_half dcr_integrator output_stage level_shifter bias_mirror test_dac sink_range acq_boost
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
gds:
	@test -n "$(PDK_ROOT)" || { echo "gds: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/layout build/gds
	# The kit's PCell library writes a fixed file in /tmp, so two runs at once
	# (two fault builds) break each other: they take turns on one lock.
	for block in $(DRAWN); do \
	    KLAYOUT_PATH=$(KIT_KLAYOUT) flock /tmp/onarx-kit-pcells.lock \
	        klayout -zz -r layout/devices.py -rd block=$$block -rd out=build/layout/$$block.devices.gds \
	    && $(PYTHON) layout/$$block.py build/layout/$$block.devices.gds build/gds/$$block.gds \
	    || exit 1; \
	done
	# the core from the drawn blocks, with its abstract
	mkdir -p build/lef
	$(PYTHON) layout/onarx_core.py build/gds build/gds/onarx_core.gds --lef build/lef/onarx_core.lef

# the front end's benches simulate the core's extraction with its parallel
# fingers merged (onarx/merge.py)
extracted: gds
	signoff extract signoff/onarx_core.toml onarx_core
	$(PYTHON) -m onarx.merge build/extracted/onarx_core.spice build/extracted/onarx_core_merged.spice

# generated files that are committed
layout-image: gds
	for block in $(DRAWN) onarx_core; do \
	    klayout -zz -r layout/image.py -rd gds=build/gds/$$block.gds \
	        -rd lyp=$(KIT_KLAYOUT)/tech/sg13g2.lyp -rd out=doc/$${block}_layout.png || exit 1; \
	done

# stock OpenROAD flow of the sequencer, outside CI
FLOW_GDS = build/flow/orfs/results/ihp-sg13g2/onarx_sequencer/base/6_final.gds
flow:
	$(PYTHON) -m onarx.flow --out build/flow

flow-image: flow
	klayout -zz -r layout/image.py -rd gds=$(FLOW_GDS) -rd size=640 -rd oversampling=1 \
	    -rd lyp=$(KIT_KLAYOUT)/tech/sg13g2.lyp -rd out=doc/sequencer_layout.png

plots:
	$(PYTHON) -m onarx.gmid --out build/gmid --plot doc/gmid.png

# curves and generated tables of the datasheet, from the last sign-off run
datasheet:
	$(PYTHON) -m onarx.plots
	$(PYTHON) -m onarx.datasheet

stimulus:
	$(PYTHON) -m onarx.stimulus benches/data/manchester_prbs7.inc

test:
	$(PYTHON) -m pytest -q tests

# sequencer bench and reset test in Icarus
seq:
	$(PYTHON) -m onarx.seq

# every configuration in signoff/, whole
BLOCK_CONFIGS = $(foreach block,$(DRAWN),signoff/$(block).toml) signoff/onarx_core.toml
# The blocks' configurations spend most of their time in single-threaded
# DRC, LVS and extraction, so they run on two cores each beside the front
# end's, each into its own log, which is printed when all have ended.
signoff:
	mkdir -p build/signoff-logs
	status=0; pids=""; for config in $(BLOCK_CONFIGS) $(CONFIG); do \
	    cores=2; [ $$config = $(CONFIG) ] && cores=8; \
	    signoff run -j $$cores $$config > build/signoff-logs/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS) $(CONFIG); do cat build/signoff-logs/$$(basename $$config .toml).log; done; \
	exit $$status

# one bench at one corner while designing: make sim BENCH=ac CORNER=tt
BENCH  ?= ac
CORNER ?= tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block benches and the trim at the crossings, outside CI
crossings:
	status=0; $(PYTHON) -m onarx.bench --crossings --jobs 3 --out build/crossings || status=1; \
	$(PYTHON) -m onarx.crossings_doc build/crossings/summary.json doc/crossings.rst && exit $$status

# ambient steps on transistors at tt and ss_hot, outside CI
acquisition:
	$(PYTHON) -m onarx.acquisition --corner tt --corner ss_hot --jobs 4 --out build/acquisition --plot doc/acquisition_modes.png

# the fitted model's records, outside CI, written into doc/model.rst
model-acquisition:
	for block in $(DRAWN); do signoff extract signoff/$$block.toml $$block || exit 1; done
	$(PYTHON) -m onarx.model_record acquisition --corner tt --corner ss_hot

gain-spread:
	for block in $(DRAWN); do signoff extract signoff/$$block.toml $$block || exit 1; done
	$(PYTHON) -m onarx.model_record spread

clean:
	rm -rf build
