* {{ cell }} OE_N to PAD disable transient, {{ corner }}, {{ netlist_class }} netlist
{% import "oe_n.spice.j2" as oe_n %}
{% include "bench.spice.j2" %}

{{ oe_n.drive(oe_n_low, "0") }}

* PAD is held at half of VDDIO, so the driver that is on gives its whole current through VHOLD
VHOLD PAD 0 {{ hold }}

.control
set num_threads=1
{% for point in points -%}
{{ oe_n.disable(point, "VHOLD") }}
{% endfor -%}
.endc
.end
