.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}

* supplies
{% for name, volts in supplies.items() -%}
V{{ name }} {{ name }} 0 {{ volts }}
{% endfor %}
* mode pins
{% for name, volts in mode.items() -%}
V{{ name | node }} {{ name | node }} 0 {{ volts }}
{% endfor %}
XDUT {{ ports | map('node') | join(' ') }} {{ cell }}
