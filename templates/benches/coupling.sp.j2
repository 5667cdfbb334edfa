{% extends "base.sp.j2" %}
{% import "macros.j2" as m with context %}
{% block options %}
.option {{ float_options }}
.param vfg_ic=0
.ic v(xdut.fg)={vfg_ic}
{% endblock %}
{% block vg_step %}pwl(0 0 {{ step.at }} 0 {{ step.rise }} {{ step.size }}){% endblock %}
{% block control %}
* driven model at the 10 nA point of a source cell and of a sink cell
{{ m.source_mode() }}
{{ m.hold() }}
{{ m.find_vfg("vfg", "i(vprogd)", "10n", 0.5, vdd, steps.vfg) }}
alter vq dc = $vfg
{{ m.couplings("p") }}
{{ m.drive() }}
{{ m.predict("p") }}

{{ m.sink_mode() }}
{{ m.hold() }}
{{ m.find_vfg("vfg", "i(voutn)", "-10n", 0, 2, steps.vfg) }}
alter vq dc = $vfg
{{ m.couplings("n") }}
{{ m.drive() }}
{{ m.predict("n") }}

* floating FG at the same two points
{{ m.floating("p", m.source_mode()) }}
{{ m.floating("n", m.sink_mode()) }}
{% endblock %}
