# kobfgsizer

kobfgsizer sizes, draws and signs off the smallest indirectly programmed floating-gate (FG) bias cell on SKY130. One programmer pFET and two agents share one floating gate: a cascoded pFET current source and a cascoded nFET current sink. A MiM control-gate capacitor (Cin), whose top plate is the FG, and a pFET tied as a tunnelling capacitor complete the cell. Every device is a 5 V thick-oxide device run at 3.3 V. The method follows "Indirect Programming of Floating-Gate Transistors" (Graham et al.), sections II to IV. The same code builds the paper's cascoded pFET FG current mirror (fg_mirror_p, its Fig. 2(c)) from the same parts.

Each block is a description in `src/kobfgsizer/blocks/` (ports, devices and their nets, labelled inner nets, the floorplan, the benches' own values and figures, its hand analysis, the pieces of its sizing search and the table of its Verilog-A map). The command lines resolve a block's name to its description and pass it to the netlist, layout, bench and search code, which hold nothing of any one block and never import the descriptions.

## 1 Use

Two commands set up a fresh machine and run everything.

| Command | Does |
|---|---|
| `make` | installs the Python packages into `.venv`, then writes the netlist, draws the layout, writes the LEF abstract and xschem symbol of the default specification (`specs/fg_bias_cell.yaml`) and compiles its Verilog-A current map, all into `build/` |
| `make test` | runs the unit tests across the cores (pytest-xdist, one single-threaded ngspice a worker, each test in a folder of its own), the layout checks of section 4 on every block (`make checks`), an 8-trial smoke run of the sizing search with its re-simulation (`make size-smoke`), `signoff run` of every block (`signoff/fg_bias_cell.toml`, `signoff/fg_mirror_p.toml`; it fails if any block fails), and then the comparison of each block's committed Verilog-A map with its extracted cell of that run (`make model-check`, section 9) |

`make views` copies the netlist, LEF and symbol just built into `cells/`, where they are committed (section 9). `make SPEC=specs/fg_mirror_p.yaml` builds the mirror, and every target below takes `SPEC` the same way. The sizing commands, the datasheet, the current map's fit and four studies run outside CI, and write their results into `doc/`.

| Command | Does |
|---|---|
| `make area` | draws 51 layouts across the search space, fits the area model and extracts the FG parasitic allowance into `specs/fg_bias_cell.area.yaml` |
| `make size` | runs the 300-trial search of section 7, re-simulates its winner through `signoff sim`, and writes the first winner that passes a 500-sample Monte Carlo of its extracted netlist into `specs/fg_bias_cell.yaml`; `STORAGE=URL` shares the study through an Optuna RDB |
| `make size-grid` | walks a coarse full grid of the same space for comparison with the search |
| `make crossings` | runs every bench except the mismatch bench once on the extracted netlist at each crossing of the supply, temperature, process and MiM ranges, and writes `doc/crossings.rst` |
| `make mc` | runs the mismatch bench with 500 samples on the extracted netlist, and writes `doc/fg_bias_cell_mc.rst` with a histogram |
| `make hand` | runs the hand analysis of section 6 with its comparisons and the headroom at every corner, and writes `doc/fg_bias_cell_hand.rst` |
| `make datasheet` | runs `signoff run` once into `build/datasheet/`, and writes `doc/fg_bias_cell.rst` and its four plots from that run's figures and bench data |
| `make veriloga` | runs `signoff run signoff/fg_bias_cell.toml`, fits the cards of the Verilog-A map into `cells/fg_bias_cell_map.lib` from that run's transfer, output and mode benches on the extracted netlist at the three locked corners, and writes the model's comparison with them into `doc/fg_bias_cell_veriloga.rst` |
| `make programming` | runs the erase and injection loop of the behavioural programming model (section 10) on the schematic at tt, and writes `doc/fg_bias_cell_programming.rst` |

## 2 Tools

The project needs the tools below on the machine. None of them is installed by the project, and `.ci/run` stops with a message if one is missing.

| Tool | Used for |
|---|---|
| Magic 8.3 with the sky130A kit under `$PDK_ROOT` | layout, drawn by a Tcl script that Python writes |
| xschem 3.4 | netlisting the symbol's testbench in batch, in the tests |
| `signoff` | DRC (KLayout and Magic), LVS (netgen), extraction, the specification table and the planted faults |
| ngspice 45 | the testbenches, through `signoff` |
| OpenVAF-reloaded (`openvaf`, whose version line reads `OpenVAF-reloaded unknown`) | compiling the Verilog-A models into OSDI libraries that ngspice loads with `osdi` |
| Python 3.11 | the package, with PyYAML, Jinja2, KLayout, Matplotlib, NumPy, Optuna, pytest and pytest-xdist from PyPI |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `.ci/run` prints.

## 3 Cell

The cell's ports are given below. PROG_S and PROG_D stay at their measurement values in run mode, because moving them moves the FG through the programmer's gate capacitance. The bias column, and until it exists the testbench periphery, makes CASP, CASN, PROG_D and PROG_S from transistor replicas (section 3.1), so they follow process, temperature and supply.

A bias cell keeps its programmed current only at the supply and temperature at which its programmer was read. The pFET agent and the programmer of a source cell sit in wells at VDD, so with VG held a step of VDD moves the agent's source-to-gate voltage by most of the step. A sink cell's current moves too, and VG taken at VDD/2 instead of 1.65 V does not hold the current either. Each row of section 8 that sets the charge through the programmer reads it at the row's own corner and supply, so the rows at 3.0 V, 3.6 V, -40 C and 125 C hold the cell as programmed there, not as programmed at 3.3 V and 27 C.

| Port | Run mode | Programming measurement |
|---|---|---|
| VDD | 3.0 V to 3.6 V (3.3 V nominal), with the programmed current held only at the supply at which the programmer was read | as in run mode |
| VSS | 0 V, substrate and guard ring | 0 V |
| VG | control-gate bias (1.65 V), at the value at which the programmer was read | as in run mode |
| VTUN | constant DC (3.3 V) | as in run mode |
| PROG_S | as in measurement | VDD for a source cell, V_low from its replica for a sink cell |
| PROG_D | as in measurement | V_meas from its follower for a source cell, VSS for a sink cell |
| CASP | from the CASP replica, or VDD to cut the source off | as in run mode |
| CASN | from the CASN replica, or VSS to cut the sink off | as in run mode |
| OUTP | sourced bias current | held at the bench's output voltage |
| OUTN | sunk bias current | held at the bench's output voltage |

### 3.1 Bias periphery

The replicas below drive the cell's bias ports. Their sizes and currents are part of the YAML specification, which gives no bias voltage. The CASP and CASN diodes are the cascode's size and run at twenty times the largest agent current, so XP and XN keep 0.14 V to 0.20 V and 0.12 V to 0.20 V of headroom to their rails at every corner and supply (sign-off of the adopted sizes). The CASP node drives only gates.

| Replica | Drives | Devices | Current that the bias column supplies |
|---|---|---|---|
| CASP | CASP | 2.5/1.25 um pFET diode at VDD | 2 uA sunk from the node |
| CASN | CASN | 2.75/2.75 um nFET diode at VSS | 2 uA sourced into the node |
| V_meas | PROG_D of a source cell | ten 3/3 um pFET followers, gates on CASP, drains at VSS | 1 uA sourced into the node, which also takes the programmer's current (up to 100 nA) |
| V_low | PROG_S of a sink cell, through a unity-gain buffer | sixteen 5.75/6.25 um pFET diodes over sixteen 3.5/9.25 um nFET diodes, and a buffer whose pFET pair (sixteen 20/4 um devices a side in VDD wells, V_low on one side's gates, the output on the other side's gates and drains) works into a 5/4 um nFET mirror load, with its tail a 10/2 um pFET that copies a 10/2 um pFET bias diode | 160 nA (sixteen times the 10 nA crossover current) sourced into the stack, and 4 uA drawn from the bias diode, which the tail copies, so the buffer draws 8 uA from VDD. The buffer also sources the programmer's current, which rises as the sink agent's falls |

The buffer's output, not V_low itself, is the PROG_S at which a sink cell's programmer is read, and the buffer's offset from V_low moves that reading.

The programmer's drain-to-well junction must never be forward biased, so PROG_S rises before PROG_D and PROG_D falls before PROG_S.

### 3.2 Devices

The sizes below are the winner of the sizing search of section 7 (trial 280 of the run in `doc/fg_bias_cell_search.rst`), which replaced the first sizes chosen by hand (6/6 um programmer and pFET agent, 3/3 um pFET cascode, 5/5 um nFET agent, 2/2 um nFET cascode). The pFET agent is shorter and wider than the programmer, so it carries 1.70 times the programmer's current, and row 1's gain is taken against that design ratio.

| Device | Kit device | W / L (um) |
|---|---|---|
| Programmer | pfet_g5v0d10v5 | 5.75 / 6.25 |
| pFET agent | pfet_g5v0d10v5 | 6.25 / 4 |
| pFET cascode | pfet_g5v0d10v5 | 2.5 / 1.25 |
| nFET agent | nfet_g5v0d10v5 | 3.5 / 9.25 |
| nFET cascode | nfet_g5v0d10v5 | 2.75 / 2.75 |
| Tunnelling capacitor | pfet_g5v0d10v5 | 1 / 0.5 |
| Cin | cap_mim_m3_1 | 14 x 14 |

### 3.3 Cascoded pFET FG mirror

The mirror copies the current drawn from IN to OUT. Its input and output devices are pFET agents, each on an FG of its own (fg_in, fg_out) with its own programmer and tunnelling capacitor, and the bottom plates of both Cin share the control-gate net CG. In run mode a T-gate ties IN to CG, so the input agent sets CG for the input current and the output agent follows. While the charges are programmed the T-gate is open, and two more switches hold CG and IN at VMID, so that both programmers are measured at one control-gate voltage and the input node cannot rail (findings R2 and S3 of the design review). The two programmers and the two agents are one unit device, and the programmers share the agents' VDD well, so the design ratio is one and each agent is measured against a programmer of its own kind and size. The ports are listed below.

| Port | Run mode | Programming measurement |
|---|---|---|
| VDD | 3.0 V to 3.6 V (3.3 V nominal) | as in run mode |
| VSS | 0 V, substrate and guard ring | 0 V |
| VTUN | constant DC (3.3 V) | as in run mode |
| CASP | from the CASP replica | as in run mode |
| PROG_DI, PROG_DO | as in measurement | V_meas from a follower bank of its own; the input and the output programmer's current |
| RUN, RUN_B | VDD and VSS: T-gate closed, holds open | VSS and VDD: T-gate open, CG and IN held |
| VMID | 1.65 V, cut off by the holds | 1.65 V, holds CG and IN |
| CG | follows IN through the T-gate | held at VMID |
| IN | input current drawn out of the cell | held at VMID |
| OUT | sourced mirror current | held at the bench's output voltage |

The programming order is the bias cell's for each programmer. Both charges are set with RUN low, then RUN rises, which closes the T-gate and opens the holds in one step, and the input current is applied. The sizes below are the winner of the mirror's sizing search (section 7.1), which replaced the first sizes of the plan (four 8/8 um units, 2.5/1.25 um cascodes) with a Cin of 17.75 x 11 um. The binding rows are the agreement of the driven and floating FG models (row 4), which is the second-order nonlinearity of the units' gate capacitance over the 0.1 V step and falls as Cin/C_T rises (2.04 % at fast_cold on the schematic of the 8/8 um units with a 12 x 12 um Cin), row 5 and the area.

| Device | Kit device | W / L (um) |
|---|---|---|
| Programmers and agents (four units) | pfet_g5v0d10v5 | 6.25 / 9 |
| Cascodes (two) | pfet_g5v0d10v5 | 1 / 1.25 |
| Tunnelling capacitors (two) | pfet_g5v0d10v5 | 1 / 0.5 |
| Cin (two) | cap_mim_m3_1 | 18.75 x 9 |
| Switches, nFET (three) | nfet_g5v0d10v5 | 1 / 0.5 |
| Switches, pFET (three) | pfet_g5v0d10v5 | 1 / 0.5 |

## 4 Layout

The programmer's n-well (PROG_S) and the n-well of the pFET agent and cascode (VDD) form the upper row, 2.0 um apart. The nFET cascode and agent sit below them in the substrate, beside the tunnelling capacitor's own n-well (VTUN). One closed p+ ring at VSS surrounds the cell, and Cin lies inside it over the devices, its bottom plate (VG) between the FG top plate and every route below. The FG leaves the top plate on met4 and drops to met1 through a via stack outside the bottom plate, and no OUTP, OUTN, xp or xn route runs under FG metal.

The mirror's four units form a 2 x 2 block in one VDD well, each row the programmer and the agent of one FG, all drawn in one orientation with their drains to the left. The cascodes and the pFET switches stand in a column of the same well on the left, and the nFET switches, the VTUN well of both tunnelling devices and the last pFET switch sit above the units. The two Cin are stacked over nearly all of it on one met3 bottom plate (CG), beginning just right of the agents' drain strips, so no IN, OUT, xin or xout metal runs under a top plate. Each FG runs on a met1 bus along its row's gate strips to a via stack in the column and up to a met4 strap into its top plate. The layout checks count three MOS gates on each FG.

The bias cell's floorplan draws every point of the search space of section 7. The FG channel between the rows runs 0.2 um above the nFET gate strips and reaches the drop from the pFET row wherever it falls, the pFET row is as tall as its tallest device with the cascode counted, and the tunnelling well may reach below the nFET row. Magic's full DRC found no error in any of the 51 layouts that `make area` drew with these rules, and every one had four MOS gates on its extracted FG net.

Two layout checks of the project's own run on the GDS that Magic writes (`make check`, part of `make test`). Layer numbers come from the kit's KLayout layer properties.

| Check | Fails when |
|---|---|
| fg_net | the net traced from each FG label (`fg`, or `fg_in` and `fg_out`) through poly, li1, met1 to met5, their contacts and vias and the MiM top plate reaches a source or drain, a tap or a resistor body, reaches no capacitor plate, or reaches another number of MOS gates than the cell's (`--gates`). Via3 over capm joins the top plate to met4 only, so the bottom plate stays off the net. |
| guard_ring | the p+ tap outside the n-wells is not exactly one closed ring with one hole, a diffusion, gate, n-well, tap or MiM top plate lies outside the hole, or the ring's net carries a label other than VSS |

Signoff does not judge antennas, so the FG check prints the net's antenna ratios against the figures of the antenna section of the kit's Magic technology file, where each layer is judged alone (model partial) and the figure is the ratio of sidewall area (perimeter times thickness) to gate area. The FG check also requires exactly four MOS gates on the FG (programmer, both agents and the tunnelling device), so an FG split in two fails. The table gives the ratios that `make check` printed for the layout of the adopted sizes (commit 5fd56a4), over 93.8 um2 of connected gate. The cumulative row is held against the top metal's figure.

| Layer | Area (um2) | Area ratio | Sidewall ratio | Kit figure |
|---|---|---|---|---|
| field poly | 11.88 | 0.127 | 0.163 | 50 |
| li1 | 3.40 | 0.036 | 0.044 | 75 |
| met1 | 10.79 | 0.115 | 0.308 | 400 |
| met2 | 0.36 | 0.004 | 0.009 | 400 |
| met3 | 0.36 | 0.004 | 0.022 | 400 |
| met4 | 186.55 | 1.989 | 0.530 | 400 |
| li1 to met4 | 201.46 | 2.147 | 0.913 | 400 (met4) |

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

The sweep without the cascode drives the cascode's gate 2.5 V past its own rail (CASP at -2.5 V, CASN at VDD + 2.5 V), a bias of the bench alone that keeps the gate within the 5.5 V rating of the oxide at both ends of the sweep. With the gate only at its rail a closed pFET cascode stops passing OUTP below about 1.43 V, and the agent's drain then stays put while the output moves (finding V1 of the design review). The bench therefore fails unless the agent's drain is within 10 mV of the output at every point, and prints the largest gap (bare_drain_gap_v). Every deck in which the FG floats (coupling, mode, and the mirror's coupling and sequence) sets rshunt to 1e18 ohm and gmin to 1e-15, because the first decks' rshunt of 1e12 ohm drained a source cell's FG by about 38 uV every 10 us and made the mode bench's readings depend on the order of the output steps (finding V2).

