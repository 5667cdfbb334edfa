{% extends "base.sp.j2" %}
{% import "macros.j2" as m with context %}
{#- Figures of every device at the last .op, as RESULT POINT_ROLE_PARAMETER. #}
{% macro device_op(point) -%}
{% for role, instance in instances.items() %}{% for parameter in parameters %}let op_tmp = @m.{{ instance }}.m{{ devices[role] }}[{{ parameter }}]
echo "RESULT {{ point }}_{{ role }}_{{ parameter }} $&op_tmp"
{% endfor %}{% endfor -%}
{%- endmacro %}
{% block control %}
* source cell, programmer at 10 nA with the FG held
{{ m.source_mode() }}
{{ m.hold() }}
{{ m.find_vfg("vfg", "i(vprogd)", "10n", 0.5, vdd, steps.vfg) }}
alter vq dc = $vfg
op
{{ device_op("source") }}

* sink cell, nFET agent at 10 nA
{{ m.sink_mode() }}
{{ m.hold() }}
{{ m.find_vfg("vfg", "i(voutn)", "-10n", 0, 2, steps.vfg) }}
alter vq dc = $vfg
op
{{ device_op("sink") }}

* agents at 100 nA with the output at 1.65 V, then the FG held there
* while the output goes to both ends of its range
{% for side, source, current, target, start, stop in [("p", "voutp", "i(voutp)", "100n", 0.5, vdd), ("n", "voutn", "i(voutn)", "-100n", 0, 2)] %}
{% if side == "p" %}{{ m.source_mode() }}{% else %}{{ m.sink_mode() }}{% endif %}
{{ m.hold() }}
{{ m.find_vfg("vfg", current, target, start, stop, steps.vfg) }}
alter vq dc = $vfg
{% for output in outputs %}alter {{ source }} dc = {{ output }}
op
{{ device_op("output_%s_%d" % (side, loop.index0)) }}
{% endfor %}alter {{ source }} dc = 1.65
{% endfor %}
{% endblock %}
