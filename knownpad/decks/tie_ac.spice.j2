* metal tie resistance, {{ corner }}: each distinct tie across its own 1 V source
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
.option {{ solver }}

{% for tie in ties -%}
VT{{ loop.index0 }} t{{ loop.index0 }} 0 DC 0 AC 1
RT{{ loop.index0 }} t{{ loop.index0 }} 0 {{ tie.model }} w={{ tie.w }} l={{ tie.l }}
{% endfor %}
.control
set num_threads=1
ac lin 1 1 1
write ties.raw {% for tie in ties %}i(VT{{ loop.index0 }}) {% endfor %}

.endc
.end
