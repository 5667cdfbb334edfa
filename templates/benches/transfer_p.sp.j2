{% extends "base.sp.j2" %}
{% import "macros.j2" as m with context %}
{% block control %}
* source cell: PROG_S at VDD, PROG_D at V_meas, sink cut off
{{ m.source_mode() }}

* programmer at 10 nA with the FG held
{{ m.hold() }}
{{ m.find_vfg("vfg", "i(vprogd)", "10n", 0.5, vdd, steps.vfg) }}
alter vq dc = $vfg
{{ m.couplings("p") }}

* driven FG, Q/C_T swept through the programmer's range
{{ m.drive() }}
let centre = $vfg - $vsum
let low = centre - {{ sweep.below }}
let high = centre + {{ sweep.above }}
dc vq $&low $&high {{ sweep.step }}
let i_prog = i(vprogd)
let i_agent = i(voutp)
wrdata {{ bench }}.dat i_prog i_agent v(xdut.fg)
{% endblock %}
