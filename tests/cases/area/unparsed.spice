* extraction with a resistor, which the FG reader does not take
X0 fg VG sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X2 OUTP CASP xp VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3
X3 xn CASN OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
C0 fg VDD 1.5f
R0 fg fg.n1 12.5
