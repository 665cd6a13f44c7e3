# Igra — Inferred Gate Relations and Arcs

Igra builds Liberty timing models of standard cells from the transistor netlist alone: it finds the
supplies, pins, storage loops and clock of a cell, works out what the cell does and which timing arcs
it has, measures every table with ngspice, and checks that OpenSTA reads the result cleanly. No value is
taken from a shipped Liberty file; the shipped files only supply the conventions (units, trip points,
grids, driver waveform) and the figures to compare against.

## Set-up on a fresh machine

```sh
make demo    # creates .venv, installs Igra, characterises DFFHQNx1 (ASAP7, R flavour, TT) into work/demo
make test    # runs the tests (they simulate with ngspice; nothing is skipped)
```

Needs: Python 3.11, ngspice 45 as `/usr/local/lib/libngspice.so` (or `$IGRA_LIBNGSPICE`), OpenSTA
(`sta`) on PATH, and the kit: `$PDK_ROOT/asap7` (netlists, BSIM-CMG models) and `$FLOW_HOME/platforms/asap7`
(shipped Liberty, LEF). The venv gets numpy, scipy, networkx, jinja2, pytest and liberty-parser from
PyPI, all served as named.

## Use

```sh
igra characterize --cells DFFHQNx1 --flavour R --corner TT --out DIR [--jobs N] [--netlist plain] \
                  [--input-shape driver|ramp] [--report PATH] [--rebuild-cache]
```
writes `DIR/<CELL>.lib`, `DIR/report.md` and `DIR/report.json` (per table: transients, grid, median and
max error against the shipped table). Measured values are cached in `work/cache.sqlite` under the sha256
of the deck, the model files and libngspice; a failing deck is saved under `work/failed-decks/` and named
in the error. `work/` is git-ignored: waveforms, caches and bulk results never enter git.

## Layout

```
igra/kit.py              ASAP7 paths: netlists, model cards, shipped Liberty, LEF
igra/netlist.py          .subckt reader (continuations, $ comments, PM_ parasitic nets), OSDI adaptation
igra/recognize/          FET network, supplies and pins, channel-connected components, switch-level model,
                         state machine, behaviour (ff / latch / clock gate / combinational)
igra/discover.py         the recognised cell in one object
igra/arcs.py             timing types and roles; arcs and their `when` conditions
igra/stimulus.py         input sequences planned on the state machine, and their timing
igra/decks/*.sp.j2       SPICE deck templates
igra/spice.py            libngspice by ctypes, one per process
igra/simulate.py, pool.py, cache.py   one run (cache, engine, failed decks); the process pool; SQLite
igra/measure/            .meas kinds and the delay measurement
igra/liberty/            conventions, object model, writer template, shipped-file reading and comparison
igra/verify/, igra/sta/  OpenSTA checks and their Tcl
bench/                   benchmarks (print figures; not tests)
samples/, reports/       small committed outputs written by Igra
```
