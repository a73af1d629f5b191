* plain {{ cells | map(attribute='cell.tag') | join(' and ') }}, A to output, {{ corner }} on the {{ model_set }} models; written by knownpad.hdcells
.lib "{{ models }}" {{ process }}
.include "{{ cells_file }}"
.temp {{ temp }}
.option {{ solver }}

VPWR vpwr 0 DC {{ supply }}
VGND vgnd 0 DC 0

* input ramp and output load of each cell, both set again for every run
{% for item in cells -%}
{% set tag = item.cell.tag -%}
V{{ tag }} {{ item.cell.nodes[0] }} 0 PULSE(0 {{ supply }} 1n 0.1n 0.1n 1n 1)
X{{ tag }} {{ item.ports | join(' ') }} {{ item.cell.name }}
C{{ tag }} {{ item.cell.nodes[1] }} 0 1f
{% endfor %}
.control
set num_threads=1
{% for run in runs -%}
{% for item in run.cells -%}
alter @V{{ item.cell.tag }}[pulse] = [ 0 {{ supply }} {{ item.pulse }} 1 ]
alter C{{ item.cell.tag }} {{ "%.6g" % item.point.load_pf }}p
{% endfor -%}
tran {{ step_ns }}n {{ run.stop_ns }}n 0 {{ step_ns }}n
write {{ run.raw }}{% for item in run.cells %} v({{ item.cell.nodes[0] }}) v({{ item.cell.nodes[1] }}){% endfor %}
destroy all
{% endfor -%}
.endc
.end
