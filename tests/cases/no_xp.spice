* bias cell whose pFET agent drain is not the net xp, as an extraction that
* lost the xp label would give
.subckt fg_bias_cell VDD VSS VG VTUN PROG_S PROG_D CASP CASN OUTP OUTN
XPROG  PROG_D fg     PROG_S PROG_S sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6
XAGP   a_12_34# fg   VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6
XCASP  OUTP   CASP   a_12_34# VDD  sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3
XAGN   xn     fg     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
XCASN  OUTN   CASN   xn     VSS    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XTUN   VTUN   fg     VTUN   VTUN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XCIN   fg     VG     sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends fg_bias_cell
