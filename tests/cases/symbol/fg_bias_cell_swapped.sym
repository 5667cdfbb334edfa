v {xschem version=3.4.7 file_version=1.2
* Deliberate test case: cells/fg_bias_cell.sym as kobfgsizer.symbol wrote it, with the pin
* boxes of OUTP and OUTN swapped in order, so that the instance's nets leave the .subckt's order
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -70 -90 70 -90 {}
L 4 70 -90 70 90 {}
L 4 -70 90 70 90 {}
L 4 -70 -90 -70 90 {}
L 4 -90 -50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 -90 30 -70 30 {}
L 4 90 -50 70 -50 {}
L 4 90 -30 70 -30 {}
L 4 90 -10 70 -10 {}
L 4 0 -110 0 -90 {}
L 4 0 110 0 90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
B 5 -92.5 -52.5 -87.5 -47.5 {name=VG dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=VTUN dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=PROG_S dir=in}
B 5 87.5 -52.5 92.5 -47.5 {name=PROG_D dir=inout}
B 5 -92.5 7.5 -87.5 12.5 {name=CASP dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=CASN dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=OUTN dir=out}
B 5 87.5 -32.5 92.5 -27.5 {name=OUTP dir=out}
T {VG} -65 -50 0 0 0.2 0.2 {vcenter=true}
T {VTUN} -65 -30 0 0 0.2 0.2 {vcenter=true}
T {PROG_S} -65 -10 0 0 0.2 0.2 {vcenter=true}
T {CASP} -65 10 0 0 0.2 0.2 {vcenter=true}
T {CASN} -65 30 0 0 0.2 0.2 {vcenter=true}
T {PROG_D} 65 -50 0 1 0.2 0.2 {vcenter=true}
T {OUTP} 65 -30 0 1 0.2 0.2 {vcenter=true}
T {OUTN} 65 -10 0 1 0.2 0.2 {vcenter=true}
T {VDD} 0 -70 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {VSS} 0 70 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {fg_bias_cell} 0 50 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -70 -105 0 0 0.2 0.2 {}
