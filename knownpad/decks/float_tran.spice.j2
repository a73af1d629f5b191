* {{ cell }} three-stated PAD against a pull, {{ corner }}, {{ netlist_class }} netlist
{% include "bench.spice.j2" %}

* the pull source steps to the far rail and back; PAD follows through the pull alone
VPULL PULL 0 PWL(0 {{ low }} 1n {{ low }} 1.01n {{ high }} {{ back_ns }}n {{ high }} {{ back_end_ns }}n {{ low }})
RPULL PULL PAD {{ pull_ohm }}

.control
set num_threads=1
tran {{ step_ns }}n {{ stop_ns }}n
write float.raw v(PULL) v(PAD) v(TIE_HI_ESD) v(TIE_LO_ESD)
.endc
.end
