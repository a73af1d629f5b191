* gate capacitance of each kind of device that the predriver-to-gate nets load, and each poly resistor of
* those nets, by AC runs, {{ corner }}; written by knownpad.gatenet
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
.option {{ solver }}

* each gate is swept over the swing; drain, source and bulk rest on their rail, which the device
* pulls its drain to when it is on
{% for gate in gates -%}
VG{{ loop.index }} g{{ loop.index }} 0 DC 0 AC 1
VR{{ loop.index }} r{{ loop.index }} 0 DC {{ gate.rest }}
XG{{ loop.index }} r{{ loop.index }} g{{ loop.index }} r{{ loop.index }} r{{ loop.index }} {{ gate.model }} w={{ gate.w }} l={{ gate.l }}
{% endfor -%}
{% for resistor in resistors -%}
VP{{ loop.index }} p{{ loop.index }} 0 DC 0 AC 1
XP{{ loop.index }} p{{ loop.index }} 0 {{ resistor.model }} w={{ resistor.w }} l={{ resistor.l }}
{% endfor %}
.control
set num_threads=1
{% for volts in bias -%}
{% for gate in gates -%}
alter @VG{{ loop.index }}[dc] = {{ volts }}
{% endfor -%}
ac dec 1 {{ frequency_low }} {{ frequency_high }}
write {{ raw_prefix }}_{{ loop.index0 }}.raw{% for gate in gates %} i(VG{{ loop.index }}){% endfor %}{% for resistor in resistors %} i(VP{{ loop.index }}){% endfor %}
destroy all
{% endfor -%}
.endc
.end
