SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/astmic.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= typical
JOBS ?= 8
DRAWN := $(patsubst layout/%.py,%,$(filter-out layout/render.py,$(wildcard layout/*.py)))
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all layout test pytest signoff demo sim crossings logic flow datasheet chirp thd_record noise_record noise_split clean

all: build/sequencer.spice $(DRAWN:%=build/layout/%.gds) build/astmic.osdi

STDCELL_TYP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# yosys scripts expand no environment variables, so the kit's Liberty is linked in
build/stdcell_typ.lib: $(STDCELL_TYP)
	mkdir -p build
	ln -sf $< $@

build/sequencer.json build/sequencer.v &: rtl/sequencer.sv scripts/synth_sequencer.ys build/stdcell_typ.lib
	yosys -q -l build/synth.log -s scripts/synth_sequencer.ys

build/sequencer.spice: build/sequencer.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py build/sequencer.json build/sequencer.spice

build/astmic.osdi: models/astmic.va
	mkdir -p build
	openvaf $< -o $@

# drawn blocks and their pictures
# The kit's PCell library writes its preprocessed modules under TMPDIR, so each script gets its own under make -j.
build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	scratch=$$(mktemp -d); TMPDIR=$$scratch $(PYTHON_EXE) layout/$*.py $@; rm -rf $$scratch

doc/layout_%.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=doc/layout_%.png)

# the extracted current DAC, whose resistors a test compares with the schematic
build/extracted/idac.spice: build/layout/idac.gds circuits/idac.sp signoff/idac.toml
	signoff extract signoff/idac.toml idac

pytest: build/extracted/idac.spice
	$(PYTHON) -m pytest -q tests

# every configuration is run whole; sign-off exits 1 on SIGNOFF FAIL, and the open items are printed either way
signoff: all
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: all pytest signoff

demo: all
	signoff sim $(CONFIG) demo --corner typical > build/demo.log
	$(PYTHON) -m measure demo build/signoff/astmic.sim.demo/spec/demo/typical --table

# sequencer bench and reset test, and the stock flow under build/flow
logic: build/sequencer.v
	$(PYTHON) scripts/logic_bench.py build/logic

flow:
	$(MAKE) -f flow/Makefile
	$(PYTHON) scripts/flow_bench.py build --reports-only

# one bench at one corner while designing: make sim BENCH=gain CORNER=slow_cold
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest testbench at the crossings of the ranges, outside CI; the table goes into doc/crossings.md
CROSSINGS := ss_cold_high_supply,ss_hot_low_supply,ff_hot_low_supply,ff_cold_high_supply,ss_cold_fast_passives,ff_hot_slow_passives
crossings: all
	signoff sim -j $(JOBS) crossings/crossings.toml gain thd stability lshift dac --corner $(CROSSINGS) | tee build/crossings.log

# doc/datasheet.md and its plots from a sign-off build: make datasheet RUN="what made the build"
# SUPPLY and SUPPLY_RUN name another build whose gain testbench holds the supply tables that this one lacks
SHEET_BUILD ?= build/signoff/astmic
datasheet:
	$(PYTHON) scripts/datasheet.py $(SHEET_BUILD) --run "$(RUN)" $(if $(SUPPLY),--supply $(SUPPLY) --supply-run "$(SUPPLY_RUN)")

# recorded runs of the fitted model, outside CI
# Each corner's fit is copied out of its run folder, because every signoff sim empties the folder of its bench.
# A fit is made again when a circuit, a drawn block, a model deck, the fit code, the model or the corners change.
MODEL_CORNERS := typical slow_cold fast_hot
MODEL_FITS := $(MODEL_CORNERS:%=build/model/%/model_card.sp)
MODEL_INPUTS := $(wildcard circuits/*.sp) $(DRAWN:%=build/layout/%.gds) $(wildcard benches/model_*.sp) benches/supplies.sp \
	benches/static_code.sp measure/model_bench.py measure/model_fit.py measure/loop.py measure/waves.py models/astmic.va \
	$(CONFIG) signoff/astmic.limits.toml

build/model/%/model_card.sp: $(MODEL_INPUTS)
	mkdir -p $(@D)
	signoff sim $(CONFIG) model --corner $* | tee $(@D)/signoff.log
	cp build/signoff/astmic.sim.model/spec/model/$*/model_card.sp build/signoff/astmic.sim.model/spec/model/$*/header.spice $(@D)/

# one fit at a time under make -j, as they share the run folder
build/model/slow_cold/model_card.sp: | build/model/typical/model_card.sp
build/model/fast_hot/model_card.sp: | build/model/slow_cold/model_card.sp

chirp: all $(MODEL_FITS)
	$(PYTHON) -m measure.records chirp --document doc/chirp.md --plot doc/chirp.png

thd_record: all $(MODEL_FITS)
	$(PYTHON) -m measure.records thd --document doc/model_thd.md

noise_record: all $(MODEL_FITS)
	$(PYTHON) -m measure.records noise --document doc/model_noise.md

# input noise by device group at typical, outside CI; the noise testbench's own run gives the totals it must close on
# The split runs the schematic, because extraction renumbers the devices that the groups are named by.
NOISE_RUN := build/signoff/astmic.sim.noise/spec/noise/typical
SPLIT_RUN := build/signoff/noise_split.sim.noise_split/spec/noise_split/typical
noise_split: build/sequencer.spice
	signoff sim $(CONFIG) noise --corner typical --schematic
	signoff sim benches/noise_split.toml noise_split --corner typical --schematic
	$(PYTHON) -m measure.noise_split $(SPLIT_RUN) --noise-run $(NOISE_RUN) --document doc/noise_split.md

clean:
	rm -rf build
