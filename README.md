# kobfgsizer

kobfgsizer sizes, draws and signs off the smallest indirectly programmed floating-gate (FG) bias cell on SKY130. One programmer pFET and two agents share one floating gate: a cascoded pFET current source and a cascoded nFET current sink. A MiM control-gate capacitor (Cin), whose top plate is the FG, and a pFET tied as a tunnelling capacitor complete the cell. Every device is a 5 V thick-oxide device run at 3.3 V. The method follows "Indirect Programming of Floating-Gate Transistors" (Graham et al.), sections II to IV.

## 1 Use

Two commands set up a fresh machine and run everything.

| Command | Does |
|---|---|
| `make` | installs the Python packages into `.venv`, then writes the netlist and draws the layout of the default specification (`specs/fg_bias_cell.yaml`) into `build/` |
| `make test` | runs the unit tests and `signoff run signoff/fg_bias_cell.toml` |

`make views` copies the netlist just built into `cells/`, where it is committed. `make SPEC=specs/OTHER.yaml` builds another specification. Two studies run outside CI and write their results into `doc/`.

| Command | Does |
|---|---|
| `make crossings` | runs every bench except the mismatch bench once on the extracted netlist at each crossing of the supply, temperature, process and MiM ranges, and writes `doc/crossings.rst` |
| `make mc` | runs the mismatch bench with 500 samples on the extracted netlist, and writes `doc/fg_bias_cell_mc.rst` with a histogram |

## 2 Tools

The project needs the tools below on the machine. None of them is installed by the project, and `.ci/run` stops with a message if one is missing.

| Tool | Used for |
|---|---|
| Magic 8.3 with the sky130A kit under `$PDK_ROOT` | layout, drawn by a Tcl script that Python writes |
| `signoff` | DRC (KLayout and Magic), LVS (netgen), extraction, the specification table and the planted faults |
| ngspice 45 | the testbenches, through `signoff` |
| Python 3.11 | the package, with PyYAML, Jinja2, KLayout, Matplotlib and pytest from PyPI |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `.ci/run` prints.

## 3 Cell

The cell's ports are given below. PROG_S and PROG_D stay at their measurement values in run mode, because moving them moves the FG through the programmer's gate capacitance. The bias column, and until it exists the testbench periphery, makes CASP, CASN, PROG_D and PROG_S from transistor replicas (section 3.1), so they follow process, temperature and supply.

| Port | Run mode | Programming measurement |
|---|---|---|
| VDD | 3.0 V to 3.6 V (3.3 V nominal) | as in run mode |
| VSS | 0 V, substrate and guard ring | 0 V |
| VG | control-gate bias (1.65 V) | as in run mode |
| VTUN | constant DC (3.3 V) | as in run mode |
| PROG_S | as in measurement | VDD for a source cell, V_low from its replica for a sink cell |
| PROG_D | as in measurement | V_meas from its follower for a source cell, VSS for a sink cell |
| CASP | from the CASP replica, or VDD to cut the source off | as in run mode |
| CASN | from the CASN replica, or VSS to cut the sink off | as in run mode |
| OUTP | sourced bias current | held at the bench's output voltage |
| OUTN | sunk bias current | held at the bench's output voltage |

### 3.1 Bias periphery

The replicas below drive the cell's bias ports. Their sizes and currents are part of the YAML specification, which gives no bias voltage. The CASP and CASN diodes are the cascode's size and run at twenty times the largest agent current, so XP and XN keep about 0.19 V to 0.26 V and 0.12 V to 0.20 V of headroom to their rails at every corner and supply. The CASP node drives only gates.

| Replica | Drives | Devices | Current that the bias column supplies |
|---|---|---|---|
| CASP | CASP | 3/3 um pFET diode at VDD | 2 uA sunk from the node |
| CASN | CASN | 2/2 um nFET diode at VSS | 2 uA sourced into the node |
| V_meas | PROG_D of a source cell | ten 3/3 um pFET followers, gates on CASP, drains at VSS | 1 uA sourced into the node, which also takes the programmer's current (up to 100 nA) |
| V_low | PROG_S of a sink cell, through a unity buffer | sixteen 6/6 um pFET diodes over sixteen 5/5 um nFET diodes | 160 nA (sixteen times the 10 nA crossover current) sourced into the stack, and 4 uA for the buffer, whose tail and bias diode draw 8 uA from VDD; the buffer sources the programmer's current, about 80 nA when the sink agent carries 1 nA |

The programmer's drain-to-well junction must never be forward biased, so PROG_S rises before PROG_D and PROG_D falls before PROG_S.

### 3.2 Devices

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