The mirror's benches set both charges through the programmers as the bias cell's do, each FG with its own driven model, while CG and IN are held at VMID. Then RUN rises and the input current (a B source of 1 nA times exp(u)) is drawn from IN.

| Bench | Prints |
|---|---|
| transfer | least and greatest local slope of the output against the input current (1 nA to 100 nA, charges set for 10 nA), and the gain at 10 nA over the design ratio |
| output | drift over OUT 0.8 V to 2.5 V at 100 nA with and without the cascodes, and the headroom of xout to VDD and to OUT |
| coupling | each FG's step over a 0.1 V step of CG through its hold switch (cin_ratio), its error against the driven model, and C(OUT, FG)/C_T and C(IN, FG)/C_T |
| mismatch | output over input current at 10 nA for one mismatch sample, both charges set through their programmers |
| sequence | a floating .tran: both charges set with CG and IN held, with no input and with 100 nA in; at 20 us RUN rises and 10 nA comes in; the ratio read at 200 us over the programmers' ratio read at 19.9 us (ratio_over_measured), once settled to 0.5 % since 150 us |

## 6 Hand analysis

The bias cell's description works its figures out by hand from ngspice .op runs of the testbench on the schematic and from the kit's model files, which it reads at run time. Each device's slope factor n = I/(gm U_T) is taken at its real current. That is 10 nA in the programmer and the agent of a source cell, in a sink cell the programmer's current when the nFET agent carries 10 nA (9.9 nA at typical, because the V_low replica puts the crossover there), and 100 nA in each cascode. C_T is Cin, from the kit's MiM area constant and edge growth, plus the gate capacitance of every FG device at that point, intrinsic and overlap. The predicted transfer slope is n of the programmer over n of the agent, negative for the nFET agent. The drift over 0.8 V to 2.5 V adds the agent's gds and gm C(X, FG)/C_T, takes it through the cascode's gds/(gm + gmbs + gds), and integrates over three .op points. The headroom of XP and XN comes from the EKV interpolation, since the replica diode and the cascode share their gate voltage and differ only in channel potential at the inversion coefficients that their gm/I gives.

