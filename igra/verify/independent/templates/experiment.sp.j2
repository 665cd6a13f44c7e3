{# The independent check's own deck (igra.verify.independent): one cell from power-up, its inputs set
   by the plan the library's own description gives, then the edges of one experiment.
   Every input edge is a source of its own that makes one transition of the library's
   normalized_driver_waveform; a pin is the lower of its rising and falling edges for a high pulse,
   the higher for a low one (a behavioural source, so a pulse narrower than its edges turns back
   before the rail, exactly as the envelope of the two), and reaches the cell through a 0 V source
   that measures its charge. The deck starts from 0 V on every node (uic) and makes no use of an
   earlier run: it shares nothing with Igra's characterisation decks but the cell's netlist.
   Solver: gear, relative tolerance 1e-4, steps of at most {{ max_step }} s. #}
* igra verify: {{ purpose }}
* cell {{ cell }}, {{ temperature }} C, VDD {{ vdd }} V
.include {{ model_card }}
.temp {{ temperature }}
.options method=gear reltol=1e-4 trtol=1 abstol=1e-11 rshunt=1e10
{{ subckt }}

X{{ cell }} {{ ports | join(' ') }} {{ cell }}
{% for name, volts in supplies %}
V{{ name }} {{ name }} 0 {{ volts }}
{% endfor %}
{% for pin in pins %}
{% if pin.edges %}
{% for edge in pin.edges %}
V{{ pin.name }}_e{{ loop.index0 }} {{ pin.name }}_e{{ loop.index0 }} 0 PWL({% for t, v in edge %}{{ '%.9g' % t }} {{ '%.6g' % v }}{{ ' ' if not loop.last }}{% endfor %})
{% endfor %}
B{{ pin.name }} {{ pin.name }}_drv 0 V = {{ pin.envelope }}
{% else %}
V{{ pin.name }}_level {{ pin.name }}_drv 0 {{ pin.level }}
{% endif %}
Vsense_{{ pin.name }} {{ pin.name }}_drv {{ pin.name }} 0
{% endfor %}
{% for node, farad in loads %}
C{{ node }} {{ node }} 0 {{ '%.6g' % farad }}
{% endfor %}

.tran 1e-12 {{ '%.6g' % stop }} 0 {{ max_step }} uic
{% for m in measures %}
{% if m.kind == 'delay' %}
.meas tran {{ m.name }} TRIG v({{ m.trig }}) VAL={{ '%.6g' % m.trig_volts }} {{ 'RISE' if m.trig_rising else 'FALL' }}=1 TD={{ '%.6g' % m.after }} TARG v({{ m.targ }}) VAL={{ '%.6g' % m.targ_volts }} {{ 'RISE' if m.targ_rising else 'FALL' }}=1 TD={{ '%.6g' % m.after }}
{% elif m.kind == 'slope' %}
.meas tran {{ m.name }} TRIG v({{ m.node }}) VAL={{ '%.6g' % m.first }} {{ 'RISE' if m.rising else 'FALL' }}=1 TD={{ '%.6g' % m.after }} TARG v({{ m.node }}) VAL={{ '%.6g' % m.second }} {{ 'RISE' if m.rising else 'FALL' }}=1 TD={{ '%.6g' % m.after }}
{% elif m.kind == 'at' %}
.meas tran {{ m.name }} FIND v({{ m.node }}) AT={{ '%.6g' % m.at }}
{% elif m.kind in ('max', 'min') %}
.meas tran {{ m.name }} {{ m.kind | upper }} v({{ m.node }}) FROM={{ '%.6g' % m.start }} TO={{ '%.6g' % m.stop }}
{% elif m.kind == 'charge' %}
.meas tran {{ m.name }} INTEG i(Vsense_{{ m.node }}) FROM={{ '%.6g' % m.start }} TO={{ '%.6g' % m.stop }}
{% endif %}
{% endfor %}
.end
