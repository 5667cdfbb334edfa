* {{ bench }}: {{ cell }} testbench, rendered by kobfgsizer.bench
.param vfg_ic_i=0 vfg_ic_o=0 u_prog=-40 u_run=-40 vsup={{ vdd }}
{% import "periphery.j2" as p with context -%}
{% block options %}{% endblock %}
.include {{ header }}
.include {{ netlist }}

* ============================================================== device under test
xdut {{ nodes | join(" ") }} {{ cell }}

* ============================================================== supplies and bias
vvdd   vdd   0    {{ vdd }} ac 0
vvss   vss   0    0 ac 0
vvtun  vtun  0    {{ bias.vtun }} ac 0
vvmid  vmid  0    dc {{ bias.vmid }} ac 0 {{ waves.get("vvmid", "") }}
vout   out   0    dc 1.65 ac 0

* switch controls; RUN low is the programming state
vrun   run   0    dc 0 ac 0 {{ waves.get("vrun", "") }}
vrunb  runb  0    dc {{ vdd }} ac 0 {{ waves.get("vrunb", "") }}

* input current out of IN, 1 nA times exp(v(u))
vu     u     0    dc {u_prog} {{ waves.get("vu", "") }}
bin    in    0    i = 1e-9*exp(v(u))

* ============================================================== periphery
* CASP from its replica (rcaspr) or forced (vcaspx); the control block
* opens one path to 1e15 ohm
{{ p.switch("casp", "casp") }}
{{ p.casp_replica() }}

* V_meas: pFET followers with their gates on CASP, one bank for each
* programmer, so that the two drains are separate nodes when the couplings
* are measured
{% for gate in gates %}{{ p.followers("pdr_" ~ gate.tag, replicas.v_meas.current / gates | length,
                                     replicas.v_meas.copies // gates | length, "_" ~ gate.tag) }}
v{{ gate.probe[1:] }} {{ gate.probe[1:] }} pdr_{{ gate.tag }} 0
{% endfor %}
* ============================================================== driven floating gates
* V(fg) = Q/C_T + sum of (C_i/C_T) V_i for each gate, with Q/C_T on vq and
* each C_i/C_T on a source that the control block sets after measuring C_i.
{% for gate in gates %}{% set inputs = floating[gate.fg] %}
vq_{{ gate.tag }}   q_{{ gate.tag }}   0    {{ vdd }}
{% for input in inputs %}vk_{{ gate.tag }}{{ loop.index0 }}  k_{{ gate.tag }}{{ loop.index0 }}  0    0
{% endfor %}bfg_{{ gate.tag }}  fgd_{{ gate.tag }} 0    v = v(q_{{ gate.tag }}){% for input in inputs %} + v(k_{{ gate.tag }}{{ loop.index0 }})*v({{ input.node }}){% endfor %}

vsense_{{ gate.tag }} fgd_{{ gate.tag }} fgl_{{ gate.tag }} 0
rlink_{{ gate.tag }} fgl_{{ gate.tag }} xdut.{{ gate.fg }} 1
{% for input in inputs %}{% if input.probe %}vh_{{ gate.tag }}{{ loop.index0 }}  h_{{ gate.tag }}{{ loop.index0 }}  0    dc 0 ac 0
rh_{{ gate.tag }}{{ loop.index0 }}  h_{{ gate.tag }}{{ loop.index0 }}  {{ input.node }} 1e15
{% endif %}{% endfor %}{% endfor %}
{% block extra %}{% endblock %}
.control
set num_threads=1
set noaskquit
{% block control %}{% endblock %}
quit 0
.endc
.end
