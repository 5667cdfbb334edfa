* extraction that lost the OUTP label
X0 fg VG sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X3 xn CASN OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
C0 fg VDD 1.5f
