{% extends "mirror_base.sp.j2" %}
{% import "mirror_macros.j2" as m with context %}
{#- One corner for a batch of mirror search trials, as search.sp.j2 does for
    the bias cell: each bench's own control block again for every trial
    after alterparam and one reset. The benches alter CASP, the input, OUT
    and VMID and leave them so, and only the coupling bench resets, so each
    bench starts by putting those four back to the deck's values. The
    coupling bench's rshunt of 1e18 ohm stays on for every bench, where it
    moves a current by under 1e-8 of itself. #}
{% block options %}
* sizes of the first trial; every trial sets its own
.param {% for name, value in params %}{{ name }}={{ value }} {% endfor %}

.option rshunt=1e18
.ic v(xdut.fg_in)={vfg_ic_i} v(xdut.fg_out)={vfg_ic_o}
{% endblock %}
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
{{ m.casp() }}
{{ m.input("none") }}
alter vout dc = 1.65
alter vvmid dc = {{ bias.vmid }}
{{ text }}
echo "DONE {{ trial.index }} {{ name }}"
end
{% endfor %}
{% endfor %}
{% endblock %}
