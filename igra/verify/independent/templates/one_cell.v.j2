// One instance of {{ cell }} with every pin on a port of the same name.
module top ({{ pins | join(', ') }});
{% for p in inputs %}
  input {{ p }};
{% endfor %}
{% for p in outputs %}
  output {{ p }};
{% endfor %}
  {{ cell }} u ({% for p in pins %}.{{ p }}({{ p }}){{ ', ' if not loop.last }}{% endfor %});
endmodule
