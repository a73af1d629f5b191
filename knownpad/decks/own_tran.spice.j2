* {{ cell }} own re-simulations: three-stated PAD against a pull, OUT to PAD, the OE_N enable and disable, PAD to IN, {{ corner }}, {{ netlist_class }} netlist
{% import "oe_n.spice.j2" as oe_n %}
{% include "bench.spice.j2" %}

* enable, input, outside load and pulls, each set by the run that uses it
* OUT rests at 0 V with its first corner at 1 s, past every stop, so it adds no time points
{{ oe_n.drive(oe_n_high, "0") }}
CLOAD PAD 0 1p
CIN IN 0 0
VPULL PULL 0 PWL(0 {{ low }} 1 {{ low }})
RPULL PULL PAD {{ off_ohm }}
{{ oe_n.pull(enable_pull_ohm, low) }}

* the disable's hold at half of VDDIO, out of circuit through RHOLD until the disable runs
VHOLD HOLD 0 {{ hold }}
RHOLD HOLD PAD {{ off_ohm }}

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
* driver on, pull out
* RPULL at {{ off_ohm }} ohm passes a few fA, far below the rshunt of every node; its source is
* held flat so that it adds no time points to the arcs
alter RPULL {{ off_ohm }}
alter @VPULL[pwl] = [ 0 {{ low }} 1 {{ low }} ]
{% if points -%}
alter @VOE_N[pwl] = [ 0 {{ oe_n_low }} 1 {{ oe_n_low }} ]

* OUT to PAD points
{% for point in points -%}
alter @VOUT[pulse] = [ 0 {{ swing_in }} {{ point.delay_ns }}n {{ point.ramp_ns }}n {{ point.ramp_ns }}n {{ point.width_ns }}n 1 ]
alter CLOAD {{ point.load_pf }}p
tran {{ point.step_ns }}n {{ point.stop_ns }}n
write {{ point.raw }} v(OUT) v(PAD)
destroy all
{% endfor -%}
{% endif -%}
{% if enable_points -%}

* enable points
{% for point in enable_points -%}
{{ oe_n.enable(point) }}
{% endfor -%}
{% endif -%}
{% if disable_points -%}

* disable points, with the enable's pull at share 0 and PAD held through {{ hold_ohm }} ohm
alter @VPULL_G[pwl] = [ 0 0 1 0 ]
alter CLOAD 0
alter RHOLD {{ hold_ohm }}
{% for point in disable_points -%}
{{ oe_n.disable(point, "VHOLD") }}
{% endfor -%}
{% endif -%}
{% if pad_in_points -%}

* PAD to IN points: the driver off, the pull's source is the ramp on PAD through {{ hold_ohm }} ohm, each
* point with the truncation tolerance of the characterisation
alter @VOE_N[pwl] = [ 0 {{ oe_n_high }} 1 {{ oe_n_high }} ]
alter @VOUT[pulse] = [ 0 0 1 1n 1n 1 2 ]
alter @VPULL_G[pwl] = [ 0 0 1 0 ]
alter CLOAD 0
alter RHOLD {{ off_ohm }}
alter RPULL {{ hold_ohm }}
{% for point in pad_in_points -%}
alter @VPULL[pwl] = [ {{ point.pwl }} ]
alter CIN {{ point.load_pf }}p
option {{ point.option }}
tran {{ point.step_ns }}n {{ point.stop_ns }}n
write {{ point.raw }} v(PAD) v(IN)
destroy all
{% endfor -%}
{% endif -%}
.endc
.end
