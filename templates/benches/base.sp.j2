* {{ bench }}: {{ cell }} testbench, rendered by kobfgsizer.bench
{% import "periphery.j2" as p with context -%}
{% block options %}{% endblock %}
.include {{ header }}
.include {{ netlist }}

* ============================================================== device under test
xdut vdd vss vg vtun progs progd casp casn outp outn {{ cell }}

* ============================================================== supplies and bias
vvdd   vdd   0    {{ vdd }} ac 0
vvss   vss   0    0 ac 0
vvg    vg0   0    {{ bias.vg }} ac 0
vstep  vg    vg0  dc 0 ac 0 {% block vg_step %}{% endblock %}
vvtun  vtun  0    {{ bias.vtun }} ac 0{% if "vtun" in waves %} {{ waves.vtun }}{% endif %}
voutp  outp  0    dc 1.65 ac 0 {{ waves.get("voutp", "") }}
voutn  outn  0    dc 1.65 ac 0 {{ waves.get("voutn", "") }}

* ============================================================== port switches
* Each switched port has a path from its replica (rX...r) and a path from a
* forcing source (vX...x); the control block opens one of them to 1e15 ohm.
{% for port, node in [("ps", "progs"), ("pd", "progm"), ("casp", "casp"), ("casn", "casn")] %}{{ p.switch(port, node) }}
{% endfor %}
* programmer current, out of PROG_D
vprogd progd progm 0

* PROG_S of a sink cell: the buffered V_low replica, with a step for the mode
* bench's review case
vpstep psr   pbuf dc 0 {{ waves.get("vpstep", "") }}

* CASP replica: cascode-sized pFET diodes from VDD
{{ p.casp_replica() }}

* CASN replica: cascode-sized nFET diodes to VSS
icasn  vdd   casnr {{ replicas.casn.current }}
{% for index in range(replicas.casn.copies) %}xrcn{{ index }} casnr casnr 0 0 {{ replicas.casn.model }} w={{ replicas.casn.w }} l={{ replicas.casn.l }}
{% endfor %}
* V_meas: pFET followers with their gates on CASP, so that PROG_D sits at
* the level of XP; the CASP node itself carries no DC load
{{ p.followers("pdr", replicas.v_meas.current, replicas.v_meas.copies) }}

* V_low replica: agent-sized nFET diodes under programmer-sized pFET diodes.
* Each side is {{ periphery.copies }} separate devices in parallel, each at the crossover
* current, so the periphery's own mismatch stays small beside the cell's.
ixover vdd   vlow {{ periphery.copies * bias.crossover_current }}
{% for index in range(periphery.copies) %}xrepp{{ index }} rmid rmid vlow vlow {{ models.p }} w={{ replica.pw }} l={{ replica.pl }}
xrepn{{ index }} rmid rmid 0 0 {{ models.n }} w={{ replica.nw }} l={{ replica.nl }}
{% endfor %}
* unity buffer: pFET pair, nFET mirror load, {{ periphery.tail }} A tail
ibias  bbias 0    {{ periphery.tail }}
xbd    bbias bbias vdd vdd {{ models.p }} w={{ periphery.tail_w }} l={{ periphery.tail_l }}
xbt    btail bbias vdd vdd {{ models.p }} w={{ periphery.tail_w }} l={{ periphery.tail_l }}
{% for index in range(periphery.copies) %}xb1_{{ index }} bm vlow btail vdd {{ models.p }} w={{ periphery.pair_w }} l={{ periphery.pair_l }}
xb2_{{ index }} pbuf pbuf btail vdd {{ models.p }} w={{ periphery.pair_w }} l={{ periphery.pair_l }}
{% endfor %}xbm1   bm    bm   0    0   {{ models.n }} w={{ periphery.mirror_w }} l={{ periphery.mirror_l }}
xbm2   pbuf  bm   0    0   {{ models.n }} w={{ periphery.mirror_w }} l={{ periphery.mirror_l }}

* ============================================================== driven floating gate
* V(fg) = Q/C_T + sum of (C_i/C_T) V_i, with Q/C_T on vq and each C_i/C_T
* on a source that the control block sets after measuring C_i.
vq     q     0    0
{% for input in inputs %}vk{{ loop.index0 }}    k{{ loop.index0 }}    0    0
{% endfor %}bfg    fgd   0    v = v(q){% for input in inputs %} + v(k{{ loop.index0 }})*v({{ input.node }}){% endfor %}

vsense fgd   fgl  0
rlink  fgl   xdut.fg 1

* Holds for nets that no source drives. Each is opened to 1e15 ohm except
* while the FG couplings are measured, when every net near the FG is held.
{% for input in inputs %}{% if input.probe %}vh{{ loop.index0 }}    h{{ loop.index0 }}    0    dc 0 ac 0
rh{{ loop.index0 }}    h{{ loop.index0 }}    {{ input.node }} 1e15
{% endif %}{% endfor %}
{% block extra %}{% endblock %}
.control
set num_threads=1
set noaskquit
{% block control %}{% endblock %}
quit 0
.endc
.end
