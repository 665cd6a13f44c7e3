# Igra — Inferred Gate Relations and Arcs

Igra builds Liberty timing models of standard cells from the transistor netlist alone: it finds the
supplies, pins, storage loops and clock of a cell, works out what the cell does and which timing arcs
it has (with their `when` conditions), confirms that at transistor level, measures every table with
ngspice, and checks that OpenSTA and Yosys use the result cleanly. No value is taken from a shipped
Liberty file; the shipped files only supply the conventions (units, trip points, grids, driver
waveform) and the figures to compare against.

## Set-up on a fresh machine

```sh
make demo    # creates .venv, installs Igra, characterises DFFHQNx1 (ASAP7, R flavour, TT) into work/demo
make test    # runs the tests (ngspice, OpenSTA, Yosys and the ORFS flow through layout; nothing is skipped)
```

Needs: Python 3.11 or newer with its venv module, make, ngspice 45 (`ngspice`, and the library Igra
loads, `/usr/local/lib/libngspice.so` or `$IGRA_LIBNGSPICE`), OpenSTA 3 (`sta`) and Yosys on PATH,
OpenROAD-flow-scripts in `$FLOW_HOME` with openroad, klayout and Debian's `time` (`/usr/bin/time`), and the
kit: `$PDK_ROOT/asap7` (netlists, BSIM-CMG models) and `$FLOW_HOME/platforms/asap7` (shipped Liberty, LEF);
ASYNC_DFFHx1, absent from the kit's release 28, is read from `$IGRA_KIT_EXTRA` or the repository's
`tests/fixtures/kit-extra`. ImageMagick is needed only for the pictures of `igra explain` and
`igra report --plots`, which no test draws. `.ci/run` prints the version of each before the tests,
installs with apt (after `apt-get update`) the Debian packages among them that are missing (make,
python3, python3-venv, time, klayout) and stops with one line naming any other that is missing and what
provides it: ngspice, OpenSTA, Yosys and OpenROAD are builds from source in /usr/local, never replaced by
Debian's packages. The venv receives
exactly the packages Igra imports — numpy, scipy, networkx, jinja2, pytest, liberty-parser, dask,
distributed — all served by PyPI under these names; Igra itself is put on the venv's path (no build
step, no build tool fetched). `IGRA_JOBS` sets the number of workers the tests use.

## Use

