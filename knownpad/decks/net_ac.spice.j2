* {{ net.name }}: driving-point admittance and transfer to every sink by an AC sweep
.include "{{ deck }}"
.option {{ solver }}

* the drive holds the driving point, so its current is the admittance and each sink voltage a transfer
VDRIVE drive 0 DC 0 AC 1
X1 drive{% for sink in net.sinks %}
+ sink{{ loop.index }}{% endfor %}
+ {{ net.name }}

.control
set num_threads=1
ac dec {{ points_per_decade }} {{ "%.6e" % frequency_low }} {{ "%.6e" % frequency_high }}
write {{ raw }} i(vdrive){% for sink in net.sinks %} v(sink{{ loop.index }}){% endfor %}
.endc
.end
