{% extends "mirror_base.sp.j2" %}
{% import "mirror_macros.j2" as m with context %}
{% block control %}
* both charges set for 10 nA, then the input swept in run mode
{{ m.program("10n") }}
{{ m.running() }}
dc vu {{ sweep.low }} {{ sweep.high }} {{ sweep.step }}
let i_in = 1e-9*exp(v(u))
let i_out = i(vout)
wrdata {{ bench }}.dat i_in i_out v(cg)
{% endblock %}
