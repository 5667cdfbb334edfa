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
| PROG_S | as in measurement | VDD for a source cell, V_low for a sink cell, which must source the programmer's current (about 80 nA when the sink agent carries 1 nA) |
| PROG_D | as in measurement | V_meas (2.9 V) for a source cell, VSS for a sink cell |
| CASP | pFET cascode bias (1.8 V), or VDD to cut the source off | as in run mode |
| CASN | nFET cascode bias (1.1 V), or VSS to cut the sink off | as in run mode |
| OUTP | sourced bias current | held at the bench's output voltage |
| OUTN | sunk bias current | held at the bench's output voltage |

The first sizes are chosen by hand in the specification and are listed below. The pFET cascode is 3/3 um because a 2/2 um cascode let the output current rise by 7 % at OUTP = 0.8 V at fast_cold, where 3/3 um gave 0.06 %.

| Device | Kit device | W / L (um) |
|---|---|---|
| Programmer, pFET agent | pfet_g5v0d10v5 | 6 / 6 |
| pFET cascode | pfet_g5v0d10v5 | 3 / 3 |
| nFET agent | nfet_g5v0d10v5 | 5 / 5 |
| nFET cascode | nfet_g5v0d10v5 | 2 / 2 |
| Tunnelling capacitor | pfet_g5v0d10v5 | 1 / 0.5 |
| Cin | cap_mim_m3_1 | 14 x 14 |

## 4 Layout

The programmer's n-well (PROG_S) and the n-well of the pFET agent and cascode (VDD) form the upper row, 2.0 um apart. The nFET cascode and agent sit below them in the substrate, beside the tunnelling capacitor's own n-well (VTUN). One closed p+ ring at VSS surrounds the cell. Cin lies over the devices, its bottom plate (VG) between the FG top plate and every route below. The FG leaves the top plate on met4 and drops to met1 through a via stack outside the bottom plate, and no OUTP, OUTN, xp or xn route runs under FG metal.

## 5 Testbenches

Every bench is a `command` bench of `signoff`. Python renders an ngspice deck from `templates/benches/`, runs ngspice with one thread in the run folder, and prints each figure as `name = value`. The FG is driven by a B source for .op and .dc (V_FG = Q/C_T + sum of C_i V_i / C_T, with every C_i measured by a 1 kHz .ac run while the FG and every net next to it are held), and floats from an .ic in .tran. A sink cell's PROG_S comes from the V_low replica (an agent-sized nFET diode under a programmer-sized pFET diode, fed with the crossover current) through a transistor-level unity buffer.

| Bench | Prints |
|---|---|
| transfer_p | least and greatest local slope of the pFET agent against the programmer (1 nA to 100 nA), gain at 10 nA |
| transfer_n | least and greatest local slope of the nFET agent (1 nA to 100 nA), least programmer current |
| output_p, output_n | drift over OUTP or OUTN 0.8 V to 2.5 V at 100 nA, with and without the cascode |
| coupling | FG step over a 0.1 V VG step in the floating model (cin_ratio), its error against the driven model, and C(OUTP, FG)/C_T and C(OUTN, FG)/C_T (out_fg_ratio) |
| mismatch | agent/programmer ratio at 10 nA for one mismatch sample |
| mode | agent current after the outputs step to their run range, over its measured value (held to 0.8 to 1.25 by the tests, not by a row) |

## 6 Results

`signoff run signoff/fg_bias_cell.toml` of the commit that added the mode bench gave the figures below on the extracted netlist, at typical, slow_hot and fast_cold, with 40 mismatch samples at typical.

| Row | Figure | Worst value | Limit |
|---|---|---|---|
| 1 | transfer_p.slope | 0.9925 to 0.9986 | 0.9 to 1.1 |
| 1 | transfer_p.gain | 0.9988 to 1.0125 | 0.8 to 1.25 |
| 2 | transfer_n.slope | -1.194 to -0.877 | -2.0 to -0.5 |
| 3 | output_p.drift_pct | 0.064 % | 2 % |
| 3 | output_n.drift_pct | 0.172 % | 2 % |
| 3 stretch | output_p.drift_bare_pct | 11.2 % | 20 % |
| 3 stretch | output_n.drift_bare_pct | 55.5 % (missed at fast_cold) | 20 % |
| 4 | coupling.cin_ratio | 0.657 | at least 0.5 |
| 4 | coupling.fg_step_error_pct | 0.76 % | 2 % |
| 5 | mismatch.ratio_p | 4.8 % | 8 % |
| 5 | mismatch.ratio_n | 4.5 % | 8 % |
| 6 | fg_bias_cell.area_um2 | 401.4 um2 | 600 um2 (stretch 400 um2, missed) |

The planted faults mim_spacing_cut (DRC), agent_w_doubled (transfer_p gain 1.80 to 1.90) and cin_top_plate_open (cin_ratio 0.016 to 0.019) are caught in the same run.

## 7 Status

DRC, LVS, extraction, rows 1 to 6 and three planted faults pass, and the run ends in `SIGNOFF PASS` for the bias cell. The mirrors, the layout checks, the hand analysis, the search and the views are not built yet and stand in `signoff/pending`. Every row runs at 3.3 V, and at the ss, -40 C, 3.0 V crossing a fixed CASP of 1.8 V fails row 1 (transfer_p worst local slope 0.47), so a CASP replica is still needed.