The Pelgrom estimate of row 5 takes the kit's threshold mismatch over sqrt(W L), which is the only mismatch term of the 5 V models (12 mV um for the pFET, 8.2 mV um for the nFET). The mismatch bench sets the FG with one device and reads the other's current, so the spread of ln(ratio) is the root sum of both threshold spreads over n U_T of the device that is read, the pFET agent for ratio_p and the programmer for ratio_n. For ratio_n the spread of PROG_S from the V_low replica and its buffer adds in (1.54 mV at typical).

`make hand` compares each hand figure once with a simulation, and `tests/test_hand.py` holds the same comparisons in CI. The table gives the run of `make hand` at commit 98759fd, recorded in `doc/fg_bias_cell_hand.rst`. The benches ran on the schematic at typical, and each Monte Carlo is `signoff sim` of the mismatch bench with the 40 seeds of CI on the schematic, with the nFET agent redrawn at that size against the 5.75/6.25 um programmer.

| Figure | Hand | Simulated | Error | Tolerance |
|---|---|---|---|---|
| transfer_p slope at 10 nA | 1.004 | 1.000 | 0.4 % | 3 % |
| transfer_n slope at 10 nA | -0.9314 | -0.9311 | 0.0 % | 3 % |
| cin_ratio, source cell | 0.6978 | 0.7005 | 0.4 % | 3 % |
| cin_ratio, sink cell | 0.6798 | 0.6694 | 1.5 % | 3 % |
| output_p drift | 0.183 % | 0.188 % | 2.9 % | 30 % |
| output_n drift | 0.252 % | 0.253 % | 0.7 % | 30 % |
| XP headroom to VDD | 4.91 U_T | 6.35 U_T | 22.7 % | 25 % |
| XN headroom to VSS | 4.61 U_T | 5.82 U_T | 20.8 % | 25 % |
| ratio_n sigma/mean, 2x2 um agent | 9.43 % | 8.79 % | 7.2 % | 10 % |
| ratio_n sigma/mean, 3x3 um agent | 7.23 % | 6.90 % | 4.7 % | 10 % |
| ratio_n sigma/mean, 4x4 um agent | 6.27 % | 6.11 % | 2.7 % | 10 % |