Every bench is a `command` bench of `signoff`. Python renders an ngspice deck from `templates/benches/`, runs ngspice with one thread in the run folder, and prints each figure as `name = value`. The FG is driven by a B source for .op and .dc (V_FG = Q/C_T + sum of C_i V_i / C_T, with every C_i measured by a 1 kHz .ac run while the FG and every net next to it are held), and floats from an .ic in .tran. The bias ports come from the replicas of section 3.1. Each is switched between its replica and a forcing source, so that the unused agent's cascode gate goes to its rail and PROG_S and PROG_D take the other mode's values.

| Bench | Prints |
|---|---|
| transfer_p | least and greatest local slope of the pFET agent against the programmer (1 nA to 100 nA), gain at 10 nA |
| transfer_n | least and greatest local slope of the nFET agent (1 nA to 100 nA), least programmer current |
| output_p, output_n | drift over OUTP or OUTN 0.8 V to 2.5 V at 100 nA, with and without the cascode, and the headroom of XP (to VDD and to OUTP) or XN (to VSS and to OUTN) at both ends of the sweep, in volts and in units of kT/q |
| coupling | FG step over a 0.1 V VG step in the floating model (cin_ratio), its error against the driven model, and C(OUTP, FG)/C_T and C(OUTN, FG)/C_T (out_fg_ratio) |
| mismatch | agent/programmer ratio at 10 nA for one mismatch sample |
| mode | agent current after the outputs step to their run range, over its measured value (run_over_measured) |

## 6 Results

`signoff run signoff/fg_bias_cell.toml` on the circuit of commit 212384f, which added the replicas, gave the worst values below on the extracted netlist at typical, slow_hot and fast_cold, with 40 mismatch samples at typical. The supply columns are the own rows, which hold the same limits at each locked corner with VDD at 3.0 V and 3.6 V, and at -40 C with VDD at 3.0 V.

| Row | Figure | 3.3 V | 3.0 V, 3.6 V | -40 C, 3.0 V | Limit |
|---|---|---|---|---|---|
| 1 | transfer_p.slope | 0.9926 | 0.9924 | 0.9944 | 0.9 to 1.1 |
| 1 | transfer_p.gain | 1.0094 | 1.0093 | 1.0098 | 0.8 to 1.25 |
| 2 | transfer_n.slope | -0.858 | -0.858 | -0.858 | -2.0 to -0.5 |
| 3 | output_p.drift_pct | 0.102 % | 0.133 % | 0.101 % | at most 2 % |
| 3 | output_n.drift_pct | 0.335 % | 0.340 % | 0.341 % | at most 2 % |
| 3 stretch | output_p.drift_bare_pct | 10.6 % | | | at most 20 % |
| 3 stretch | output_n.drift_bare_pct | 9.2 % | | | at most 20 % |
| 4 | coupling.cin_ratio | 0.648 | 0.648 | 0.649 | at least 0.5 |
| 4 | coupling.fg_step_error_pct | 0.79 % | 0.79 % | 0.80 % | at most 2 % |
| 5 | mismatch.ratio_p | 4.8 % | | | at most 8 % |
| 5 | mismatch.ratio_n | 5.1 % | | | at most 8 % |
| 6 | fg_bias_cell.area_um2 | 401.4 um2 | | | at most 600 um2 (stretch 400 um2, missed) |
| own | output_p.headroom_ut | 7.65 U_T | 6.96 U_T | 9.34 U_T | at least 4 U_T |
| own | output_n.headroom_ut | 5.69 U_T | 5.69 U_T | 5.92 U_T | at least 4 U_T |
| own | mode.run_over_measured | 0.9966 | 0.9957 (3.0 V) | | 0.8 to 1.25 |

The planted faults mim_spacing_cut (DRC), agent_w_doubled (transfer_p gain 1.82 to 1.89) and cin_top_plate_open (cin_ratio 0.015 to 0.018) are caught in the same run. The bare drift is measured with the FG couplings taken again at the bare operating point, because the agent's drain then follows the output.

`make crossings` ran every bench but the mismatch bench at ten crossings (ss and ff at -40 C and 125 C with 3.0 V and 3.6 V, sf and fs at 27 C, and the MiM's high and low corners with ss at 125 C and ff at -40 C). Every row, stretch rows included, was met in every case, and `doc/crossings.rst` gives the table. The least cin_ratio was 0.620 at cap_low_ff_cold. `make mc` gave sigma/mean of 5.48 % (ratio_p) and 5.91 % (ratio_n) over 500 samples, in `doc/fg_bias_cell_mc.rst`.

## 7 Status

DRC, LVS, extraction, rows 1 to 6, the own supply, headroom and run-mode rows and three planted faults pass, and the run ends in `SIGNOFF PASS` for the bias cell. The mirrors, the layout checks, the hand analysis, the search and the views are not built yet and stand in `signoff/pending`.
