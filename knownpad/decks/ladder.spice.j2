* {{ ladder.name }}, written by knownpad.ladder: uniform RC ladder of {{ ladder.sections }} T sections driven from {{ ladder.drive_words }}, {{ "%g" % ladder.resistance }} ohm and {{ "%g" % (ladder.capacitance * 1e12) }} pF in all
* the first port is the driving point and the others are the sinks
.subckt {{ ladder.name }} in{% for sink in ladder.sinks %}
+ {{ sink }}{% endfor %}
{% for first, second, ohms in ladder.resistors -%}
R{{ loop.index }} {{ first }} {{ second }} {{ "%.17g" % ohms }}
{% endfor -%}
{% for node, farads in ladder.capacitors -%}
C{{ loop.index }} {{ node }} 0 {{ "%.17g" % farads }}
{% endfor -%}
.ends
