{% extends "base.sp.j2" %}
{#- One corner for a batch of search trials: every bench's own control block,
    run again for each trial after alterparam and reset, so that the kit's
    models load once. A reset costs more than a bench's analyses, so there
    is one a trial; every bench sets each port, hold and source that it
    uses before its first analysis. The floating decks' rshunt and gmin
    options are left out, since they would reach every other bench; a cell
    without faults has no capacitor-only node beside the FG, which its .ic
    sets. On the present cell this moves cin_ratio by under 0.01 % and
    fg_step_error_pct by under 0.004 points, which the re-simulation allows
    for. #}
{% block options %}
* sizes of the first trial; every trial sets its own
.param {% for name, value in params %}{{ name }}={{ value }} {% endfor %}

.param vfg_ic=0
.ic v(xdut.fg)={vfg_ic}
{% endblock %}
{% block vg_step %}{{ vg_step }}{% endblock %}
{% block control %}
{% for trial in trials %}
* ============================================================== trial {{ trial.number }}
{% for name, value in trial.params %}alterparam {{ name }} = {{ value }}
{% endfor %}
reset
{% for name, text in trial.benches %}
destroy all
echo "BENCH {{ trial.index }} {{ name }}"
repeat 1
{{ text }}
echo "DONE {{ trial.index }} {{ name }}"
end
{% endfor %}
{% endfor %}
{% endblock %}
