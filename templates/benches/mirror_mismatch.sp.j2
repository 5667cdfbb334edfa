{% extends "mirror_base.sp.j2" %}
{% import "mirror_macros.j2" as m with context %}
{% block control %}
* one mismatch sample: both charges set for 10 nA, then 10 nA in
{{ m.program("10n") }}
{{ m.running() }}
{{ m.input("mid") }}
op
let ratio = i(vout)/10n
echo "RESULT ratio $&ratio"
{% endblock %}
