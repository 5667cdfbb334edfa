{% extends "mirror_base.sp.j2" %}
{% import "mirror_macros.j2" as m with context %}
{% block control %}
* both charges set for 100 nA, 100 nA in, OUT swept with and without cascodes
{{ m.program("100n") }}
{{ m.running() }}
{{ m.input("full") }}
dc vout 0.8 2.5 0.01
let i_out = i(vout)
wrdata {{ bench }}_cascode.dat i_out v(xdut.xout)
{{ m.casp(0) }}
dc vout 0.8 2.5 0.01
let i_out = i(vout)
wrdata {{ bench }}_bare.dat i_out v(xdut.xout)
{% endblock %}
