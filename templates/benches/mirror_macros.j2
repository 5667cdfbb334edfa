{# ---------------------------------------------------------------- modes #}
{% macro programming() -%}
alter vrun dc = 0
alter vrunb dc = {{ vdd }}
{%- endmacro %}

{% macro running() -%}
alter vrun dc = {{ vdd }}
alter vrunb dc = 0
{%- endmacro %}

{# CASP from its replica, or forced to a value #}
{% from "macros.j2" import port %}
{% macro casp(value=none) -%}
{{ port("casp", value) }}
{%- endmacro %}

{# input current of 1 nA times exp(u) #}
{% macro input(level) -%}
alter vu dc = {{ "%.6f" % u[level] }}
{%- endmacro %}

{# ---------------------------------------------------------------- held FG #}
{% macro hold(gate) -%}
alter rlink_{{ gate.tag }} = 1
{% for input in floating[gate.fg] %}alter vk_{{ gate.tag }}{{ loop.index0 }} dc = 0
{% endfor -%}
{%- endmacro %}

{# The vq at which a current reaches a target in the last .dc; stop if none. #}
{% macro crossing(name, source, current, target) -%}
let {{ name }} = -999
meas dc {{ name }} find v({{ source }}) when {{ current }}={{ target }}
if {{ name }} < -900
  echo "FAIL {{ name }}: {{ current }} never reaches {{ target }}"
  quit 1
end
set {{ name }} = "$&{{ name }}"
echo "RESULT {{ name }} $&{{ name }}"
{%- endmacro %}

{# ---------------------------------------------------------------- couplings #}
{# FG and every net near it held at the operating point, each net excited
   in turn; sets c_T_N, ct_T and vsum_T = sum of C_N V_N / C_T there. #}
{% macro couplings(gate) -%}
{% set t = gate.tag %}{% set inputs = floating[gate.fg] %}op
{% for input in inputs %}let v_tmp = v({{ input.node }})
set v_{{ t }}{{ loop.index0 }} = "$&v_tmp"
{% endfor -%}
{% for input in inputs %}{% if input.probe %}alter vh_{{ t }}{{ loop.index0 }} dc = $v_{{ t }}{{ loop.index0 }}
alter rh_{{ t }}{{ loop.index0 }} = 1
{% endif %}{% endfor -%}
{% for input in inputs %}
alter @{{ input.source if not input.probe else "vh_%s%d" % (t, loop.index0) }}[acmag] = 1
ac lin 1 1k 1k
let c_tmp = -imag(i(vsense_{{ t }})/v({{ input.node }}))/(2*pi*1k)
alter @{{ input.source if not input.probe else "vh_%s%d" % (t, loop.index0) }}[acmag] = 0
set c_{{ t }}{{ loop.index0 }} = "$&c_tmp"
echo "RESULT {{ t }}_c_{{ input.net }} $&c_tmp"
{% endfor %}
{% for input in inputs %}{% if input.probe %}alter rh_{{ t }}{{ loop.index0 }} = 1e15
{% endif %}{% endfor -%}
let ct_tmp = 0{% for input in inputs %} + $c_{{ t }}{{ loop.index0 }}{% endfor %}

set ct_{{ t }} = "$&ct_tmp"
echo "RESULT {{ t }}_c_total $&ct_tmp"
let vsum_tmp = 0{% for input in inputs %} + $c_{{ t }}{{ loop.index0 }}*$v_{{ t }}{{ loop.index0 }}{% endfor %}

let vsum_tmp = vsum_tmp/ct_tmp
set vsum_{{ t }} = "$&vsum_tmp"
{%- endmacro %}

{% macro drive(gate) -%}
{% for input in floating[gate.fg] %}alter vk_{{ gate.tag }}{{ loop.index0 }} dc = $c_{{ gate.tag }}{{ loop.index0 }}/$ct_{{ gate.tag }}
{% endfor -%}
let centre = $vfg_{{ gate.tag }} - $vsum_{{ gate.tag }}
alter vq_{{ gate.tag }} dc = centre
{%- endmacro %}

{# ---------------------------------------------------------------- programming #}
{# Both charges set through their programmers with CG and IN held at VMID:
   the held FG that gives each programmer the target, the couplings there,
   then Q/C_T with the FG driven. #}
{% macro program(target) -%}
{{ programming() }}
{% for gate in gates %}{{ hold(gate) }}
alter vq_{{ gate.tag }} dc = {{ vdd }}
{% endfor %}
{% for gate in gates %}dc vq_{{ gate.tag }} 0.5 {{ vdd }} {{ steps.vfg }}
{{ crossing("vfg_" ~ gate.tag, "q_" ~ gate.tag, "i(" ~ gate.probe ~ ")", target) }}
alter vq_{{ gate.tag }} dc = $vfg_{{ gate.tag }}
{% endfor %}
{% for gate in gates %}{{ couplings(gate) }}
{% endfor %}
{% for gate in gates %}{{ drive(gate) }}
{% endfor %}
{% for gate in gates %}let low = $vfg_{{ gate.tag }} - $vsum_{{ gate.tag }} - 0.1
let high = $vfg_{{ gate.tag }} - $vsum_{{ gate.tag }} + 0.1
dc vq_{{ gate.tag }} $&low $&high {{ steps.vq }}
{{ crossing("vq_" ~ gate.tag, "q_" ~ gate.tag, "i(" ~ gate.probe ~ ")", target) }}
alter vq_{{ gate.tag }} dc = $vq_{{ gate.tag }}
{% endfor %}
op
{% for gate in gates %}let fg_tmp = v(xdut.{{ gate.fg }})
set fg_{{ gate.tag }} = "$&fg_tmp"
echo "RESULT {{ gate.tag }}_fg $&fg_tmp"
let prog_tmp = i({{ gate.probe }})
echo "RESULT {{ gate.tag }}_programmed $&prog_tmp"
{% endfor -%}
{%- endmacro %}
