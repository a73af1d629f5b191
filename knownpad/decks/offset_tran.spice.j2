* {{ cell }} OUT to PAD with the output driver's gate nets probed, {{ corner }} ({{ process }} models), {{ netlist_class }} netlist
{% include "bench.spice.j2" %}

* input edge and outside load
{% if shape == "exp" -%}
* an RC edge whose 20 to 80 % time is the slew index: tau = slew / ln 4
VOUT OUT 0 EXP(0 {{ swing_in }} 1n 0.1n 10n 0.1n)
{% else -%}
VOUT OUT 0 PULSE(0 {{ swing_in }} 1n 0.1n 0.1n 10n 1)
{% endif -%}
CLOAD PAD 0 1p

.control
set num_threads=1
{% for point in points -%}
{% if shape == "exp" -%}
alter @VOUT[exp] = [ 0 {{ swing_in }} {{ point.delay_ns }}n {{ point.tau_ns }}n {{ point.fall_at_ns }}n {{ point.tau_ns }}n ]
{% else -%}
alter @VOUT[pulse] = [ 0 {{ swing_in }} {{ point.delay_ns }}n {{ point.ramp_ns }}n {{ point.ramp_ns }}n {{ point.width_ns }}n 1 ]
{% endif -%}
alter CLOAD {{ point.load_pf }}p
tran {{ point.step_ns }}n {{ point.stop_ns }}n
write {{ point.raw }} v(OUT) v(PAD){% for probe in probes %} v("xdut.{{ probe }}"){% endfor %}
destroy all
{% endfor -%}
.endc
.end
