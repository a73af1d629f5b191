* predriver output current into each gate net over one rising and one falling edge of OUT, {{ corner }}
* written by knownpad.gatenet; in the netlist each gate net is a port, and the predriver's drains on it are
* another port, joined to it here through a source that senses their current
{% include "bench.spice.j2" %}

VOE_N OE_N 0 {{ oe_n_low }}
VOUT OUT 0 PULSE(0 {{ swing_in }} {{ delay_ns }}n {{ ramp_ns }}n {{ ramp_ns }}n {{ width_ns }}n 1)
CLOAD PAD 0 {{ load_pf }}p
{% for net in nets -%}
VAMM_{{ net.name }} {{ net.drains }} {{ net.node }} 0
{% endfor %}
.control
set num_threads=1
tran {{ step_ns }}n {{ stop_ns }}n
write {{ raw }} v(OUT){% for net in nets %} v({{ net.node }}) i(VAMM_{{ net.name }}){% endfor %}

.endc
.end
