{# One macro per kind of .meas line (see igra.decks.meas); each prints one number named m.name. #}
{% macro edge(rising) %}{{ 'RISE' if rising else 'FALL' }}=1{% endmacro %}
{% macro at(value) %}{{ '%.6g' % value }}{% endmacro %}

{% macro delay(m, vdd) -%}
.meas tran {{ m.name }} TRIG v({{ m.trig }}) VAL={{ at(m.trig_frac * vdd) }} {{ edge(m.trig_rising) }} TD={{ at(m.after) }} TARG v({{ m.targ }}) VAL={{ at(m.targ_frac * vdd) }} {{ edge(m.targ_rising) }} TD={{ at(m.after) }}
{%- endmacro %}

{% macro transition(m, vdd) -%}
{% set first, last = (m.low, m.high) if m.rising else (m.high, m.low) %}
.meas tran {{ m.name }} TRIG v({{ m.pin }}) VAL={{ at(first * vdd) }} {{ edge(m.rising) }} TD={{ at(m.after) }} TARG v({{ m.pin }}) VAL={{ at(last * vdd) }} {{ edge(m.rising) }} TD={{ at(m.after) }}
{%- endmacro %}

{% macro level(m, vdd) -%}
.meas tran {{ m.name }} FIND v({{ m.pin }}) AT={{ at(m.at) }}
{%- endmacro %}

{% macro charge(m, vdd) -%}
.meas tran {{ m.name }} INTEG i(V{{ m.pin }}) FROM={{ at(m.start) }} TO={{ at(m.stop) }}
{%- endmacro %}

{% macro extreme(m, vdd) -%}
.meas tran {{ m.name }} {{ m.which }} v({{ m.pin }}) FROM={{ at(m.start) }} TO={{ at(m.stop) }}
{%- endmacro %}
