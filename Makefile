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

.PHONY: demo test samples corners verification flow signoff unmet sanity reports bench clean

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

# the committed R samples at TT, FF and SS: the eight flops, latches and clock gate, and the
# combinational cells Yosys and the flow need, with every constraint table; each corner merged into one
# library. What the accuracy gate leaves out at one corner is left out at the others too (read from their
# reports), so every corner holds the same arcs: when a corner's own left-out models change, run it again
# (from the cache, minutes). `make samples SAMPLE_CORNERS=FF` redoes one.
SAMPLE_CORNERS ?= TT FF SS
samples: $(addprefix sample-,$(SAMPLE_CORNERS))

sample-%: $(BIN)/igra
	$(BIN)/igra characterize --cells $(SEQ8),$(COMB) --corner $* --out samples/asap7_R_$* \
	  --report reports/asap7_R_$*.md --offgrid 20 --outlier-points 3 --jobs $(JOBS) \
	  --missed-elsewhere $(filter-out reports/asap7_R_$*.md,$(foreach c,TT FF SS,reports/asap7_R_$(c).md))
	$(BIN)/igra merge $$(ls samples/asap7_R_$*/*.lib | grep -v /igra_asap7_R_) \
	  --out samples/asap7_R_$*/igra_asap7_R_$*.lib
	$(BIN)/igra sanity samples/asap7_R_$*/*.lib --jobs $(JOBS)

# delay tables of the eight cells in the L and SL flavours at every corner (one run, cache shared);
# the L_TT and SL_TT samples are copied out of work/corners; reports/corners.md sets every corner and
# flavour beside the shipped libraries and beside each other, from the libraries written
corners: $(BIN)/igra
	$(BIN)/igra characterize --cells $(SEQ8) --flavour L,SL --corner TT,FF,SS --no-checks \
	  --out work/corners --outlier-points 3 --jobs $(JOBS)
	for run in L_TT SL_TT; do mkdir -p samples/asap7_$$run && rm -f samples/asap7_$$run/*.lib && \
	  cp work/corners/asap7_$$run/*.lib samples/asap7_$$run/ && \
	  cp work/corners/asap7_$$run/report.md reports/asap7_$$run.md; done
	$(BIN)/igra corners samples/asap7_R_TT samples/asap7_R_FF samples/asap7_R_SS \
	  $(foreach f,L SL,$(foreach c,TT FF SS,work/corners/asap7_$(f)_$(c))) --out reports/corners.md

# every kind of entry of the R samples at TT, FF and SS against its independent experiment (igra verify,
# VERIFY_POINTS entries per kind, fixed seed): reports/verification.md
VERIFY_POINTS ?= 3
verification: $(BIN)/igra
	$(BIN)/igra verify $(foreach c,TT FF SS,samples/asap7_R_$(c)/igra_asap7_R_$(c).lib) \
	  --points $(VERIFY_POINTS) --jobs $(JOBS) --report reports/verification.md

# the OpenSTA pipeline and the Yosys mapping on the merged sample library
flow: $(BIN)/igra
	$(BIN)/igra flow --lib $(MERGED) --out work/flow

# counter and pipeline through ORFS on the R_TT sample, timed with their routed netlists and SPEFs at
# the scenes of spec/signoff.toml with the R_TT/FF/SS samples and with the kit's libraries; the signed-off
# paths judged in ngspice with their wires; the wire experiment of RC corners ("Effect on One Path") on the pipeline
signoff: $(BIN)/igra
	$(BIN)/igra signoff --out work/signoff --report reports/signoff.md --jobs $(JOBS)

# the one list of what is not met or not built, from the committed samples and reports and the kit's
# cell lists (tests/unit/test_unmet.py fails when the committed file differs from it)
unmet: $(BIN)/igra
	$(BIN)/igra unmet --out reports/unmet.md

# every committed sample library checked as a library validator checks it (igra/verify/sanity.py), beside the
# kit's shipped libraries that hold the same cells, in figures only: reports/sanity.md (tests/unit/test_sanity.py
# fails when the committed file differs from it); exit 1 on a finding in a sample
sanity: $(BIN)/igra
	$(BIN)/igra sanity $(sort $(wildcard samples/*/*.lib)) --kit --jobs $(JOBS) --report reports/sanity.md

reports: $(BIN)/igra
	$(BIN)/igra compare-arcs --cells $(SEQ8) --markdown reports/arc-differences.md > /dev/null
	$(BIN)/igra compare-arcs --markdown reports/arc-match-seq-R.md > /dev/null

bench: $(BIN)/igra
	$(BIN)/python bench/cache_rerun.py
	$(BIN)/python bench/model_load.py
	$(BIN)/python bench/parallel.py --report reports/parallel.md
	$(BIN)/python bench/window.py
	$(BIN)/python bench/full_library.py --against $(SAMPLE)

clean:
	rm -rf work
