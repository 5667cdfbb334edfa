{% extends "base.sp.j2" %}
{% import "macros.j2" as m with context %}
{% block control %}
* source cell, agent at 100 nA with OUTP at 1.65 V
{{ m.source_mode() }}
{{ m.output_point("cascode", "i(voutp)", "100n", 0.5, vdd) }}
{{ m.output_sweep("voutp", "i(voutp)", "", "xdut.xp", bench ~ "_cascode.dat") }}

* bare: cascode gate {{ "%g" % -bare.p }} V below VSS, so that the cascode passes
* every OUTP down to 0.8 V; the couplings are measured again, since XP now
* follows OUTP
{{ m.port("casp", bare.p) }}
{{ m.output_point("bare", "i(voutp)", "100n", 0.5, vdd) }}
{{ m.output_sweep("voutp", "i(voutp)", "", "xdut.xp", bench ~ "_bare.dat") }}
{% endblock %}
