# Sign-off outputs the readers are tested on

- `flow/`: the counter (flows/counter.v) through OpenROAD-flow-scripts as `igra.signoff.orfs.run` runs it
  (spec/signoff.toml, samples/asap7_R_TT/igra_asap7_R_TT.lib, NUM_CORES=2), laid out as ORFS leaves it:
  every stage's log, the route step's metrics (5_2_route.json), Yosys's statistics (synth_stat.txt),
  and the SDC as the flow holds it at the end; its routed netlist (6_final.v) is tests/cases/counter_routed.v,
  which the tests put in place.
- `synth_stat_generic.txt`: Yosys's `stat` after `read_verilog flows/counter.v; synth -top counter`,
  cells left generic (no library).
- `signoff_counter.log`: OpenSTA's output of igra/sta/signoff.tcl.j2 on that routed netlist and its SPEF
  at the spec's scenes, Igra's sample libraries; `held_counter.sdc`: the SDC as that run held it.
- `annotation_unannotated.txt`: OpenSTA's report_parasitic_annotation -report_unannotated on a one-flop
  design whose SPEF leaves its output net out and gives two nets no wires.
