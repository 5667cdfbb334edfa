* hand analysis case: one MiM in the kit's form, one without edge growth

.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1
+ w=1 l=1
.param  wc = {w+sw_cap_mim_dw*1e6}
+ lc = {l+sw_cap_mim_dw*1e6}
+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}
c1 c0  c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1

.subckt  sky130_fd_pr__cap_mim_m3_2 c0 c1  mult=1
+ w=1 l=1
.param  carea = {sw_cap_mim_ca*w*l}
c1 c0  c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_2
