* {{ cell }} OE_N to PAD enable transient, {{ corner }}, {{ netlist_class }} netlist
{% import "oe_n.spice.j2" as oe_n %}
{% include "bench.spice.j2" %}

{{ oe_n.drive(oe_n_high, out_high) }}
{{ oe_n.pull(pull_ohm, low) }}
CLOAD PAD 0 1p

.control
set num_threads=1
{% for point in points -%}
{{ oe_n.enable(point) }}
{% endfor -%}
.endc
.end
