"""The verification side: checks of a written library, each in a file of its own.

independent/   the independent experiment of every kind of entry (`igra verify`): its own plan, deck
               and measurement, sharing only the netlist reader, the kit, the engine and the pool with
               the characteriser (a unit test holds it to that)
acceptance.py  tool acceptance: OpenSTA and Yosys read and use the library as meant
offgrid.py     the off-grid check: direct runs at points no table saw, against OpenSTA's interpolation
faults.py      the planted-fault check: a library against a reference, the worst table point by arc
pathcheck.py   the pre-layout path check: a design's worst setup path at transistor level beside OpenSTA
sanity.py      library sanity: tables monotonic, no negative transition, grids as their templates'
"""
