{# ---------------------------------------------------------------- ports #}
{# A switched port from its replica, or forced to a value. #}
{% macro port(name, value=none) -%}
{% if value is none %}alter r{{ name }}r = 1
alter r{{ name }}x = 1e15
{% else %}alter r{{ name }}r = 1e15
alter r{{ name }}x = 1
alter v{{ name }}x dc = {{ value }}
{% endif %}
{%- endmacro %}

{# ---------------------------------------------------------------- modes #}
{% macro source_mode() -%}
{{ port("ps", vdd) }}
{{ port("pd") }}
{{ port("casp") }}
{{ port("casn", 0) }}
{%- endmacro %}

{% macro sink_mode() -%}
{{ port("ps", vlow_fixed) }}
{{ port("pd", 0) }}
{{ port("casp", vdd) }}
{{ port("casn") }}
{%- endmacro %}

{# ---------------------------------------------------------------- held FG #}
{% macro hold() -%}
alter rlink = 1
{% for input in inputs %}alter vk{{ loop.index0 }} dc = 0
{% endfor -%}
{%- endmacro %}

{# The VQ at which a current reaches a target in the last .dc; stop if none. #}
{% macro crossing(name, current, target) -%}
let {{ name }} = -999
meas dc {{ name }} find v(q) when {{ current }}={{ target }}
if {{ name }} < -900
  echo "FAIL {{ name }}: {{ current }} never reaches {{ target }}"
  {{ "break" if batch else "quit 1" }}
end
set {{ name }} = "$&{{ name }}"
echo "RESULT {{ name }} $&{{ name }}"
{%- endmacro %}

{# Find the held V_FG at which a current reaches a target. #}
{% macro find_vfg(name, current, target, start, stop, step) -%}
dc vq {{ start }} {{ stop }} {{ step }}
{{ crossing(name, current, target) }}
{%- endmacro %}

{# ---------------------------------------------------------------- couplings #}
{# FG and every net near it held at the operating point, each net excited
   in turn; sets c_N, ct, and vsum = sum of C_N V_N / C_T at that point. #}
{% macro couplings(tag) -%}
op
{% for input in inputs %}let v_tmp = v({{ input.node }})
set v{{ loop.index0 }} = "$&v_tmp"
{% endfor -%}
{% for input in inputs %}{% if input.probe %}alter vh{{ loop.index0 }} dc = $v{{ loop.index0 }}
alter rh{{ loop.index0 }} = 1
{% endif %}{% endfor -%}
{% for input in inputs %}
alter @{{ input.source if not input.probe else "vh%d" % loop.index0 }}[acmag] = 1
ac lin 1 1k 1k
let c_tmp = -imag(i(vsense)/v({{ input.node }}))/(2*pi*1k)
alter @{{ input.source if not input.probe else "vh%d" % loop.index0 }}[acmag] = 0
set c{{ loop.index0 }} = "$&c_tmp"
echo "RESULT {{ tag }}_c_{{ input.net }} $&c_tmp"
{% endfor %}
{% for input in inputs %}{% if input.probe %}alter rh{{ loop.index0 }} = 1e15
{% endif %}{% endfor -%}
let ct_tmp = 0{% for input in inputs %} + $c{{ loop.index0 }}{% endfor %}

set ct = "$&ct_tmp"
echo "RESULT {{ tag }}_c_total $&ct_tmp"
let vsum_tmp = 0{% for input in inputs %} + $c{{ loop.index0 }}*$v{{ loop.index0 }}{% endfor %}

let vsum_tmp = vsum_tmp/ct_tmp
set vsum = "$&vsum_tmp"
{%- endmacro %}

{% macro drive() -%}
{% for input in inputs %}alter vk{{ loop.index0 }} dc = $c{{ loop.index0 }}/$ct
{% endfor -%}
{%- endmacro %}

{# Q/C_T at which a current reaches a target with the FG driven. #}
{% macro find_vq(name, current, target, span) -%}
let centre = $vfg - $vsum
let low = centre - {{ span }}
let high = centre + {{ span }}
dc vq $&low $&high {{ steps.vq }}
{{ crossing(name, current, target) }}
alter vq dc = ${{ name }}
{%- endmacro %}

{# Charge for a target current at OUTP and OUTN of 1.65 V: the held FG
   that gives it, the couplings there, then Q/C_T with the FG driven. #}
{% macro output_point(tag, current, target, start, stop) -%}
{{ hold() }}
{{ find_vfg("vfg", current, target, start, stop, steps.vfg) }}
alter vq dc = $vfg
{{ couplings(tag) }}
{{ drive() }}
{{ find_vq("vq_" ~ tag, current, target, 0.1) }}
{%- endmacro %}

{# Output sweep at the set charge, written to a file with the agent's drain. #}
{% macro output_sweep(source, current, sign, drain, file) -%}
alter {{ source }} dc = 1.65
dc {{ source }} {{ output_range }} 0.01
let i_out = {{ sign }}{{ current }}
wrdata {{ file }} i_out v({{ drain }})
alter {{ source }} dc = 1.65
{%- endmacro %}

{# FG step that the driven model predicts for a 0.1 V VG step. #}
{% macro predict(tag) -%}
let vq_tmp = $vfg - $vsum
alter vq dc = vq_tmp
op
let fg_a = v(xdut.fg)
set {{ tag }}_fg = "$&fg_a"
echo "RESULT {{ tag }}_fg $&fg_a"
alter vstep dc = {{ step.size }}
op
let step_tmp = v(xdut.fg) - ${{ tag }}_fg
alter vstep dc = 0
set {{ tag }}_pred = "$&step_tmp"
echo "RESULT {{ tag }}_pred $&step_tmp"
{%- endmacro %}

{# Floating FG from its .ic, then the VG step of the pwl source. #}
{% macro floating(tag, mode) -%}
alterparam vfg_ic = ${{ tag }}_fg
reset
{{ mode }}
alter rlink = 1e18
tran 20n {{ step.stop }}
let t0 = v(xdut.fg)[0]
meas tran fg_before find v(xdut.fg) at={{ step.before }}
meas tran fg_after find v(xdut.fg) at={{ step.stop }}
let fg_step = fg_after - fg_before
echo "RESULT {{ tag }}_t0 $&t0"
echo "RESULT {{ tag }}_step $&fg_step"
{%- endmacro %}