At the specification's sizes the estimate gives 6.07 % for ratio_p and 5.57 % for ratio_n, beside the 6.10 % and 5.55 % of the 500-sample `make mc` run named in section 8. The hand headroom is 21 % to 23 % below the bench's, so it errs on the safe side. Over the locked corners' processes at -40 C, their own temperature and 125 C, each at 3.0 V, 3.3 V and 3.6 V (21 cases), it stays at 4.55 U_T or more for XP and 4.48 U_T or more for XN (ff, 125 C), above the 4 U_T that the own headroom rows require in every case.

## 7 Sizing search

`kobfgsizer.search` sizes the cell over the design space of `specs/fg_bias_cell.search.yaml`: W and L of every device on a 0.25 um step and a square Cin. The VDD well has one n-tap, so the pFET agent's and cascode's lengths together stay under the 15 um latch-up reach (LU.3), and the tunnelling device starts at its present 1/0.5 um. The CASP and CASN replicas follow the cascode's size.

An Optuna study (TPE, fixed seed) minimises the area model subject to rows 1 to 5 and the own headroom rows at the three locked corners. The present sizes are its first trial. Each batch of trials is one ngspice deck a corner, which loops over the trials with alterparam and one reset a trial and runs every bench's own control block from the same templates as sign-off, so the kit's models load once a batch. The search's decks step the sweeps at 1 mV, where sign-off's benches take 0.5 mV. Batches run in a process pool, one single-threaded ngspice a worker in its own folder, with as many workers as the process may use cores. The study is kept in SQLite under `build/size`, and `STORAGE` gives an Optuna RDB URL instead. Every limit is a count of trials.

The search holds these margins beyond the rows:

| Item | Held |
|---|---|
| cin_ratio | at least 0.535 at nominal MiM, since the kit's cap-low section gives about 12 % less |
| Pelgrom estimate of row 5 | at most 6.2 %, with n of each device from an .op at its real current (section 6), so that a winner also meets 6.5 % in a 500-sample Monte Carlo, whose own spread of sigma is 3.2 % |
| 40 CI seeds | `signoff sim` of the mismatch bench on the trial's schematic, for each trial that passes and would become the best |
| Parasitics | the netlist carries C(OUTP, fg), C(OUTN, fg) and a capacitance from fg to VSS for all other wiring, each the largest that the extraction of 51 generated layouts gave |

A trial whose Pelgrom estimate cannot pass even with n at 2.6 (above any n that the .op gives) is not simulated. The area model is the product of a width and a height, each the largest of a few terms of the floorplan, fitted by least squares to 36 of the 51 layouts that `make area` draws. The terms follow the floorplan code, and the error on the 15 layouts left out of the fit is below the 5 nm grid.

`kobfgsizer.resim` runs the winner again through `signoff sim` on its schematic at the three corners and with 40 samples, and compares every figure with the search's own at a tolerance stated per figure. A winner replaces the sizes of `specs/fg_bias_cell.yaml` only after its layout is drawn and a 500-sample `signoff sim` of the mismatch bench on its extracted netlist gives at most 6.5 % for both ratios. `make size-grid` walks a coarse full grid of the same space (two levels a parameter) in order of model area with the same benches, screen and confirmation, and stops at its first feasible point or after 60 batches.

