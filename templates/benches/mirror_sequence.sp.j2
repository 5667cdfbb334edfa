{% extends "mirror_base.sp.j2" %}
{% import "mirror_macros.j2" as m with context %}
{% block options %}
.option {{ float_options }}
.ic v(xdut.fg_in)={vfg_ic_i} v(xdut.fg_out)={vfg_ic_o}
{% endblock %}
{% block control %}
* both charges set for 10 nA with the T-gate open, CG and IN held
{{ m.program("10n") }}

* floating gates: programming state with no or full-scale input, then the
* T-gate closes, CG and IN are released and 10 nA comes in
{% for case, level in sequence.cases %}
alterparam vfg_ic_i = $fg_i
alterparam vfg_ic_o = $fg_o
alterparam u_prog = {{ "%.6f" % u[level] }}
alterparam u_run = {{ "%.6f" % u["mid"] }}
reset
{% for gate in gates %}alter rlink_{{ gate.tag }} = 1e18
{% endfor %}
tran {{ sequence.step }} {{ sequence.stop }}
{% for gate in gates %}let t0 = v(xdut.{{ gate.fg }})[0]
echo "RESULT {{ case }}_{{ gate.tag }}_t0 $&t0"
meas tran {{ case }}_{{ gate.tag }}_measured find i({{ gate.probe }}) at={{ sequence.measure }}
echo "RESULT {{ case }}_{{ gate.tag }}_measured $&{{ case }}_{{ gate.tag }}_measured"
{% endfor %}
meas tran {{ case }}_out find i(vout) at={{ sequence.stop }}
meas tran {{ case }}_out_early find i(vout) at={{ sequence.early }}
meas tran {{ case }}_u find v(u) at={{ sequence.stop }}
echo "RESULT {{ case }}_out $&{{ case }}_out"
echo "RESULT {{ case }}_out_early $&{{ case }}_out_early"
echo "RESULT {{ case }}_u $&{{ case }}_u"
{% endfor %}
{% endblock %}
