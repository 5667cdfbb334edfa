* hand analysis case: matching constants, the pFET one garbled

.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.2e-02x ;  5V Pmos VT
