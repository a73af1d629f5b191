{% macro drive(oe_n_start, out_start) -%}
* OE_N and OUT, set again for every point
VOE_N OE_N 0 PWL(0 {{ oe_n_start }} 1 {{ oe_n_start }})
VOUT OUT 0 PULSE({{ out_start }} {{ out_start }} 1 1n 1n 1 2)
{%- endmacro %}

{% macro pull(pull_ohm, low) -%}
* the pull of the enable runs, a current set by a conductance share and a target, both stepped in time;
* at share 0 it draws nothing
VPULL_G PULL_G 0 PWL(0 0 1 0)
VPULL_TO PULL_TO 0 PWL(0 {{ low }} 1 {{ low }})
BPULL PAD 0 I = V(PULL_G) * (V(PAD) - V(PULL_TO)) / {{ pull_ohm }}
{%- endmacro %}

{% macro enable(point) -%}
alter @VOE_N[pwl] = [ {{ point.oe_n }} ]
alter @VOUT[pulse] = [ {{ point.out }} ]
alter @VPULL_G[pwl] = [ {{ point.pull_share }} ]
alter @VPULL_TO[pwl] = [ {{ point.pull_to }} ]
alter CLOAD {{ point.load_pf }}p
tran {{ point.step_ns }}n {{ point.stop_ns }}n
write {{ point.raw }} v(OE_N) v(PAD)
destroy all
{%- endmacro %}

{% macro disable(point, hold) -%}
alter @VOE_N[pwl] = [ {{ point.oe_n }} ]
option method={{ point.method }}
{% for run in point.runs -%}
alter @VOUT[pulse] = [ {{ run.out }} ]
tran {{ point.step_ns }}n {{ point.stop_ns }}n
write {{ run.raw }} v(OE_N) i({{ hold }})
destroy all
{% endfor -%}
option method=trap
{%- endmacro %}
