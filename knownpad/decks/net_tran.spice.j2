* {{ net.name }}: full net and its reduced model, each driven through {{ "%g" % source_ohm }} ohm by one ramp
.include "{{ deck }}"
.option {{ solver }}

VIN in 0 PWL(0 0 {{ "%.6e" % rise }} 1)

* full net
RFULL in fdrive {{ "%.10g" % source_ohm }}
XFULL fdrive{% for sink in net.sinks %}
+ fsink{{ loop.index }}{% endfor %}
+ {{ net.name }}

* pi model of the driving point
RREDUCED in rdrive {{ "%.10g" % source_ohm }}
{% if pi.c_near > 0 -%}
CNEAR rdrive 0 {{ "%.10e" % pi.c_near }}
{% endif -%}
RPI rdrive rfar {{ "%.10g" % pi.r_pi }}
CFAR rfar 0 {{ "%.10e" % pi.c_far }}

* sink models: two poles 1/(1 + a1 s + a2 s^2) as a buffered series RLC, or a pole and a zero
* (1 + alpha tau s)/(1 + tau s) as a buffered RC summed with the driving point
{% for model in sinks -%}
{% set k = loop.index -%}
ESINK{{ k }} rb{{ k }} 0 rdrive 0 1
{% if model.kind == "two-pole" -%}
RSINK{{ k }} rb{{ k }} rl{{ k }} {{ "%.10g" % model.resistor }}
LSINK{{ k }} rl{{ k }} rsink{{ k }} {{ "%.10e" % model.inductor }}
CSINK{{ k }} rsink{{ k }} 0 {{ "%.10e" % model.capacitor }}
{% else -%}
RSINK{{ k }} rb{{ k }} rl{{ k }} {{ "%.10g" % model.resistor }}
CSINK{{ k }} rl{{ k }} 0 {{ "%.10e" % model.capacitor }}
BSINK{{ k }} rsink{{ k }} 0 V = {{ "%.10g" % model.alpha }} * V(rdrive) + {{ "%.10g" % (1 - model.alpha) }} * V(rl{{ k }})
{% endif -%}
{% endfor %}
.control
set num_threads=1
tran {{ "%.6e" % step }} {{ "%.6e" % stop }} 0 {{ "%.6e" % step }}
write {{ raw }} v(in){% for sink in net.sinks %} v(fsink{{ loop.index }}) v(rsink{{ loop.index }}){% endfor %}
.endc
.end
