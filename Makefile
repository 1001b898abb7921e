PYTHON ?= python3
VENV := build/venv
BIN := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)

DECKS := benches/margins.sp benches/checkerboard.sp benches/march.sp benches/access.sp \
         benches/current.sp benches/standby.sp

.PHONY: all venv decks test checkerboard layout signoff check clean trim trim_spread

all: decks

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

# the regular decks are typed out by scripts and committed beside them
decks: venv
	$(BIN)/python benches/make_margins.py
	$(BIN)/python benches/make_stimuli.py
	git diff --exit-code -- $(DECKS)

test: venv layout
	$(BIN)/python -m pytest -q tests

# main job: checkerboard and its inverse at the typical corner
checkerboard: venv
	signoff sim signoff/remora_well.toml checkerboard --corner tt

# the column and the array, drawn from the kit's device generators; no GDS is committed
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

layout: build/layout/column.gds build/layout/array.gds

build/layout/column.gds: layout/column.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/column.tcl < /dev/null > build/layout/column.log 2>&1
	@test -s $@ || { tail -20 build/layout/column.log; echo "layout: Magic wrote no column GDS"; exit 1; }

build/layout/array.gds: layout/array.tcl layout/column.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/array.tcl < /dev/null > build/layout/array.log 2>&1
	@test -s $@ || { tail -20 build/layout/array.log; echo "layout: Magic wrote no array GDS"; exit 1; }

# real-number model and its testbenches, two build jobs at most
MODEL_BENCHES := build/model/march_tb build/model/access_tb
VERILATOR_FLAGS := --binary --timing -j 2 --quiet -Wno-ZERODLY

.PHONY: model
model: $(MODEL_BENCHES)

build/model/%: model/%.sv model/remora_well.sv
	mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) --top-module $* --Mdir build/model/$*.obj -o $(abspath $@) $^

# trim picks of two dies a corner, and the table rewritten from them
CORNERS := tt ss ff sf fs

trim: venv model
	rm -rf build/trim
	for corner in $(CORNERS); do signoff sim signoff/remora_well.toml trim --corner $$corner --out build/trim/$$corner || exit 1; done
	$(BIN)/python -m trim.write_table build/trim

# ten dies a corner, to see how often the pick moves between dies; about 2 GB a simulation at most
trim_spread: venv model
	rm -rf build/trim_spread
	for corner in $(CORNERS); do signoff sim signoff/remora_well.toml trim --corner $$corner --samples 10 -j 8 --out build/trim_spread/$$corner || exit 1; done
	$(BIN)/python -m trim.write_table --spread build/trim_spread

# every configuration in signoff/, the drawn column's own included
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: venv layout model
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: decks test signoff

clean:
	rm -rf build
