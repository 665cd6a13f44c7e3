{# One transient on one cell (or a small circuit of cells): supplies, piecewise-linear inputs, output
   loads and measurements.
   Every transient Igra runs is this deck with other stimuli. Initialisation is explicit: either `uic`
   from all nodes at 0 V, then the plan's own initialising input sequence; or `.ic` of every circuit
   node at the voltage an earlier run of that same sequence ended with (its operating point solves
   the models' internal nodes). Never a hidden retry. #}
{% import "measures.j2" as meas %}
* igra: {{ purpose }}
* cell {{ cell }}, {{ corner }} corner, {{ temperature }} C, VDD {{ vdd }} V, inputs: {{ input_shape }}
.include {{ model_card }}
.temp {{ temperature }}
{% include "solver.j2" %}
{{ subckt }}

{% for name, sub, nodes in instances %}
X{{ name }} {{ nodes | join(' ') }} {{ sub }}
{% endfor %}V{{ power }} {{ power }} 0 {{ vdd }}
V{{ ground }} {{ ground }} 0 0
{% for s in sources %}
V{{ s.pin }} {{ s.pin }} 0 PWL({% for t, v in s.points %}{{ '%.9g' % t }} {{ '%.6g' % v }}{{ ' ' if not loop.last }}{% endfor %})
{% endfor %}
{% for pin, farad in loads %}
C{{ pin }} {{ pin }} 0 {{ '%.6g' % farad }}
{% endfor %}

.save {{ saved | join(' ') }}
{% for row in ic | batch(6) %}
{{ '.ic' if loop.first else '+' }}{% for node, volts in row %} v({{ node }})={{ '%.9g' % volts }}{% endfor %}

{% endfor %}
.tran {{ '%.4g' % tstep }} {{ '%.6g' % tstop }}{{ '' if ic else ' uic' }}
{% for m in measures %}
{{ meas[m.kind](m, vdd) }}
{% endfor %}
{% if stop_when %}
{# the run ends (and its measurements are taken) once the pin crosses the level, for a plan in which
   nothing after that can change the answer; a measurement past that point finds nothing #}
{% set pin, rising, volts = stop_when %}
.control
stop when v({{ pin }}) {{ '>' if rising else '<' }} {{ '%.6g' % volts }}
.endc
{% endif %}
.end
