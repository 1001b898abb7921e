PYTHON ?= python3
VENV := build/venv
BIN := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)

DECKS := benches/margins.sp benches/checkerboard.sp benches/march.sp benches/access.sp \
         benches/current.sp benches/standby.sp

.PHONY: all venv decks test checkerboard signoff check clean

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

test: venv
	$(BIN)/python -m pytest -q tests

# main job: checkerboard and its inverse at the typical corner
checkerboard: venv
	signoff sim signoff/remora_well.toml checkerboard --corner tt

signoff: venv
	signoff run signoff/remora_well.toml

check: decks test signoff

clean:
	rm -rf build
