{% extends "base.sp.j2" %}
{% import "macros.j2" as m with context %}
{% block control %}
* sink cell: PROG_S from the buffered V_low replica, PROG_D at VSS, source cut off
{{ m.sink_mode() }}

* nFET agent at 10 nA with the FG held
{{ m.hold() }}
{{ m.find_vfg("vfg", "i(voutn)", "-10n", 0, 2, steps.vfg) }}
alter vq dc = $vfg
{{ m.couplings("n") }}

* driven FG, Q/C_T swept through the agent's range
{{ m.drive() }}
let centre = $vfg - $vsum
let low = centre - {{ sweep.below }}
let high = centre + {{ sweep.above }}
dc vq $&low $&high {{ sweep.step }}
let i_prog = i(vprogd)
let i_agent = -i(voutn)
wrdata {{ bench }}.dat i_prog i_agent v(progs) v(vlow)
{% endblock %}
