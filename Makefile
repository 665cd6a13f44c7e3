# Igra: two targets a newcomer needs (see README), plus the ones that regenerate committed samples.
VENV   := .venv
BIN    := $(VENV)/bin
JOBS   ?= $(shell nproc)

.PHONY: demo test samples bench clean

$(BIN)/igra: pyproject.toml
	python3 -m venv $(VENV)
	$(BIN)/pip install --quiet --no-build-isolation -e .
	touch $@

demo: $(BIN)/igra
	$(BIN)/igra characterize --cells DFFHQNx1 --flavour R --corner TT --out work/demo --jobs $(JOBS)

test: $(BIN)/igra
	$(BIN)/python -m pytest -q

samples: $(BIN)/igra
	$(BIN)/igra characterize --cells DFFHQNx1 --out samples/asap7_R_TT --report reports/asap7_R_TT.md --jobs $(JOBS)

bench: $(BIN)/igra
	$(BIN)/python bench/cache_rerun.py

clean:
	rm -rf work
