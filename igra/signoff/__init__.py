"""Sign-off through layout: a design through OpenROAD-flow-scripts on Igra's typical library, then timed
with its routed netlist and SPEF at the scenes of spec/signoff.toml, with Igra's libraries and with the
kit's, side by side; every step a gate that fails on a miss. The sign-off spec (spec/signoff.toml) and
the SDC written from it are read by igra/signoff_spec.py, below the checks that also use them.

orfs.py     the ORFS flow of one design and the gates on what it leaves (synthesis, logs, DRC)
sta.py      the sign-off timing in OpenSTA (define_scene per scene) and what it reports
spef.py     the SPEF's wires per net, and the SPEF scaled
judge.py    the transistor-level judge: a routed path in ngspice with its wires, against OpenSTA
wires.py    the wire experiment of RC corners ("Effect on One Path"): the SPEF scaled in the spec's cases
verdict.py  Igra beside the kit per design and scene, the judge's decisions, the gates, reports/signoff.md
"""
