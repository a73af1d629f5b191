* {{ case.name }} junction capacitance by AC runs, {{ corner }}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
.option {{ solver }}

* the swept terminal carries the bias and the drive, and the sensed source holds the far side of the junction
VSWEEP sweep 0 DC {{ bias[0] }} AC 1
VSENSE sense 0 DC {{ level }}
{% if case.kind == "diode" -%}
{% if case.sense == "n" -%}
XJ sense sweep {{ case.device }} area={{ case.geometry.area_um2 }} perim={{ case.geometry.perimeter_um }}
{% else -%}
XJ sweep sense {{ case.device }} area={{ case.geometry.area_um2 }} perim={{ case.geometry.perimeter_um }}
{% endif -%}
{% else -%}
* gate and source sit on their own source at the bulk level, so overlap and channel current is not sensed
VREST rest 0 DC {{ level }}
XJ sweep rest rest sense {{ case.device }} w={{ case.geometry.w_um }} l={{ case.geometry.l_um }} ad={{ case.geometry.ad_um2 }} pd={{ case.geometry.pd_um }} as={{ case.geometry.ad_um2 }} ps={{ case.geometry.pd_um }}
{% endif %}
.control
set num_threads=1
{% for volts in bias -%}
alter @VSWEEP[dc] = {{ volts }}
ac dec 1 {{ frequency_low }} {{ frequency_high }}
write {{ raw_prefix }}_{{ loop.index0 }}.raw i(VSENSE)
destroy all
{% endfor -%}
.endc
.end
