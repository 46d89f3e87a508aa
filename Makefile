# apportion-cells: every target is a thin call into `python -m apportion` or pytest.
# The kit's DRC/LVS runners run under $PYTHON_EXE (the machine's EDA Python).
SHELL := /bin/bash
VENV  := .venv
PY    := $(VENV)/bin/python
NPROC := $(shell nproc)
# FULL=1: run every row again, ignoring the committed rows' input hashes (apportion/regen.py)
F     := $(if $(FULL),--full,)
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: all help venv list build views wires characterize twins dividers montecarlo unmet datasheets verify report block macro mmd mmd-proofs test bench clean

all: venv ## Build every cell, verify it (DRC, LVS, rings, arrays) and rewrite reports/cells.md
	$(PY) -m apportion all $(F)

help: ## This list
	@grep -E '^[a-z%-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 12

venv: $(VENV)/.done ## Create .venv from PyPI (requirements.txt)
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	touch $@

list: venv ## Cell names, one a line
	@$(PY) -m apportion list

build: venv ## GDS and CDL of every cell into build/
	$(PY) -m apportion build

build-%: venv ## One cell, e.g. make build-apc_inv_1
	$(PY) -m apportion build $*

views: venv ## LEF, Verilog and merged CDL into libs.ref/apc_sg13g2/ (needs build/)
	$(PY) -m apportion views

wires: venv ## reports/wires.md and .json: wire length and Magic-extracted C per net of every cell (needs build/)
	$(PY) -m apportion wires $(F)

characterize: venv ## Extract, characterize at three corners (ngspice), write the Liberty files
	$(PY) -m apportion characterize $(F)

twins: venv ## The kit's equivalent cells extracted from its GDS and simulated on our bench (doc/twins.json)
	$(PY) -m apportion twins $(F)

datasheets: venv ## One page per cell (PNG) into libs.ref/apc_sg13g2/doc/
	$(PY) -m apportion datasheets $(F)

dividers: venv ## Divider bench on the extracted cells: reports/dividers.md and .json (needs build/)
	$(PY) -m apportion dividers $(F)

montecarlo: venv ## I/Q divider (reports/iq.md), Monte Carlo: I/Q sigma at 3 sizes x 200 seeds, 2/3-cell fmax yield x 100 seeds (reports/montecarlo.md, .json); hours on 2 cores
	$(PY) -m apportion montecarlo

unmet: venv ## reports/unmet.md: what SPEC.md asks that is not built or met (and SPEC.md's figures table)
	$(PY) -m apportion unmet

verify: venv ## Verify build/ and rewrite reports/cells.md
	$(PY) -m apportion verify

block: venv build ## Place and route flow/designs/apc_block with ORFS, merge GDS, kit DRC and LVS
	$(PY) -m apportion.block

macro: venv build ## The hard macros (apc_div1415): ORFS flow, kit DRC and LVS, flat comparison, LEF and CDL into libs.ref
	$(PY) -m apportion.macro

mmd: venv build ## The multi-modulus divider apc_mmd (needs make macro): Icarus ratios, ORFS flow, DRC, LVS, wires, views, reports/mmd.md
	$(PY) -m apportion.mmd

mmd-proofs: venv ## The extracted multi-modulus divider (needs make mmd): ngspice ratio proofs 224, 240, 248, 255 at typ and slow against Icarus; hours
	$(PY) -m apportion.mmd_proof

test: venv ## The tests: rebuild from source, kit DRC/LVS, own checks, damaged copies
	$(PY) -m pytest tests --durations=25

bench: venv ## Regeneration vs the kit's DRC; characterization vs a kit-inverter ngspice run
	$(PY) -m apportion bench apc_inv_1
	$(PY) -m apportion bench-mc

clean: ## Remove build outputs (not the venv)
	rm -rf build