The run recorded in `doc/fg_bias_cell_search.rst` (300 trials in batches of 10, seed 1, 8 workers) took 32 min 42 s and 90 ngspice runs. It simulated 280 trials and passed over 20 on the Pelgrom floor, and 6 trials were feasible after their 40-seed confirmation. The best, trial 280, came in the last round at 332.2 um2 against the 401.9 um2 of the hand sizes (the first trial; 401.4 um2 before the floorplan changes of section 4). `kobfgsizer.resim` found all 104 figures of the winner in agreement with `signoff sim`, and 500 samples of its extracted netlist gave 6.10 % (ratio_p) and 5.55 % (ratio_n), so it was adopted. The coarse grid (two levels a parameter, 8192 points) simulated 600 points from 301.1 um2 to 355.7 um2 of model area in 180 ngspice runs and 76 min, part of it beside the sign-off and study runs of the adopted cell on the same machine, and stopped at its count of 60 batches with no feasible point. Its best therefore lies above 355.7 um2, where the search reached 332.2 um2 in 90 runs. Of the 600 simulated grid points, 504 failed the Pelgrom screen of ratio_p, 274 cin_ratio and 216 the pFET gain (a point can fail several), since two levels leave no size between the small and the large device.

### 7.1 Mirror search

The same search sizes the mirror over `specs/fg_mirror_p.search.yaml`: W and L of the unit, of the cascodes and of Cin, each on the 0.25 um step (unit 6 to 10 um, cascode W 1 to 6 um and L 0.5 to 3 um, Cin 8 to 22 um each way). The tunnelling devices and the switches keep their sizes, and the CASP replica follows the cascode. The batch deck runs the mirror's transfer, output and coupling benches, and the Pelgrom screen takes n of each of the four units from an .op at 10 nA. There is no fitted area model: a trial's area is the GDS box of the mirror's floorplan placed on probe shapes of the trial's own devices, each size drawn once by Magic, and it matched the drawn box at every point checked. The search adds no parasitic allowance. The margins are those of architecture section 5.1: slope 0.92 to 1.08, gain 0.845 to 1.205, drift at most 1.8 %, cin_ratio at least 0.55, model agreement at most 1.8 % and the Pelgrom screen at 6.2 %.

`make size SPEC=specs/fg_mirror_p.yaml` at commit 5ed85ec (300 trials in batches of 10, seed 1, 8 workers, `doc/fg_mirror_p_search.rst`) took 12 min 29 s with its re-simulation and adoption, 90 ngspice runs and 8 40-seed confirmations. Eight trials were feasible, and the best, trial 252, came at 545.7 um2 against the 588.0 um2 of the first sizes (trial 0). `kobfgsizer.resim` found all 64 of its figures in agreement with `signoff sim`, and 500 samples of its extracted netlist gave 6.33 %, so it was adopted. Its binding row in the search was the model agreement, 1.747 % at fast_cold on the schematic against the margin's 1.8 %. No coarse grid was run for the mirror.

## 8 Results

