{% extends "base.sp.j2" %}
{% import "macros.j2" as m with context %}
{% block control %}
* sink cell, agent at 100 nA with OUTN at 1.65 V
{{ m.sink_mode() }}
{{ m.hold() }}
{{ m.find_vfg("vfg", "i(voutn)", "-100n", 0, 2, 0.002) }}
alter vq dc = $vfg
{{ m.couplings("n") }}
{{ m.drive() }}

* cascoded
{{ m.find_vq("vq_cascode", "i(voutn)", "-100n", 0.1) }}
{{ m.output_sweep("voutn", "i(voutn)", "-", "output_n_cascode.dat") }}

* bare: cascode gate at VDD, so the cascode is a closed switch
alter vcasn dc = {{ vdd }}
{{ m.find_vq("vq_bare", "i(voutn)", "-100n", 0.1) }}
{{ m.output_sweep("voutn", "i(voutn)", "-", "output_n_bare.dat") }}
{% endblock %}
