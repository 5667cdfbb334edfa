{% extends "mirror_base.sp.j2" %}
{% import "mirror_macros.j2" as m with context %}
{% block control %}
* both charges set for 100 nA, 100 nA in, OUT swept with the cascode
{{ m.program("100n") }}
{{ m.running() }}
{{ m.input("full") }}
dc vout {{ output_range }} 0.01
let i_out = i(vout)
wrdata {{ bench }}_cascode.dat i_out v(xdut.xout)

* bare: CASP {{ "%g" % -bare.p }} V below VSS, so that the cascode passes every OUT
{{ m.casp(bare.p) }}
dc vout {{ output_range }} 0.01
let i_out = i(vout)
wrdata {{ bench }}_bare.dat i_out v(xdut.xout)
{% endblock %}
