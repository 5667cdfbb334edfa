{% extends "base.sp.j2" %}
{% import "macros.j2" as m with context %}
{% block options %}
.option {{ float_options }}
.param vfg_ic=0
.param prog_s_step=0
.ic v(xdut.fg)={vfg_ic}
{% endblock %}
{% block control %}
{% for side, alters, target, agent, sign, low, high in [
     ("p", m.source_mode(), "i(vprogd)", "i(voutp)", "", 0.5, vdd),
     ("n", m.sink_mode(), "i(voutn)", "i(voutn)", "-", 0, 2)] %}
{% for current in run.currents %}
{% set tag = side ~ current %}
* {{ tag }}: measurement point with the FG held, then floating into run mode
{{ alters }}
{{ m.hold() }}
{{ m.find_vfg("vfg", target, (sign ~ current) if side == "n" else current, low, high, steps.vfg) }}
alter vq dc = $vfg
op
let vlow_tmp = {{ vdd }} - v(pbuf)
set step_tmp = "$&vlow_tmp"
echo "RESULT {{ tag }}_fg $vfg"
alterparam vfg_ic = $vfg
alterparam prog_s_step = $step_tmp
reset
{{ alters }}
alter rlink = 1e18
tran 20n {{ run.stop }}
let t0 = v(xdut.fg)[0]
echo "RESULT {{ tag }}_t0 $&t0"
{% for time in run.times %}meas tran i_run find {{ agent }} at={{ time }}
let i_run = {{ sign }}i_run
echo "RESULT {{ tag }}_i{{ loop.index0 }} $&i_run"
{% endfor %}
{% endfor %}
{% endfor %}
{% endblock %}
