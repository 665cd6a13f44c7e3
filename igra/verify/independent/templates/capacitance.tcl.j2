# The capacitance OpenSTA reads for one input pin of {{ liberty }} (its `capacitance` property).
read_liberty {{ liberty }}
puts "igra-cap [get_property [get_lib_pins */{{ cell }}/{{ pin }}] capacitance]"
