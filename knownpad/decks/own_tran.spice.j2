* {{ cell }} three-stated PAD against a pull, then OUT to PAD, {{ corner }}, {{ netlist_class }} netlist
{% include "bench.spice.j2" %}

* enable, input, outside load and pull, each set by the run that uses it
* OUT rests at 0 V with its first corner at 1 s, past every stop, so it adds no time points
VOE_N OE_N 0 {{ oe_n_high }}
VOUT OUT 0 PULSE(0 0 1 1n 1n 1n 2)
CLOAD PAD 0 1p
VPULL PULL 0 PWL(0 {{ low }} 1 {{ low }})
RPULL PULL PAD {{ off_ohm }}

.control
set num_threads=1
{% if pull -%}
* float run
* the source steps to the far rail and back; with no outside load PAD follows through the pull alone
alter CLOAD 0
alter @VPULL[pwl] = [ 0 {{ low }} 1n {{ low }} 1.01n {{ high }} {{ pull.back_ns }}n {{ high }} {{ pull.back_end_ns }}n {{ low }} ]
alter RPULL {{ pull.ohm }}
tran {{ pull.step_ns }}n {{ pull.stop_ns }}n
write float.raw v(PULL) v(PAD) v(TIE_HI_ESD) v(TIE_LO_ESD)
destroy all
{% endif -%}
{% if points -%}
* driver on, pull out
* RPULL at {{ off_ohm }} ohm passes a few fA, far below the rshunt of every node; its source is
* held flat so that it adds no time points to the arcs
alter @VOE_N[dc] = {{ oe_n_low }}
alter RPULL {{ off_ohm }}
alter @VPULL[pwl] = [ 0 {{ low }} 1 {{ low }} ]

* OUT to PAD points
{% for point in points -%}
alter @VOUT[pulse] = [ 0 {{ swing_in }} {{ point.delay_ns }}n {{ point.ramp_ns }}n {{ point.ramp_ns }}n {{ point.width_ns }}n 1 ]
alter CLOAD {{ point.load_pf }}p
tran {{ point.step_ns }}n {{ point.stop_ns }}n
write {{ point.raw }} v(OUT) v(PAD)
destroy all
{% endfor -%}
{% endif -%}
.endc
.end