```sh
igra discover [NETLIST] --cell CELL [--json OUT] [--liberty OUT]   # what the cell is, its arcs (confirmed in ngspice)
igra compare-arcs [--cells A,B]                                     # discovered arcs beside the shipped Liberty
igra explain --cell CELL [--nets n1,n2] --out waves.png            # the confirmation run as a picture
igra characterize --cells A,B --flavour R[,L,SL] --corner TT[,FF,SS] --out DIR \
                  [--jobs N] [--netlist plain] [--input-shape driver|ramp] [--no-checks] [--offgrid 20] \
                  [--outlier-points 3] [--executor dask [--scheduler ADDRESS]] [--rebuild-cache]
igra report DIR/report.json [--plots DIR]                           # error histograms (text, PNG)
igra merge A.lib B.lib ... --out LIB                                # one library from per-cell files
igra flow --lib LIB [--path-check]                                  # OpenSTA pipeline, SDF, Yosys, path check
igra check-lib LIB --against REF                                    # a library against a reference model
igra corners DIR... --out MD                                        # corners and flavours beside each other and the kit
igra signoff [--designs counter,pipeline] [--report MD] [--jobs N]  # ORFS through layout, then OpenSTA at every scene
igra verify LIB... [--points N] [--only TEXT] [--report MD]         # every kind of entry against an independent experiment
igra unmet [--out MD]                                               # what is not met or not built (reports/unmet.md)
igra sanity LIB... [--kit] [--report MD]                            # library sanity, as a library validator checks it
```
`verify` checks a written library the way a second engineer would, with an experiment of its own for
each kind of entry (igra/verify/independent/): it plans its input sequences on the cell as the
library describes it (`ff`/`latch`/`statetable`, functions, `when`), builds its own decks from the
library's own header (supply, thresholds, driver waveform) and runs them from power-up on the kit's
netlist; it shares only the netlist reader, the kit and the engine (ngspice, the pool) with the
characteriser, a rule tests/unit/test_layers.py holds. Delay and transition
tables of every timing_type: direct runs off the grid under every condition the group covers, the worst
against OpenSTA's interpolation (5 %). Capacitances: the charge over each edge under every input
assignment and stored value (10 %). Setup, hold, recovery, removal, non_seq and min_pulse_width at grid
points: value + δ passes under every condition (and, for an asynchronous pin, every history before its
release), value − δ fails under one (δ = max(2 ps, 5 %)), by the criterion the Liberty header states;
the independent threshold by bisection. A group without `when` must hold the worst of its conditional
tables. `--points N` entries per kind with a fixed seed; exit 1 on any inconsistency.
`signoff` reads the sign-off spec `spec/signoff.toml` (constraints per design, limits, derates, the
scenes with their library corner and RC corner), writes each design's SDC and ORFS config from it, runs
the ORFS asap7 flow on Igra's TT library (`LIB_FILES`; cells without a LEF macro left out), then times the
routed netlist and SPEF with `define_scene` per scene, once with Igra's TT/FF/SS libraries and once with
the kit's, and prints the verdicts side by side with the stages of every worst path. It exits 1 when a
gate fails: a generic cell after synthesis, a Liberty warning in a flow log, a DRC violation, a driver
left unannotated by the SPEF, an OpenSTA warning, a limit violated, a constraint, derate (every type, early/late, clock/data, edge and object) or scene that differs from the spec, an SDC command the spec does not describe, a check the spec requires below its bound, a judged path off OpenSTA by more than 10 %, a
wire experiment that does not go the way RC corners ("Effect on One Path") states.
The transistor-level judge (igra/signoff/judge.py) simulates the worst path of each check at the scene that
signs it off (setup at SS, hold at FF), and of every check whose verdict differs between Igra's libraries
and the kit's, in ngspice: the cells of the path and of every load on its nets from the kit's extracted
netlists as placed, the path's nets with the SPEF's resistors and capacitors, the corner's model card,
voltage and temperature, the ports driven as the spec says; side inputs at every level that passes each
stage's edge (from the cells' recognised functions), the latest arrival kept for setup and the earliest
for hold. Each pin's arrival is set beside OpenSTA's with Igra's libraries and with the kit's (bound 10 %),
the check at the capturing register is measured by `verify`'s independent experiment at the simulated
slews, and the slack that follows decides any verdict on which the libraries differ. The wire experiment
of RC corners ("Effect on One Path") scales the SPEF of the spec's design in five cases (C or C and R, 20 % down or up) and
times the setup slack at SS and the hold slack at FF of each.
`characterize` writes `DIR/<CELL>.lib`, `DIR/report.md` and `DIR/report.json` (per table: transients,
grid, median and max error against the shipped table; constraint search runs per point). Between the
tables and the Liberty stands the accuracy gate (igra/gate.py): per netlist kind and table kind, the
median of the tables' median errors against the kit's must meet the specification's bound
(spec/bounds.toml: `kit_median.extracted` 10 %, `kit_median.plain` 25 % for delays, transitions and pin
capacitances; `kit_median.constraint` 25 % per constraint timing_type, with its measured reason), and
every off-grid point the `offgrid` bound (5 %). What misses is left out of the written library, never
written with a caveat: a delay, transition or capacitance kind leaves out the cells that carry it (a cell
without a kit table to compare with too), a constraint timing_type its arcs, an off-grid point its timing
group. The report names each left-out model with its figure and bound, gives the median of every cell
and table kind, and, with `--outlier-points N`, puts each cell and kind past its bound to `igra verify`'s
independent experiment at N grid points, on Igra's tables and on the kit's (which of the two the
experiment bears out). Measured
values are cached in `work/cache.sqlite` under the sha256 of the deck, the model files and libngspice;
a failing deck is saved under `work/failed-decks/` and named in the error. `work/` is git-ignored:
waveforms, caches and bulk results never enter git. A cache another process keeps locked past the wait
(60 s) is reported as locked (let that run end, or give this one its own `--work`); only a file or row
that does not read asks for `--rebuild-cache`.

### On a Dask cluster

`--executor dask --scheduler ADDRESS` sends the runs to a Dask cluster instead of the local process pool
(without `--scheduler`, a LocalCluster of `--jobs` workers on this machine). Each worker runs one deck at
a time in its own libngspice, so give every worker one thread and no nanny:

```sh
dask scheduler --host 10.0.0.1 --port 8786 --no-dashboard                  # one machine
dask worker tcp://10.0.0.1:8786 --nthreads 1 --nworkers N --no-nanny      # each machine, N its cores
igra characterize --cells DFFHQNx1 --executor dask --scheduler tcp://10.0.0.1:8786 --work W --out DIR
```

