* {{ cell }} {{ related }} to {{ pin }} transient, {{ corner }}, {{ netlist_class }} netlist
{% include "bench.spice.j2" %}

* input ramp and outside load, both set again for every point
V{{ related }} {{ related }} 0 PULSE(0 {{ swing_in }} 1n 0.1n 0.1n 10n 1)
CLOAD {{ pin }} 0 1p

.control
set num_threads=1
{% for point in points -%}
alter @V{{ related }}[pulse] = [ 0 {{ swing_in }} {{ point.delay_ns }}n {{ point.ramp_ns }}n {{ point.ramp_ns }}n {{ point.width_ns }}n 1 ]
alter CLOAD {{ point.load_pf }}p
{% if point.option is defined -%}
option {{ point.option }}
{% endif -%}
tran {{ point.step_ns }}n {{ point.stop_ns }}n
write {{ point.raw }} v({{ related }}) v({{ pin }})
destroy all
{% endfor -%}
.endc
.end
