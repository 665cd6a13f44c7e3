# Igra: the two targets a newcomer needs (see README), and those that regenerate committed outputs.
# The venv receives only the packages Igra imports (pyproject's dependencies); Igra itself is put on
# the venv's path with a .pth file, so nothing is built and no build tool is fetched.
VENV   := .venv
BIN    := $(VENV)/bin
JOBS   ?= $(shell nproc)
SEQ8   := DFFHQNx1,DFFLQx4,DHLx2,DLLx1,ICGx3,SDFHx2,DFFASRHQNx1,ASYNC_DFFHx1
COMB   := INVx1,BUFx2,NAND2xp5,NOR2xp33,AND2x2,OR2x2,XOR2xp5,XNOR2xp5,AOI21xp5,OAI21xp5,TIEHIx1,TIELOx1
SAMPLE := samples/asap7_R_TT
MERGED := $(SAMPLE)/igra_asap7_R_TT.lib

.PHONY: demo test samples sample-library corners flow reports bench clean

$(BIN)/igra: pyproject.toml
	python3 -m venv $(VENV)
	$(BIN)/pip install --quiet $$(python3 -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	echo "$(CURDIR)" > "$$($(BIN)/python -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')/igra.pth"
	printf '#!/bin/sh\nexec "%s/$(BIN)/python" -m igra.cli "$$@"\n' "$(CURDIR)" > $@
	chmod +x $@

demo: $(BIN)/igra
	$(BIN)/igra characterize --cells DFFHQNx1 --flavour R --corner TT --out work/demo --jobs $(JOBS)

test: $(BIN)/igra
	$(BIN)/python -m pytest -q

# the committed R_TT sample: the eight flops, latches and clock gate, and the combinational cells
# Yosys needs, with every constraint table (about 15 minutes on 8 cores)
samples: $(BIN)/igra
	$(BIN)/igra characterize --cells $(SEQ8),$(COMB) --out $(SAMPLE) --report reports/asap7_R_TT.md \
	  --offgrid 20 --jobs $(JOBS)
	$(MAKE) sample-library

# delay tables of the eight cells at every corner and flavour (one run, cache shared); the samples
# and reports the repository keeps are copied out of work/corners
corners: $(BIN)/igra
	$(BIN)/igra characterize --cells $(SEQ8) --flavour R,L,SL --corner TT,FF,SS --no-checks \
	  --out work/corners --jobs $(JOBS)
	for run in R_FF R_SS L_TT SL_TT; do mkdir -p samples/asap7_$$run && \
	  cp work/corners/asap7_$$run/*.lib samples/asap7_$$run/ && \
	  cp work/corners/asap7_$$run/report.md reports/asap7_$$run.md; done
	cp work/corners/corners.md reports/corners.md

# the per-cell sample files joined into one library
sample-library: $(BIN)/igra
	$(BIN)/igra merge $(filter-out $(MERGED),$(wildcard $(SAMPLE)/*.lib)) --out $(MERGED)

# the OpenSTA pipeline and the Yosys mapping on the merged sample library
flow: $(BIN)/igra
	$(BIN)/igra flow --lib $(MERGED) --out work/flow

reports: $(BIN)/igra
	$(BIN)/igra compare-arcs --cells $(SEQ8) --markdown reports/arc-differences.md > /dev/null
	$(BIN)/igra compare-arcs --markdown reports/arc-match-seq-R.md > /dev/null

bench: $(BIN)/igra
	$(BIN)/python bench/cache_rerun.py
	$(BIN)/python bench/model_load.py
	$(BIN)/python bench/parallel.py
	$(BIN)/python bench/window.py
	$(BIN)/python bench/full_library.py --against $(SAMPLE)

clean:
	rm -rf work
