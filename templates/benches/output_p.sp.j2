{% extends "base.sp.j2" %}
{% import "macros.j2" as m with context %}
{% block control %}
* source cell, agent at 100 nA with OUTP at 1.65 V
{{ m.source_mode() }}
{{ m.hold() }}
{{ m.find_vfg("vfg", "i(voutp)", "100n", 0.5, vdd, 0.002) }}
alter vq dc = $vfg
{{ m.couplings("p") }}
{{ m.drive() }}

* cascoded
{{ m.find_vq("vq_cascode", "i(voutp)", "100n", 0.1) }}
{{ m.output_sweep("voutp", "i(voutp)", "", "output_p_cascode.dat") }}

* bare: cascode gate at VSS, so the cascode is a closed switch
alter vcasp dc = 0
{{ m.find_vq("vq_bare", "i(voutp)", "100n", 0.1) }}
{{ m.output_sweep("voutp", "i(voutp)", "", "output_p_bare.dat") }}
{% endblock %}
