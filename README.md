# kobfgsizer

kobfgsizer sizes, draws and signs off the smallest indirectly programmed floating-gate (FG) bias cell on SKY130. One programmer pFET and two agents share one floating gate: a cascoded pFET current source and a cascoded nFET current sink. A MiM control-gate capacitor (Cin), whose top plate is the FG, and a pFET tied as a tunnelling capacitor complete the cell. Every device is a 5 V thick-oxide device run at 3.3 V. The method follows "Indirect Programming of Floating-Gate Transistors" (Graham et al.), sections II to IV.

## 1 Use

Two commands set up a fresh machine and run everything.

| Command | Does |
|---|---|
| `make` | installs the Python packages into `.venv`, then writes the netlist and draws the layout of the default specification (`specs/fg_bias_cell.yaml`) into `build/` |
| `make test` | runs the unit tests and `signoff run signoff/fg_bias_cell.toml` |

`make views` copies the netlist just built into `cells/`, where it is committed. `make SPEC=specs/OTHER.yaml` builds another specification.

## 2 Tools

The project needs the tools below on the machine. None of them is installed by the project, and `.ci/run` stops with a message if one is missing.

| Tool | Used for |
|---|---|
| Magic 8.3 with the sky130A kit under `$PDK_ROOT` | layout, drawn by a Tcl script that Python writes |
| `signoff` | DRC (KLayout and Magic), LVS (netgen), extraction, the specification table and the planted faults |
| ngspice 45 | the testbenches, through `signoff` |
| Python 3.11 | the package, with PyYAML, Jinja2, KLayout and pytest from PyPI |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `.ci/run` prints.

## 3 Cell

The cell's ports are given below. PROG_S and PROG_D stay at their measurement values in run mode, because moving them moves the FG through the programmer's gate capacitance.

| Port | Run mode | Programming measurement |
|---|---|---|
| VDD | 3.3 V | 3.3 V |
| VSS | 0 V, substrate and guard ring | 0 V |
| VG | control-gate bias | as in run mode |
| VTUN | constant DC (3.3 V) | as in run mode |
| PROG_S | as in measurement | VDD for a source cell, V_low from the replica for a sink cell |
| PROG_D | as in measurement | V_meas (2.9 V) for a source cell, VSS for a sink cell |
| CASP | pFET cascode bias (1.8 V), or VDD to cut the source off | as in run mode |
| CASN | nFET cascode bias (1.1 V), or VSS to cut the sink off | as in run mode |
| OUTP | sourced bias current | held at the bench's output voltage |
| OUTN | sunk bias current | held at the bench's output voltage |

The first sizes are chosen by hand in the specification and are listed below.

| Device | Kit device | W / L (um) |
|---|---|---|
| Programmer, pFET agent | pfet_g5v0d10v5 | 6 / 6 |
| pFET cascode | pfet_g5v0d10v5 | 2 / 2 |
| nFET agent | nfet_g5v0d10v5 | 5 / 5 |
| nFET cascode | nfet_g5v0d10v5 | 2 / 2 |
| Tunnelling capacitor | pfet_g5v0d10v5 | 1 / 0.5 |
| Cin | cap_mim_m3_1 | 14 x 14 |

## 4 Layout

The programmer's n-well (PROG_S) and the n-well of the pFET agent and cascode (VDD) form the upper row, 2.0 um apart. The nFET cascode and agent sit below them in the substrate, beside the tunnelling capacitor's own n-well (VTUN). One closed p+ ring at VSS surrounds the cell. Cin lies over the devices, its bottom plate (VG) between the FG top plate and every route below. The FG leaves the top plate on met4 and drops to met1 through a via stack outside the bottom plate, and no OUTP, OUTN, xp or xn route runs under FG metal.

A `signoff run` of this commit measured the area below on this machine.

| Figure | Value | Limit |
|---|---|---|
| Bounding box | 385.19 um2 | 600 um2 (row 6), 400 um2 (stretch) |

## 5 Status

DRC, LVS, extraction, the committed netlist and the planted fault mim_spacing_cut pass. The testbenches of rows 1 to 5 are not written yet, so those rows stand in `signoff/pending` and the run ends in `SIGNOFF OPEN`.
