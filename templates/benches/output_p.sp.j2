{% extends "base.sp.j2" %}
{% import "macros.j2" as m with context %}
{% block control %}
* source cell, agent at 100 nA with OUTP at 1.65 V
{{ m.source_mode() }}
{{ m.output_point("cascode", "i(voutp)", "100n", 0.5, vdd) }}
{{ m.output_sweep("voutp", "i(voutp)", "", "xdut.xp", bench ~ "_cascode.dat") }}

* bare: cascode gate at VSS, so the cascode is a closed switch; the
* couplings are measured again, since XP now follows OUTP
{{ m.port("casp", 0) }}
{{ m.output_point("bare", "i(voutp)", "100n", 0.5, vdd) }}
{{ m.output_sweep("voutp", "i(voutp)", "", "xdut.xp", bench ~ "_bare.dat") }}
{% endblock %}
