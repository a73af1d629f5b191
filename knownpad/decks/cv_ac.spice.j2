* {{ cell }} capacitance against bias by AC runs, {{ corner }}, {{ netlist_class }} netlist
{% include "bench.spice.j2" %}

* each pin under test is driven by its own source; the AC magnitude moves with the test
{% for pin in probes -%}
{% if pin.open_between -%}
* {{ pin.name }} has no rest level, so its source reaches it through RP{{ pin.name | node }}, which stays open
* ({{ open_ohm }} ohm) while another pin is tested
VP{{ pin.name | node }} P_{{ pin.name | node }} 0 DC {{ pin.rest }} AC 0
RP{{ pin.name | node }} P_{{ pin.name | node }} {{ pin.name | node }} {{ open_ohm }}
{% else -%}
VP{{ pin.name | node }} {{ pin.name | node }} 0 DC {{ pin.rest }} AC 0
{% endif -%}
{% endfor %}
.control
set num_threads=1
{% for pin in probes -%}
{% if pin.open_between -%}
alter RP{{ pin.name | node }} {{ closed_ohm }}
{% endif -%}
alter @VP{{ pin.name | node }}[acmag] = 1
{% for bias in pin.bias -%}
alter @VP{{ pin.name | node }}[dc] = {{ bias }}
ac dec 1 {{ frequency_low }} {{ frequency_high }}
write {{ pin.raw_prefix }}_{{ loop.index0 }}.raw i(VP{{ pin.name | node }})
destroy all
{% endfor -%}
alter @VP{{ pin.name | node }}[acmag] = 0
alter @VP{{ pin.name | node }}[dc] = {{ pin.rest }}
{% if pin.open_between -%}
alter RP{{ pin.name | node }} {{ open_ohm }}
{% endif -%}
{% endfor -%}
.endc
.end
