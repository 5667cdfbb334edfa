v {xschem version=3.4.7 file_version=1.2
* fg_bias_cell_tb.sch: source-cell operating point of the transfer_p bench,
* gain of the pFET agent at 10 nA in the programmer
}
G {}
K {}
V {}
S {}
E {}
C {fg_bias_cell.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -110 3 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 110 1 0 {name=p2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -90 -50 0 0 {name=p3 sig_type=std_logic lab=VG}
C {lab_pin.sym} -90 -30 0 0 {name=p4 sig_type=std_logic lab=VTUN}
C {lab_pin.sym} -90 -10 0 0 {name=p5 sig_type=std_logic lab=PROG_S}
C {lab_pin.sym} -90 10 0 0 {name=p6 sig_type=std_logic lab=CASP}
C {lab_pin.sym} -90 30 0 0 {name=p7 sig_type=std_logic lab=CASN}
C {lab_pin.sym} 90 -50 0 1 {name=p8 sig_type=std_logic lab=PROG_D}
C {lab_pin.sym} 90 -30 0 1 {name=p9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 90 -10 0 1 {name=p10 sig_type=std_logic lab=OUTN}
C {vsource.sym} -630 300 0 0 {name=Vvdd value=3.3 savecurrent=false}
C {lab_pin.sym} -630 270 0 0 {name=p11 sig_type=std_logic lab=VDD}
C {gnd.sym} -630 330 0 0 {name=l1 lab=GND}
C {vsource.sym} -490 300 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} -490 270 0 0 {name=p12 sig_type=std_logic lab=VSS}
C {gnd.sym} -490 330 0 0 {name=l2 lab=GND}
C {vsource.sym} -350 300 0 0 {name=Vvg value=1.65 savecurrent=false}
C {lab_pin.sym} -350 270 0 0 {name=p13 sig_type=std_logic lab=VG}
C {gnd.sym} -350 330 0 0 {name=l3 lab=GND}
C {vsource.sym} -210 300 0 0 {name=Vvtun value=3.3 savecurrent=false}
C {lab_pin.sym} -210 270 0 0 {name=p14 sig_type=std_logic lab=VTUN}
C {gnd.sym} -210 330 0 0 {name=l4 lab=GND}
C {vsource.sym} -70 300 0 0 {name=Vprogs value=0 savecurrent=false}
C {lab_pin.sym} -70 270 0 0 {name=p15 sig_type=std_logic lab=PROG_S}
C {lab_pin.sym} -70 330 0 0 {name=p16 sig_type=std_logic lab=VDD}
C {vsource.sym} 70 300 0 0 {name=Vprogd value=2.9 savecurrent=false}
C {lab_pin.sym} 70 270 0 0 {name=p17 sig_type=std_logic lab=PROG_D}
C {gnd.sym} 70 330 0 0 {name=l5 lab=GND}
C {vsource.sym} 210 300 0 0 {name=Vcasp value=2.1 savecurrent=false}
C {lab_pin.sym} 210 270 0 0 {name=p18 sig_type=std_logic lab=CASP}
C {gnd.sym} 210 330 0 0 {name=l6 lab=GND}
C {vsource.sym} 350 300 0 0 {name=Vcasn value=0 savecurrent=false}
C {lab_pin.sym} 350 270 0 0 {name=p19 sig_type=std_logic lab=CASN}
C {gnd.sym} 350 330 0 0 {name=l7 lab=GND}
C {vsource.sym} 490 300 0 0 {name=Voutp value=1.65 savecurrent=false}
C {lab_pin.sym} 490 270 0 0 {name=p20 sig_type=std_logic lab=OUTP}
C {gnd.sym} 490 330 0 0 {name=l8 lab=GND}
C {vsource.sym} 630 300 0 0 {name=Voutn value=1.65 savecurrent=false}
C {lab_pin.sym} 630 270 0 0 {name=p21 sig_type=std_logic lab=OUTN}
C {gnd.sym} 630 330 0 0 {name=l9 lab=GND}
C {code_shown.sym} -630 420 0 0 {name=s1 only_toplevel=false value="* kit corner, cell netlist and design_ratio, written by the test
.include header.spice
.csparam ratio='design_ratio'

* the FG is internal to the cell, so it is driven at its hierarchical node
Vfg xdut.fg 0 dc 2.4

.control
dc Vfg 1.8 3.0 1m
meas dc i_agent find i(Voutp) when i(Vprogd)=10n
let gain = i_agent / 10e-9 / ratio
print gain
.endc"}
