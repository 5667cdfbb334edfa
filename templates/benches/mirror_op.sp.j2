{% extends "mirror_base.sp.j2" %}
{% import "mirror_macros.j2" as m with context %}
{#- Drain current and gm of the four units at the mismatch bench's point, as
    RESULT POINT_ITEM_PARAMETER, for n = I / (gm U_T) of the Pelgrom estimate. #}
{% macro device_op(point) -%}
{% for item, instance in instances.items() %}{% for parameter in parameters %}let op_tmp = @m.{{ instance }}.m{{ devices[item] }}[{{ parameter }}]
echo "RESULT {{ point }}_{{ item }}_{{ parameter }} $&op_tmp"
{% endfor %}{% endfor -%}
{%- endmacro %}
{% block control %}
* both charges set for 10 nA, then 10 nA in
{{ m.program("10n") }}
{{ m.running() }}
{{ m.input("mid") }}
op
{{ device_op("unit") }}
{% endblock %}