Every worker machine needs what a run names by its path, at the same path: the kit (`$PDK_ROOT/asap7`, whose
model card and OSDI library each deck includes), libngspice (`$IGRA_LIBNGSPICE` or `/usr/local/lib/libngspice.so`,
ngspice 45), and Igra in the same venv (`dask` from Igra's venv, so that workers import the same code), and
the work folder `W`, where each worker writes what it measured into `W/cache.sqlite` and failing decks into
`W/failed-decks/`. The cache is SQLite in WAL mode, which SQLite supports only among processes of one host
(not over NFS): put `W` on a local disk of each machine at the same path. Each machine then keeps the values
its own workers measured; the client's machine answers from its own cache before it sends anything, and
every value comes back to it with its task, so the written library does not depend on where a run ran. A
stage with nothing to run (a combinational cell's constraint stage, a stage the cache answers wholly)
asks the cluster nothing. tests/sim/test_dask.py starts a scheduler and two such workers on 127.0.0.1 and
compares the Liberty they give with the process pool's byte for byte; several machines were not tried.

## Committed outputs and how they are made

```sh
make samples          # samples/asap7_R_{TT,FF,SS}: 8 sequential + 12 combinational cells, all tables, through
                      # the accuracy gate, each merged into igra_asap7_R_<CORNER>.lib; reports/asap7_R_*.md
                      # (35 min a corner on 4-5 cores, and 10-50 min more for the outliers' independent
                      # experiment, mostly the kit's asynchronous checks); `make samples SAMPLE_CORNERS=FF`
                      # redoes one corner
make corners          # samples/asap7_{L_TT,SL_TT} (delay tables), reports/corners.md from every run's libraries
make verification     # igra verify on the R samples at TT/FF/SS (VERIFY_POINTS per kind); reports/verification.md
make signoff          # counter and pipeline through ORFS and OpenSTA at TT/FF/SS, the transistor-level judge
                      # of the signed-off paths, the wire experiment; reports/signoff.md
make unmet            # reports/unmet.md: every cell, flavour, corner and table kind of the kit (spec/target.toml)
                      # that no written library holds, every model left out with its figure, every unmet figure
make sanity           # reports/sanity.md: every sample library checked as a library validator checks it (tables
                      # monotonic in load and transition, no negative transition, no empty or constant table,
                      # grids as their templates'), the kit's libraries of the same cells beside it in figures
make reports          # reports/arc-differences.md, reports/arc-match-seq-R.md
make flow             # the merged R_TT sample through OpenSTA (pipeline, SDF) and Yosys (counter)
make bench            # cache rerun, model loading, parallel efficiency (reports/parallel.md), a trial's solve
                      # time, full-library time (printed)
```

## Layout

Characterisation flows one way: netlist → recognise → arcs → stimulus → decks → measure → characterize
→ liberty, then the accuracy gate. Verification reads what characterisation wrote and checks it, each
check in a file of igra/verify/: the independent experiment (library under test → plan → decks → runs →
criterion → report) shares only the netlist reader, the kit, the engine and the pool with the
characteriser. Sign-off takes the libraries through layout and judges the routed paths at transistor
level.

```
igra/repository.py       the repository's folders the package reads (spec/, flows/, the kit-extra fixture)
igra/kit.py              everything about the ASAP7 kit: netlists and the one holding a cell, model cards,
                         the shipped libraries of a corner and the one holding a cell, LEF (area), cell names
igra/netlist.py          .subckt reader (continuations, $ comments, PM_ parasitic nets), OSDI adaptation
igra/recognize/          FET network, supplies and pins, channel-connected components, switch-level model,
                         state machine, behaviour (ff / latch / clock gate / combinational)
igra/discover.py         the recognised cell in one object
igra/arcs.py             timing types and roles; arcs and their `when` conditions
igra/confirm.py          the transistor-level confirmation of a recognised cell
igra/stimulus.py         input sequences planned on the state machine, and their timing
igra/decks/              SPICE deck templates (*.j2), a transient rendered from them, the .meas kinds (meas.py)
igra/spice.py            libngspice by ctypes, one per process
igra/simulate.py, pool.py, cache.py   one run (cache, engine, failed decks); process pool or Dask; SQLite
igra/measure/            delay, capacitance and constraint measurement (search); the settled
                         start (a constraint table's walk run once, its trials start from its state)
igra/characterize.py     cells → tables
igra/gate.py             the accuracy gate: tables → what the written library may hold (and what it leaves out)
igra/report.py           a characterisation run's report (errors against the kit, left-out models, per cell)
igra/liberty/            conventions, object model, writer template, merge, shipped-file reading, comparison
igra/opensta.py          OpenSTA as Igra runs it (a Tcl file of igra/sta/, its complaints) and its path reports read back
igra/verify/             the verification side, one check per file:
  independent/             the independent experiment of every kind of entry (`igra verify`): library.py and
                           cell.py read the library under test (liberty-parser), plan.py plans the stimuli on the
                           cell it describes, experiment.py and templates/ write the decks from its header,
                           tasks.py runs them (benches and pool tasks), criterion.py judges each run and each
                           entry (±δ, tolerances), interpolation.py asks OpenSTA, run.py samples the entries and
                           collects the findings (and holds `check_at` and `delays_at` for single entries),
                           report.py writes the report; other modules use only the names of its __init__
  acceptance.py            tool acceptance: OpenSTA reads the library, times flows/pipeline.v (SDF too) and two
                           flops with it; Yosys maps flows/counter.v onto it alone
  offgrid.py               the off-grid check of a characterisation run (direct runs against OpenSTA)
  faults.py                the planted-fault check: a library against a reference, the worst point by arc
  pathcheck.py             the pre-layout path check: a design's worst setup path at transistor level
  sanity.py                library sanity, as a library validator checks it
igra/sta/, igra/yosys/   the Tcl and Yosys scripts those checks run
igra/corners.py          corners and flavours from written libraries: errors against the kit, ratios
igra/bounds.py, unmet.py the specification's bounds, read once; the list of what is not met or not built
igra/signoff_spec.py     the sign-off spec (spec/signoff.toml) and the SDC written from it, read back and compared
igra/signoff/            the ORFS flow and its gates, the OpenSTA scenes (igra/sta/signoff.tcl.j2), the
                         verdicts beside the kit's, the SPEF reader, the transistor-level judge of routed
                         paths, the wire experiment
flows/                   Verilog of the designs the checks time (their SDC is written from spec/signoff.toml)
spec/                    the specification: bounds.toml (every bound Igra holds, read by igra/bounds.py),
                         signoff.toml (sign-off settings), target.toml (the cells, corners, table kinds and
                         planted faults Igra aims to build, against which igra/unmet.py lists what is not)
bench/                   benchmarks (print figures; not tests)
samples/, reports/       small committed outputs written by Igra
tests/cases/             test inputs Igra's project wrote (altered netlists: tests/cases/make_faults.py)
tests/cases/decks/       golden decks of three cells, the characteriser's and the independent experiment's
                         (written by tests/decks.py, compared byte for byte by tests/unit/test_golden_decks.py)
tests/cases/mutations/   planted code bugs: patches to igra/ (min for max, rise for fall, index_1 for
                         index_2, a bound's comparison inverted...), each naming the tests that must
                         catch it; tests/unit/test_mutations.py applies each to a copy of the
                         repository (tests/planted.py), runs them there and prints the table
tests/fixtures/          files from elsewhere, with origin and licence
```

## Layers

Each module imports only from its own group or from a lower layer; never up, never across to the
other group of its layer, and no two modules or packages import each other, even through others.
tests/unit/test_layers.py reads this list from here and fails on any import that breaks it, on a module
missing from it and on a cycle. Names are relative to igra/ (`x.*`: the modules of package x).

```
1  specification and kit   igra repository bounds signoff_spec boolean netlist liberty liberty.text
                           liberty.shipped kit
2  engine                  spice cache simulate pool opensta
3  characterisation        recognize recognize.* discover arcs waveform stimulus decks decks.* measure
                           measure.* confirm liberty.model liberty.conventions liberty.cell liberty.writer
                           liberty.merge liberty.compare characterize report explain
3  independent experiment  verify.independent verify.independent.*
4  checks                  verify verify.acceptance verify.offgrid verify.faults verify.pathcheck
                           verify.sanity gate corners unmet
5  sign-off                signoff signoff.*
6  command line            cli __main__
```

The independent experiment imports from the rest of Igra only: `netlist`, `kit`, `spice`, `simulate`,
`pool`, `bounds` and `opensta` (the netlist reader, the kit, the engine, the pool, the specification's
bounds and the OpenSTA runner), and every other module uses only the names its `__init__` lists.