`signoff run signoff/fg_bias_cell.toml` on the circuit and layout of the adopted sizes (the datasheet's run of commit 335d5b4, section 9) gave the worst values below on the extracted netlist at typical, slow_hot and fast_cold, with 40 mismatch samples at typical. The supply columns are the own rows, which hold the same limits at each locked corner with VDD at 3.0 V and 3.6 V, and at -40 C with VDD at 3.0 V.

| Row | Figure | 3.3 V | 3.0 V, 3.6 V | -40 C, 3.0 V | Limit |
|---|---|---|---|---|---|
| 1 | transfer_p.slope | 0.9800 | 0.9793 | 0.9793 | 0.9 to 1.1 |
| 1 | transfer_p.gain | 1.1426 | 1.1427 | 1.1427 | 0.8 to 1.25 |
| 2 | transfer_n.slope | -0.748 | -0.748 | -0.747 | -2.0 to -0.5 |
| 3 | output_p.drift_pct | 0.244 % | 0.270 % | 0.270 % | at most 2 % |
| 3 | output_n.drift_pct | 0.331 % | 0.340 % | 0.333 % | at most 2 % |
| 3 stretch | output_p.drift_bare_pct | 18.7 % | | | at most 20 % |
| 3 stretch | output_n.drift_bare_pct | 9.9 % | | | at most 20 % |
| 4 | coupling.cin_ratio | 0.654 | 0.654 | 0.655 | at least 0.5 |
| 4 | coupling.fg_step_error_pct | 0.99 % | 0.99 % | 1.00 % | at most 2 % |
| 5 | mismatch.ratio_p | 7.0 % | | | at most 8 % |
| 5 | mismatch.ratio_n | 5.5 % | | | at most 8 % |
| 6 | fg_bias_cell.area_um2 | 332.2 um2 | | | at most 600 um2 (stretch 400 um2, met) |
| own | output_p.headroom_ut | 5.82 U_T | 5.75 U_T | 6.86 U_T | at least 4 U_T |
| own | output_n.headroom_ut | 5.68 U_T | 5.68 U_T | 5.94 U_T | at least 4 U_T |
| own | mode.run_over_measured | 0.9972 | 0.9966 (3.0 V) | | 0.8 to 1.25 |

Every worst value lies at fast_cold except the headroom, which is least at slow_hot. The pFET gain is highest there because the shorter agent and the longer programmer differ in threshold. The planted faults mim_spacing_cut (DRC), agent_w_doubled (transfer_p gain 1.91 to 2.11) and cin_top_plate_open (cin_ratio 0.018 to 0.020) are caught in the same run, and so are fg_diffusion_contact and guard_ring_removed, whose command is `make check` with only the check that each must fail. The bare drift is measured over the whole output range with the cascode gate 2.5 V past its rail (section 5), and with the FG couplings taken again at the bare operating point, because the agent's drain then follows the output. It reads 15.4 %, 12.4 % and 18.7 % for the pFET agent and 7.7 %, 6.0 % and 9.9 % for the nFET agent at typical, slow_hot and fast_cold, and XP and XN stayed within 1.5 mV of the output at every corner and supply case. Before that change the sweep passed only about 1.43 V to 2.5 V and read 10.9 % and 6.4 % at fast_cold. The same sweep at 3.0 V and -40 C, which no row holds, reads 19.2 % (pFET).

The 40 seeds of CI read 7.0 % for ratio_p, where 500 samples of the same extracted netlist read 6.1 % in the adoption run. The seeds are fixed, so the figure moves when a layout change reorders the extracted devices, and the 500-sample figure is the one that the adoption holds at 6.5 %.

`make crossings` ran every bench but the mismatch bench at ten crossings (ss and ff at -40 C and 125 C with 3.0 V and 3.6 V, sf and fs at 27 C, and the MiM's high and low corners with ss at 125 C and ff at -40 C) at commit 335d5b4, on the adopted sizes. Every row, stretch rows included, was met in every case, and `doc/crossings.rst` gives the table. The whole-range bare drift came nearest its stretch row at cap_low_ff_cold (19.73 %, pFET). The pFET slope stayed within 0.979 to 1.007, the gain within 1.012 to 1.143, the least cin_ratio was 0.626 at cap_low_ff_cold, and run_over_measured stayed within 0.9966 to 0.9983. `make mc` gave sigma/mean of 6.10 % (ratio_p) and 5.55 % (ratio_n) over 500 samples of the extracted netlist, in `doc/fg_bias_cell_mc.rst` (commit 5fd56a4).

### 8.1 Mirror

`signoff run signoff/fg_mirror_p.toml` on the adopted sizes (the datasheet's run of commit 335d5b4) ended in `SIGNOFF PASS` and gave the worst values below on the extracted netlist, with the same corners, samples and supply rows as the bias cell.

| Row | Figure | 3.3 V | 3.0 V, 3.6 V | -40 C, 3.0 V | Limit |
|---|---|---|---|---|---|
| 1 | transfer.slope | 0.9700 | 0.9688 | 0.9941 | 0.9 to 1.1 |
| 1 | transfer.gain | 0.9935 | 0.9927 | 0.9941 | 0.8 to 1.25 |
| 3 | output.drift_pct | 0.189 % | 0.232 % | 0.232 % | at most 2 % |
| 3 stretch | output.drift_bare_pct | 29.7 % | | | at most 20 % (missed) |
| 4 | coupling.cin_ratio | 0.703 | 0.703 | 0.714 | at least 0.5 |
| 4 | coupling.fg_step_error_pct | 1.65 % | 1.64 % | 1.64 % | at most 2 % |
| 5 | mismatch.ratio | 7.07 % | | | at most 8 % |
| 6 | fg_mirror_p.area_um2 | 545.7 um2 | | | at most 600 um2 (stretch 400 um2, missed) |
| own | output.headroom_ut | 8.07 U_T | 6.61 U_T | 9.35 U_T | at least 4 U_T |
| own | sequence.ratio_over_measured | 0.9936 | 0.9929 | 0.9943 | 0.8 to 1.25 |

The slope is least at slow_hot near 1 nA on the extracted netlist, where the schematic of the search gave 0.9971; the extracted devices carry junction areas that the schematic does not give them, which the bias cell showed to matter near 1 nA at slow_hot (section 9.1), but the mirror was not checked that way. The model agreement is worst at fast_cold. The gain stays within 0.9935 to 0.9984 over the locked corners, because each agent is measured against a programmer of its own unit. The planted fault output_w_doubled (the output agent drawn and netlisted at twice the unit's W) gave a gain of 1.84 to 1.90 and is caught in the same run. The 40 seeds of CI read 7.07 %, where 500 samples of the same extracted netlist read 6.33 % in the adoption run. The area stretch row of 400 um2 is not met: the two plates of Cin and the four units set the box. Nor is the stretch row of the bare drift, measured over the whole output range with CASP 2.5 V below VSS: 24.7 %, 19.9 % and 29.7 % at typical, slow_hot and fast_cold, with xout within 4.1 mV of OUT at every corner and supply case. The mirror's output bench keeps fg_out's couplings of the cascoded programming point in this sweep, where the bias cell's output benches take them again at the bare point, so these figures overstate the bare drift. Over the partial range that the first sweep passed it had read 16.9 %. Both misses stand in `signoff/pending` with their figures.

`make crossings SPEC=specs/fg_mirror_p.yaml` ran the transfer, output, coupling and sequence benches at the same ten crossings at commit 335d5b4, and every binding row was met in every case (`doc/fg_mirror_p_crossings.rst`). The slope stayed within 0.969 to 0.997, the gain within 0.992 to 0.999, the least cin_ratio was 0.688 and the largest model error 1.74 %, both at cap_low_ff_cold, and the sequence ratio stayed within 0.992 to 0.999. The stretch row of the bare drift was missed at nine of the ten crossings, from 20.1 % (ss_hot_3v0) to 31.3 % (cap_low_ff_cold), and met only at cap_high_ss_hot (18.9 %), with the same couplings of the cascoded point. `make mc SPEC=specs/fg_mirror_p.yaml` gave sigma/mean of 6.33 % over 500 samples of the extracted netlist at commit 9aec4c1 (`doc/fg_mirror_p_mc.rst`).

## 9 Views

Each view below is written from the cell's netlist, its layout and `specs/fg_bias_cell.views.yaml`, which gives every port's direction and use, the names of the devices and the datasheet's words on the operating conditions (`conditions`, optional). The port order is always that of the `.subckt` in the netlist. No view code holds anything of the bias cell, so a mirror gets its views from the same modules and its own views file.

| View | Lies in | Built by | Written by |
|---|---|---|---|
| Netlist | `cells/fg_bias_cell.spice` | `make` | `kobfgsizer.netlist`, from the specification |
| LEF abstract | `cells/fg_bias_cell.lef` | `make` | `kobfgsizer.lef`: Magic reads the GDS, makes each port label a pin in netlist order with its class and use, fills every gap in met1 to met5 with obstruction and runs `lef write`, so every other shape is an obstruction too |
| xschem symbol | `cells/fg_bias_cell.sym` | `make` | `kobfgsizer.symbol`, one pin a port in netlist order, inputs left, outputs right, VDD on top and VSS below |
| Symbol testbench | `cells/fg_bias_cell_tb.sch` | kept as source | the source cell at one point of transfer_p |
| Datasheet | `doc/fg_bias_cell.rst` with `doc/fg_bias_cell_*.png` | `make datasheet` | `kobfgsizer.datasheet`, from one `signoff run` |
| Verilog-A current map | `cells/fg_bias_cell.va` with its cards in `cells/fg_bias_cell_map.lib` | `make` compiles it into `build/cells/fg_bias_cell.osdi`; `make veriloga` fits the cards | `kobfgsizer.veriloga`, from the benches of the extracted cell |

`make` builds the netlist, LEF and symbol into `build/`, and `make views` copies them into `cells/`. Signoff's `[[rebuilt]]` check holds each committed view equal to the one just built, and its lef check judges the committed LEF (size, pins on their own nets, every piece of metal under a pin or an obstruction). Magic's own cell extent leaves out the hvi that GDS output grows around the thick-oxide tap, so the abstract's size is set to the GDS bounding box, 21.27 x 15.62 um, whose 332.24 um2 the area row holds. The layout is drawn with the lower left of that box at the origin, so the abstract's ORIGIN is 0 0.

Every layer from met1 to met5 is obstructed over the whole box, except where a pin's own shape lies, so that no chip route can cross an FG, its met1 bus or the met4 strap to the MiM top plate. Note that no pin's metal reaches the edge of the box and met1 to met5 are obstructed everywhere outside the pins, so an automatic router finds no path into any pin of either block. Each pin takes the LEF use that its port's `use` gives in the views file, and a port without one takes power for a supply, ground for the ground and analog for every other direction. RUN and RUN_B of the mirror are signal pins.

`make lef` reads the abstract it has written back with Magic's `lef read` in a fresh run and fails unless the macro's box starts at the origin, every pin lies inside the box and covers its port's label in the GDS, and met1 to met5 are covered by obstruction and pins. A gap in the cover over an FG is named with the FG, whose outline is traced from its label through the GDS as the layout check traces it. `tests/test_lef.py` holds the abstract to the GDS box and fails a port without a label. It and `tests/test_mirror_layout.py` read back both committed abstracts, and the read-back fails a copy with a met2 hole over the FG's met1 bus (`tests/cases/lef/fg_bias_cell_met2_hole.lef`), a pin moved off its label, a pin just past the box, a nonzero ORIGIN, a mirror RUN_B of analog use, a garbled or missing LEF and a run without Magic. In the clean-clone CI of commit f9a4628, signoff's lef and rebuilt checks passed on both obstructed abstracts, and both blocks' runs ended in `SIGNOFF PASS`.

xschem netlists the testbench in batch in `tests/test_symbol.py`, which compares the nets of the netlisted instance with the `.subckt` port by port and runs the netlist once in ngspice at tt. The testbench forces every port (PROG_D at 2.9 V, CASP at 2.1 V, the outputs at 1.65 V) and drives the FG at its hierarchical node, and the test holds its gain at 10 nA of programmer current inside row 1's window of 0.8 to 1.25. A copy of the symbol with OUTP and OUTN swapped (`tests/cases/symbol`) fails the port comparison.

`doc/fg_bias_cell.rst` was written by `make datasheet` from the whole sign-off run of commit 335d5b4, which ended in `SIGNOFF PASS` with the lef check and the three `[[rebuilt]]` views passing. Its figures are those of section 8 and its plots come from the same run. The two sentences of its section 4 on where a programmed cell keeps its current were written into it afterwards without a new run, in the words that the generator now takes from the views file's `conditions`, and `tests/test_datasheet.py` holds each committed datasheet to its views file's words. The datasheet takes every row's values from `spec/values.csv` of its run and picks the worst value as signoff does, nearest a limit in the row's unit. It stops if its status, worst value or corner differs from signoff's `spec/table.md`, if a row of the configuration has no value, or if a file of the run is missing or garbled. The margin is given against the window of a two-sided row and against the limit of a one-sided one. The plots come from the bench data of the same run: the transfer curves from transfer_p and transfer_n, the output sweeps from output_p and output_n, the histograms from the mismatch samples and the layout picture from the GDS, rendered by KLayout with the kit's layer properties.

The mirror's views come from the same modules and `specs/fg_mirror_p.views.yaml`: `cells/fg_mirror_p.spice`, `cells/fg_mirror_p.lef` (the GDS box, 25.95 x 21.03 um), `cells/fg_mirror_p.sym`, the datasheet `doc/fg_mirror_p.rst` with its plots (written by `make datasheet SPEC=specs/fg_mirror_p.yaml` from the whole sign-off run of commit 335d5b4, which ended in `SIGNOFF PASS`), and the current map `cells/fg_mirror_p.va` with `cells/fg_mirror_p_map.lib`. Signoff's `[[rebuilt]]` check holds the first three as it does the bias cell's.

### 9.1 Verilog-A current map

The map is a compact model of the signed-off cell for system simulation. It has the cell's ports in the cell's order, and only VDD, VSS, OUTP and OUTN carry current. Each instance takes the programmer current that was measured (`iprog`) and the cell's mode (`sink=0` for a source cell, `sink=1` for a sink cell), and drives the agent current from VDD into OUTP or from OUTN into VSS. A sink cell's iprog is its programmer read with PROG_S on the output of the V_low buffer of section 3.1, as the benches build it. The current is 10 nA times exp(map + shift). The map is a quintic in ln(iprog / 10 nA), fitted to the transfer bench where the programmer carries 1 nA to 100 nA, and for a sink cell also where its agent carries 1 nA to 100 nA. The shift holds the output voltage's effect: a cubic in the output minus 1.65 V, fitted to the output bench at 100 nA, and a quadratic correction that makes it meet the mode bench's run-mode currents at 2.5 V and 0.8 V exactly at each of its three levels. Outside those ranges the model goes on with its end slope and end values, which are not fitted, and the current falls to zero as the output reaches its rail. The cards come one section a corner:

```
.lib cells/fg_bias_cell_map.lib typical
n1 vdd vss vg vtun progs progd casp casn outp outn fg_bias_cell_va iprog=10n sink=0
```

ngspice needs `osdi build/cells/fg_bias_cell.osdi` in its `.spiceinit` or control block before the netlist is read. The model describes the cell at 3.3 V at each locked corner. It holds neither the supply nor the temperature of a programmed cell, nor mismatch.

`make veriloga` at commit 335d5b4 fitted the cards to the five benches of its sign-off run on the extracted netlist and compared the compiled model with every bench point (`doc/fg_bias_cell_veriloga.rst`). The largest error over each corner and mode is listed below.

| Corner | Source cell, map | Source cell, all points | Sink cell, map | Sink cell, all points |
|---|---|---|---|---|
| typical | 0.025 % | 0.060 % (output bench, 2.5 V) | 0.026 % | 0.030 % (output bench, 0.92 V) |
| slow_hot | 0.016 % | 0.095 % (mode bench, 1 nA, 2.5 V) | 0.030 % | 0.034 % (output bench, 0.95 V) |
| fast_cold | 0.031 % | 0.073 % (output bench, 2.5 V) | 0.059 % | 0.067 % (output bench, 0.93 V) |

The run-mode correction was fitted before to mode readings of decks whose FG drained (finding V2), and the model then missed the output bench by up to 0.195 % at fast_cold.

The model is held to 1 % at every point. `make model-check`, the last step of `make test`, compares the committed model, as `make` compiled it, with the extracted cell of the sign-off run just made, at the three corners and every bench point, and fails above 1 %. The same step runs `tests/cases/veriloga/sink_fed_source.lib`, whose sink cards are the source cards, and fails unless that model misses (on the bench data of that `make veriloga` run its sink errors were 98.6 % to 20,209 %, largest at fast_cold). The case holds the committed cards with every sink card set to its source card, so it is written again with each refit. `tests/test_veriloga.py` holds the compiled model to its own equations (a second implementation in Python, to 1e-6), checks the fitted map at 10 nA against the schematic's transfer benches at each corner and mode, and fails the swapped cards there too. The schematic is not the reference of the fit: at slow_hot its sink agent carries 6 % less than the extracted one where it is near 1 nA, because the schematic gives the devices no junction areas and so no junction leakage. With the extracted areas added to its devices, the schematic's transfer_n at slow_hot gave the extracted current to five digits at that point.

The mirror's map (`fg_mirror_p_map`, the mirror's ports in its order) draws the input current from VDD into IN through a diode fitted to the transfer bench's CG voltage, and sources 10 nA times exp(map + shift) into OUT, where the map is a quintic in ln(I_in / 10 nA) at OUT 1.65 V and the shift a cubic in the OUT voltage from the output bench. It holds the mirror as programmed, both charges set for 10 nA at 3.3 V. The cards were fitted from the sign-off run of commit 335d5b4 by the same code (`make veriloga SPEC=specs/fg_mirror_p.yaml`, `doc/fg_mirror_p_veriloga.rst`), and came out as those fitted at commit 9aec4c1, because none of the mirror's fitted benches floats. The largest errors were 0.004 % on the map, 0.004 % on the output and 0.072 % on the input branch, at 99.5 nA. `make model-check` holds it to 1 % at every point as well, and runs `tests/cases/veriloga/fg_mirror_p_gain_2.lib` (the map raised by ln 2), which must miss.

## 10 Programming model

Injection and erase are described only by a stated behavioural model, and no row of the specification depends on it. `cells/fg_inject_erase.va` is a Verilog-A element on the FG that contributes currents alone: hot-electron injection out of the FG, proportional to the programmer's drain current and rising with its source-to-drain voltage, and Fowler-Nordheim tunnelling into the FG from VTUN across the tunnelling device's 11.75 nm oxide. The charge lives on the FG's own capacitors in a floating .tran. `doc/programming.rst` states the equations, every value and its origin, what is not modelled, and the programming voltages against the 5 V devices' ratings. The injection efficiency (1e-7 at 5.0 V, ten times that at 6.0 V) is the project's own assumption and not a measured figure.

`make programming` ran the study at commit 242d52d (`doc/fg_bias_cell_programming.rst`). A VTUN pulse of 13.41 V for 1 s erased a source cell from 30.03 nA to 0.549 nA. Eight injection pulses with VINJ at 5.5 V, each in the safe order of the bias column and with VG raised by 2.95 V so that the programmer's gate follows its source, then set it to 9.917 nA, 0.83 % below the 10 nA target, without passing it. Each pulse width comes from the rate that the last pulse gave, so the loop does not read the model's efficiency. In a second run with two cells, the same erase pulse moved the FG on the pulsed VTUN by 203.4 mV and the other FG by 4.0 uV, which is the drift of the deck's 1e18 ohm rshunt over the run. The erase is above the ratings that the kit's device names give: 11.07 V across the tunnelling device's 5 V gate oxide and 13.41 V from the VTUN well to the substrate, against the 10.5 V drain rating. The model gives 12.64 V for a 10 s erase and 15.32 V for 10 ms, so no erase width brings it within them. The .tran runs in segments, one a pulse, each handing its FG voltage to the next at the measurement bias, and the study fails if the current moves by more than 0.1 % across a hand-off. `tests/test_programming.py` holds the loop to converge at tt and the unpulsed FG to 100 uV, and checks the element's injection and tunnelling currents in ngspice against its equations worked by hand at one bias point each.

## 11 Status

DRC, LVS, extraction, the LEF abstract, rows 1 to 6 (every stretch row included, the bare drift measured over the whole output range), the own supply, headroom and run-mode rows and five planted faults pass on the adopted sizes, and the run ends in `SIGNOFF PASS` for the bias cell. Both layout checks pass on it, and every hand figure lies within its tolerance of the simulation. The sizing search, its area model and its re-simulation are built, and so are the LEF, symbol, datasheet and Verilog-A views and the behavioural programming model.

The cascoded pFET mirror passes DRC, LVS, extraction, its LEF abstract and rebuilt views, every binding row with its own headroom, sequence and supply rows, and its planted fault, and its run ends in `SIGNOFF PASS`. Its two stretch rows, the area and the bare drift over the whole output range, are missed and listed in `signoff/pending` with their figures. Both layout checks pass on it. The nFET mirror, the bias column and the SG13G2 port are not built yet and stand in `signoff/pending`, with the nFET mirror's Monte Carlo and crossing studies.
