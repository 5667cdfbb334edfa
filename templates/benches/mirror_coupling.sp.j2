{% extends "mirror_base.sp.j2" %}
{% import "mirror_macros.j2" as m with context %}
{% block options %}
.option {{ float_options }}
.ic v(xdut.fg_in)={vfg_ic_i} v(xdut.fg_out)={vfg_ic_o}
{% endblock %}
{% block control %}
* driven model: both charges set for 10 nA with CG held, then CG stepped
{{ m.program("10n") }}
alter vvmid dc = {{ bias.vmid + step.size }}
op
{% for gate in gates %}let step_tmp = v(xdut.{{ gate.fg }}) - $fg_{{ gate.tag }}
echo "RESULT {{ gate.tag }}_pred $&step_tmp"
{% endfor %}
alter vvmid dc = {{ bias.vmid }}

* floating gates from the same point, the same step through the hold switch
alterparam vfg_ic_i = $fg_i
alterparam vfg_ic_o = $fg_o
reset
{% for gate in gates %}alter rlink_{{ gate.tag }} = 1e18
{% endfor %}
tran 20n {{ step.stop }}
{% for gate in gates %}let t0 = v(xdut.{{ gate.fg }})[0]
meas tran before find v(xdut.{{ gate.fg }}) at={{ step.before }}
meas tran after find v(xdut.{{ gate.fg }}) at={{ step.stop }}
let fg_step = after - before
echo "RESULT {{ gate.tag }}_t0 $&t0"
echo "RESULT {{ gate.tag }}_step $&fg_step"
{% endfor %}
{% endblock %}
