{% extends "base.sp.j2" %}
{% import "macros.j2" as m with context %}
{% block control %}
* sink cell, agent at 100 nA with OUTN at 1.65 V
{{ m.sink_mode() }}
{{ m.output_point("cascode", "i(voutn)", "-100n", 0, 2) }}
{{ m.output_sweep("voutn", "i(voutn)", "-", "xdut.xn", bench ~ "_cascode.dat") }}

* bare: cascode gate {{ "%g" % (bare.n - vdd) }} V above VDD, so that the cascode passes
* every OUTN up to 2.5 V; the couplings are measured again, since XN now
* follows OUTN
{{ m.port("casn", bare.n) }}
{{ m.output_point("bare", "i(voutn)", "-100n", 0, 2) }}
{{ m.output_sweep("voutn", "i(voutn)", "-", "xdut.xn", bench ~ "_bare.dat") }}
{% endblock %}
