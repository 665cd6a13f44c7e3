{# One timed path of a routed design at transistor level (igra.signoff.judge): every cell with a pin on
   a net of the path from its extracted netlist, each net of the path with the wires the SPEF gives it,
   the ports driven as the SDC drives them, side inputs held at the levels that sensitise the path.
   Starts from `uic` at 0 V, every supply, tie and source rising to its first level over `ramp` s (a
   step at time 0 through the wires' smallest RC stalls ngspice); the clock then runs a cycle and a
   half before the launching edge, which loads the launching register with the value the path switches
   away from. #}
{% import "measures.j2" as meas %}
* igra: {{ purpose }}
* {{ corner }} corner, {{ temperature }} C, VDD {{ vdd }} V, ports: {{ input_shape }}; wires: {{ wires_from }}
.include {{ model_card }}
.temp {{ temperature }}
{% include "solver.j2" %}
{{ subckt }}

* the wires of the path's nets (coupling capacitors grounded on each net's side, as OpenSTA reads them)
{% for name, a, b, ohm in resistors %}
R{{ name }} {{ a }} {{ b }} {{ '%.6g' % ohm }}
{% endfor %}
{% for name, node, farad in capacitors %}
C{{ name }} {{ node }} 0 {{ '%.6g' % farad }}
{% endfor %}

* the cells, as placed
{% for name, nodes, sub in instances %}
X{{ name }} {{ nodes | join(' ') }} {{ sub }}
{% endfor %}
V{{ power }} {{ power }} 0 PWL(0 0 {{ '%.6g' % ramp }} {{ vdd }})
V{{ ground }} {{ ground }} 0 0

* side inputs held
{% for name, node, volts in ties %}
V{{ name }} {{ node }} 0 PWL(0 0 {{ '%.6g' % ramp }} {{ '%.6g' % volts }})
{% endfor %}

* ports and the launching register's data, driven
{% for name, node, points in sources %}
V{{ name }} {{ node }} 0 PWL({% for t, v in points %}{{ '%.9g' % t }} {{ '%.6g' % v }}{{ ' ' if not loop.last }}{% endfor %})
{% endfor %}

* output ports' loads, and the nets a load cell drives off the path (their SPEF totals)
{% for name, node, farad in loads %}
C{{ name }} {{ node }} 0 {{ '%.6g' % farad }}
{% endfor %}

.save {{ saved | join(' ') }}
.tran {{ '%.4g' % tstep }} {{ '%.6g' % tstop }} uic
{% for m in measures %}
{{ meas[m.kind](m, vdd) }}
{% endfor %}
.end
