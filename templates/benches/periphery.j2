{# ---------------------------------------------------------------- switched ports #}
{# A port with a path from its replica (rXr) and one from a forcing source
   (vXx); the control block opens one of them to 1e15 ohm. #}
{% macro switch(port, node) -%}
r{{ port }}r  {{ port }}r  {{ node }} 1
v{{ port }}x  {{ port }}x  0    0
r{{ port }}x  {{ port }}x  {{ node }} 1e15
{%- endmacro %}

{# ---------------------------------------------------------------- replicas #}
{# CASP: cascode-sized pFET diodes from VDD. #}
{% macro casp_replica() -%}
icasp  caspr 0    {{ replicas.casp.current }}
{%- for index in range(replicas.casp.copies) %}
xrcp{{ index }} caspr caspr vdd vdd {{ replicas.casp.model }} w={{ replicas.casp.w }} l={{ replicas.casp.l }}
{%- endfor %}
{%- endmacro %}

{# V_meas: pFET followers with their gates on CASP, fed from VDD. #}
{% macro followers(node, current, copies, tag="") -%}
{{ ("imeas" ~ tag).ljust(6) }} vdd   {{ node.ljust(4) }} {{ current }}
{%- for index in range(copies) %}
xrvm{{ tag }}{{ index }} 0 caspr {{ node }} vdd {{ replicas.v_meas.model }} w={{ replicas.v_meas.w }} l={{ replicas.v_meas.l }}
{%- endfor %}
{%- endmacro %}
