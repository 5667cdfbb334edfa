* no_subckt.spice: test case, a netlist that defines another cell but not fg_bias_cell

.subckt fg_bias_other VDD VSS VG VTUN PROG_S PROG_D CASP CASN OUTP OUTN
XCIN   fg     VG     sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends fg_bias_other
