.. =====================================================================
.. design_review.rst    Design review findings, fixes and coverage
.. =====================================================================

========================
kobfgsizer design review
========================

kobfgsizer sizes and draws an indirectly programmed floating-gate (FG) bias
cell on SKY130, in which one programmer pFET and two cascoded agents share one
FG, and two FG current mirrors built from the same parts. The kobfgsizer
architecture was reviewed once before any design work. The reviewers had no
part in it and received only the product request and the architecture. They
worked concrete cases through both at the worst corners, with real loads and
parasitics, and recomputed the budgets. Every finding was shown with a failing
case, the architecture was then fixed, and no limit of the specification was
eased.

1  Findings
===========

The fixes below are part of the kobfgsizer architecture, and the sections
given are those of that document. The cell's netlist, layout, sign-off
configuration and benches (transfer_p, transfer_n, output_p, output_n,
coupling, mismatch and mode) now exist. Figures marked "sign-off" come from
``signoff run signoff/fg_bias_cell.toml`` on the extracted netlist at typical,
slow_hot and fast_cold with 40 mismatch samples. Figures marked "pytest" come
from ``tests/test_review.py``, which runs the benches on the schematic with
the PDK's own corner sections.

Findings that share one root (L1 and O1, B1 with L2 and O2, B4 and O3) keep
their own rows, and a shared fix is written as such. The findings are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 28 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - Programmer 6/6, pFET agent 6/6, nFET agent 4/4, Cin 200 fF. A floating .tran starts at the transfer_n point (PROG_S 1.5 V, PROG_D 0 V, V_FG 0.63 V, 7.8 nA) and PROG_S and PROG_D are ramped to 3.3 V. V_FG rises 371 mV and the sink current becomes 1.6 uA (205x at tt, 2,500x at ff/-40, 12x at ss/125), because the programmer's gate capacitance goes from 41 fF to 102 fF once inverted. A source cell loses 16 % to 20 % when PROG_D goes from V_meas to VDD.
     - In place as the design's port rule (kobfgsizer architecture, section 1.2). Run mode keeps PROG_S and PROG_D at their measurement values.
     - Mode bench (pytest, schematic): run_over_measured 0.997 to 1.005 at the three corners with the outputs stepped to 2.5 V and 0.8 V. Stepping PROG_S to VDD after measuring a sink cell breaks it, as the pytest requires. On the extracted netlist the own rows run_over_measured and run_over_measured_low hold 0.8 to 1.25 at the three corners and at 3.0 V (sign-off, 0.9957 to 1.0053), and ``make crossings`` gave 0.9957 to 1.0056 at ten crossings.
   * - B2
     - medium
     - At 10 nA of sink current the programmer carries 2.4 nA, where n.UT is 41.5 mV rather than the 53 mV to 57 mV average. A 40-seed Monte Carlo gave ratio_n of 10.9 % (2x2 agent), 8.2 % (3x3) and 7.0 % (4x4), so the screen would let the area search pick the edge.
     - n is taken from an .op at the real current, the screen passes only below 7 %, the nFET agent has at least 16 um2 of gate, and each passing trial is confirmed with the 40 CI seeds (sections 5 and 10). The search (``kobfgsizer.search``) screens at 6.2 % with n from the hand analysis's .op at each trial's real currents, confirms each passing trial that would become the best with the 40 CI seeds on its schematic, and adopts a winner only after a 500-sample Monte Carlo of its extracted netlist gives at most 6.5 %. The adopted nFET agent is 3.5/9.25 um (32 um2).
     - Mismatch bench (sign-off of the adopted sizes, commit 5fd56a4, 40 samples): pfet_ratio_sigma 7.0 % and nfet_ratio_sigma 5.5 %. ``make mc`` (500 samples, same layout) gave 6.10 % and 5.55 %. The V_low replica and buffer of the bench are built from 16 separate devices a side so that their own mismatch stays small. With the replica the sink cell's programmer carries 9.9 nA at 10 nA of sink current (n U_T 52 mV at typical), so the review's 2.4 nA case no longer arises. The Pelgrom estimate of ``kobfgsizer.hand`` (n from an .op at the real current, PROG_S spread of the replica and buffer included) gave 9.43 %, 7.23 % and 6.27 % against 8.79 %, 6.90 % and 6.11 % from the 40 CI seeds at 2x2, 3x3 and 4x4 um against the adopted programmer (``make hand`` at commit 98759fd, and pytest, schematic), all within the 10 % that the test requires. The search's winner read 6.07 % and 5.57 % by Pelgrom, 7.26 % and 5.52 % with the 40 seeds on its schematic, and 6.10 % and 5.55 % over 500 samples of its extracted netlist (``doc/fg_bias_cell_search.rst``).
   * - B3
     - medium
     - A mirror's ratio holds two agent/programmer pairs. Four 6x6 pFETs gave 8.72 % and four 8x8 gave 6.51 %. The nFET mirror gave 8.71 % with 4x4 agents and 7.33 % with 6x6 agents.
     - Each pair is sized for about 4.6 %, each mirror has its own area budget, and the pFET mirror's programmers share the VDD well (section 8). The mirrors are not sized yet.
     - Each mirror's 40-seed mismatch bench at its chosen sizes, and ``make mc`` with 500 runs. Not built yet.
   * - B4
     - medium
     - Row 3 allows only about 0.2 fF from an output to the FG. With C_T at 340 fF and OUTP swept 0.8 V to 2.5 V at 143 nA, the drift is 0.14 % with no added coupling, but 2.32 % (tt) and 2.79 % (ff/-40) with 0.3 fF from OUTP to the FG. That is about 3 um of met1 under a met3 plate, and the FG was on the bottom plate over the devices.
     - The FG is on the top plate of cap_mim_m3_1, so the driven VG bottom plate under it shields the FG. This is in the layout and netlist. No output or drain route may run under FG metal, and the search carries output-to-FG capacitance as a coupling term of its own (sections 1 and 1.4). The search's netlist holds C(OUTP, fg) of 0.023 fF, C(OUTN, fg) of 0.012 fF and 16.1 fF from fg to VSS, the largest that Magic's extraction of the 51 layouts of ``make area`` gave.
     - output_p and output_n (sign-off of the adopted sizes): drift at most 0.27 % and 0.34 % over the three corners and the supply rows. The extracted coupling from OUTP and OUTN to the FG is below 0.004 fF (out_fg_ratio at most 5.4e-6). The pytest case with 0.3 fF from OUTP gave 1.81 % at fast_cold on the first hand sizes, a listed miss then. On the adopted sizes it gives 2.06 % and fails row 3, as the review asks.
   * - L1
     - high
     - With PROG_S at 1.5 V, tt gives slopes of -0.86 to -0.97, but ss/125 reaches -2.52 (programmer above threshold at 1.13 uA) and ff/-40 reaches -2.87 (programmer at 0.62 pA, under the 1.5 pA of gmin). ss passes only below about 1.43 V and ff only above about 1.55 V. The crossings are worse (-67 at ss/-40, -3.7 at ff/125).
     - V_low comes from a replica, a diode-connected nFET under a diode-connected pFET fed with the crossover current, so that it tracks process and temperature (section 1.3). The YAML specification gives the crossover current (10 nA) rather than a fixed V_low.
     - transfer_n with the buffered replica (sign-off of the adopted sizes): local slopes -0.748 to -1.206 at the three corners. In the pytest a fixed V_low of 1.5 V starves the programmer under 100 pA at fast_cold, so the bench fails. At slow_hot the same V_low gave -2.52 on the first hand sizes but gives -1.91 on the adopted sizes, a listed miss. ``make crossings`` met row 2 at ten crossings, the value nearest its limit being -0.746.
   * - L2
     - high
     - Going from nFET measurement to run mode moved the FG by 238 mV (58x at tt, 41x at ss/125, 80x at ff/-40). The driven model with fixed C_i misjudges the shift by about 120 mV, which the 0.1 V VG agreement check cannot see. Raising PROG_D before PROG_S forward-biases the programmer's drain junction (12 mA).
     - As B1. PROG_S also rises before PROG_D, and PROG_D falls before PROG_S (sections 1.2 and 1.3).
     - Mode bench at 1, 10 and 100 nA, three corners and both modes (pytest, as B1). ``make model-check`` compares the Verilog-A current map with the mode bench's run-mode currents, and with the transfer and output benches, of the extracted cell at the three corners after each sign-off run, and fails above 1 %. The largest error was 0.195 % in the ``make veriloga`` run of commit ad82e57.
   * - L3
     - medium
     - Under the cin_top_plate_open fault a B source naming an unlabelled xdut.xp stops ngspice on a singular matrix (exit 1). With xp labelled, the opened plate is a capacitor-only node, gmin and source stepping fail, and the .tran starts with the FG at 3.235 V instead of 2.37 V, yet ngspice exits 0. A cin_ratio read from the MiM device's value would not see the fault.
     - The fg, xp and xn labels are placed in the top cell of the layout. The floating decks set ``.option rshunt=1e12`` (1e18 with gmin at 1e-15 since finding V2), cin_ratio is the .tran FG step over the VG step, and the bench fails if v(fg) at t = 0 is more than 1 mV off its .ic or the log reports a singular matrix (sections 4 and 6).
     - Coupling bench with rshunt and the 1 mV start check. Under cin_top_plate_open it printed cin_ratio 0.016 to 0.019 and failed spec:cin_ratio (sign-off faults). A pytest runs the bench on a netlist without xp and requires a non-zero exit.
   * - L4
     - low
     - Row 4 was held only at nominal MiM. A 12.5 um Cin gives cin_ratio of 0.523 to 0.535 at the three corners, but the PDK's cap-low section (12 % less) gives 0.487 to 0.502.
     - The search requires cin_ratio of at least 0.535 at nominal MiM, and the crossing study runs cap-low (sections 4 and 7). Both are in place.
     - Coupling bench in ``make crossings`` of the adopted sizes: cin_ratio 0.626 at cap low with ff, -40 C and 0.705 at cap high with ss, 125 C. At nominal MiM sign-off gave 0.654 to 0.699, and the search held every trial at 0.535 or more.
   * - O1
     - high
     - Same fault as L1, found on its own. Six size pairings with V_low swept from 1.00 V to 2.00 V in 50 mV steps, and none passes all three corners. With gmin at 1e-15 a window of 1.35 V to 1.40 V passes, but the programmer then carries 20 fA to 50 fA at ff/-40. A replica V_low (1.49 V, 1.33 V and 1.59 V at tt, ss and ff) gave slopes of -0.96 to -0.83 with the programmer at 9 pA or more.
     - As L1.
     - As L1.
   * - O2
     - high
     - Same root as B1 and L2. The source cell's gain depends on V_meas. With PROG_D at VSS the gain at 10 nA is 0.815 (tt), 0.856 (ss) and 0.773 (ff, which fails row 1). With V_meas at 2.9 V, near XP, it is 1.00 to 1.01.
     - As B1, with V_meas placed near XP (sections 1 and 1.2).
     - transfer_p gain (sign-off) 0.999 to 1.013 at the three corners with V_meas at 2.9 V, and the mode bench as B1.
   * - O3
     - medium
     - Same fault as B4. At 100 nA gm/I is 16.6 /V to 22.9 /V, so C(OUT, FG)/C_T may be at most 5.1e-4 (0.23 fF at a C_T of 440 fF, about 2.3 um of met2 or 4 um of met1 under the plate). 0.25 fF from OUTN to the FG gives 2.2 % at ff/-40 with the cascode in place.
     - As B4.
     - The pytest that adds 0.25 fF from OUTN to the FG gave 1.65 % at fast_cold on the adopted sizes and does not fail row 3 with C_T near 600 fF. It stays as a listed miss. The coupling bench prints C(OUTP, FG)/C_T and C(OUTN, FG)/C_T (out_fg_ratio), at most 5.4e-6 on the extracted netlist of the adopted sizes (sign-off). No row or test holds it under 5e-4 yet, because sign-off goals read only row figures. The search carries both couplings in its netlist (B4).
   * - O4
     - low
     - The budgets assumed 1 s an ngspice run, but loading the PDK's models alone costs about 9.5 s (9.0 s to 9.7 s for a deck with one resistor and the tt section). The 300-trial search would take about 53 minutes a cell, and CI about 40 minutes rather than 28.
     - Batch decks loop over trials with alterparam and reset, so the models load once per batch and corner, and the budgets are reset from measured times (sections 5 and 10). The search's decks do this with one reset a trial (about 1.3 s, since a reset parses the models again) and 1 mV sweep steps.
     - Loading the models through the combined corner files took 0.84 s here at the first landing, one transfer_p bench about 4 s and one mismatch sample 1.3 s. A whole sign-off run took 43 s on 8 cores. On this machine's later runs a bench deck with the tt section took 7 s to 8 s to load, and one trial of the search's batch deck about 11 s a corner (about 1.3 s of it its reset), so the 300-trial search took 33 minutes on 8 cores (``doc/fg_bias_cell_search.rst``). Section 10 is not recomputed yet.

2  Second review
================

A second reading of the plan and the specification gave three more cases
(R1 to R3). The review of the supply-range change, which made the cascode
biases from replicas and added the low-supply rows, gave S1 to S3 and a
budget finding. They are listed in the table below with the simulation or
test that covers each. R2 and S3 belong to the mirrors, and the cascoded pFET
mirror (fg_mirror_p) covers them; the nFET mirror is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 28 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - At VDD = 3.0 V and -40 C on ss transistors, a fixed CASP of 1.8 V puts XP so close to VDD that the pFET agent leaves saturation. transfer_p on the extracted cell at that crossing gave a worst local slope of 0.47, which fails row 1, and output_p found no operating point there. Every locked row runs at 3.3 V, so sign-off could not see it.
     - Fixed. CASP comes from a 3/3 um pFET diode at VDD fed with 2 uA, twenty times the largest agent current, and CASN from a 2/2 um nFET diode at VSS fed with 2 uA. The YAML specification gives these currents and sizes rather than voltages (kobfgsizer architecture, section 1.4).
     - pytest on the schematic at ss, -40 C, 3.0 V: transfer_p fails row 1 with CASP at 1.8 V and PROG_D at 2.9 V, and meets it with the replicas. Own rows at 3.0 V and 3.6 V and at -40 C with 3.0 V on the extracted netlist (sign-off), and ``make crossings``.
   * - R2
     - medium
     - A mirror's control-gate net has no driver while its T-gate is open, so switch leakage moves it and both floating gates with it between the two programmer measurements.
     - Fixed in the pFET mirror. The control-gate net is the port CG, and two switches (XHCN, XHCP) hold it at VMID (1.65 V) while RUN is low and the T-gate is open, so both programmers are measured at one control-gate voltage. The nFET mirror is not built yet and stays under fg_mirror_n in the pending list.
     - The sequence bench of fg_mirror_p: both charges set with CG and IN held, then the T-gate closes, CG and IN are released and 10 nA comes in; the own row sequence_ratio and its supply and cold, low-supply copies hold the run ratio over the measured one to 0.8 to 1.25 (sign-off). A pytest that ties the CG holds off is a listed miss: the ratio stays within 0.02 % of the held case at tt, ss and ff, because the bench measures both programmers at one instant and the models' off switches leak too little in its 20 us to move CG.
   * - R3
     - high
     - The replica fed with 10 nA cannot supply the programmer of a sink cell, which carries far more than the replica's 10 nA when the agent is near 1 nA. With PROG_S on the replica node, transfer_n at fast_cold gave a worst local slope of -6.4 and a programmer that levels off at 7.5 nA.
     - Fixed in the benches. A transistor-level unity buffer (pFET pair, nFET mirror load, 4 uA tail) drives PROG_S from the replica, and the port table states the PROG_S load.
     - transfer_n in sign-off, -0.877 to -1.194 at the three corners with the buffer.

   * - S1
     - high
     - V_meas taken from the CASP replica node. In the review's case, a 0.42/3 um pFET diode fed with 100 nA, the programmer's current starves the diode, CASP rises, XP goes to VDD and row 1 falls below 0.9 at 31 nA to 33 nA. The CASP node also sits 1.0 V to 1.2 V below XP.
     - Fixed. PROG_D of a source cell comes from ten 3/3 um pFET followers with their gates on CASP, biased with 1 uA from VDD, ten times the largest programmer current, so V_meas sits at the level of XP. The CASP node drives only gates. The specification reader refuses a follower current under 1 uA.
     - The pytest that ties PROG_D to the CASP node does not fail row 1 with the 2 uA replica (gain 0.968 at tt, 0.972 at ss and 1.006 at ff, -40 C, 3.0 V, on the adopted sizes), because the programmer's current is at most 5 % of the replica's. It stays as a listed miss. transfer_p with the follower meets row 1 at every supply row (sign-off).
   * - S2
     - medium
     - A width-ratio replica cannot reach 4 U_T of headroom. The kit's 0.42 um minimum width limits the ratio to about 7 for the 3 um pFET cascode, which leaves XP 50 mV to 82 mV below VDD and gives pfet_drift of 2.25 % at tt and 2.95 % at ff/-40.
     - Fixed. The headroom comes from a current ratio of 20 at equal size. output_p and output_n print the headroom of XP to VDD and to OUTP, and of XN to VSS and to OUTN, at both ends of the output sweep in units of kT/q, and own rows hold each at 4 U_T or more at every corner and supply row.
     - Own rows pfet_headroom and nfet_headroom with their supply and cold, low-supply copies (sign-off). A pytest sets the CASP replica to 0.55 uA, which leaves XP 3.96 U_T below VDD at ff, -40 C, 3.0 V and must fail the headroom, and 0.58 uA (4.13 U_T), which must not. The hand analysis (``make hand`` and pytest, EKV interpolation from each replica's gm/I) gives at least 6.49 U_T for XP and 4.45 U_T for XN over 21 process, temperature and supply cases, 15 % to 21 % under the bench at typical.
   * - S3
     - medium
     - The mirror's input node rails while the T-gate is open. With CG held but IN left between the input current source and the input agent, IN and the agent's drain go to VDD whenever the two currents differ, and the return moves the input FG through the agent's drain coupling.
     - Fixed in the pFET mirror. Two switches (XHIN, XHIP) hold IN at VMID on the other side of the T-gate while it is open, and the sequence bench runs with no input and with 100 nA in while the charges are set.
     - pytest on the schematic: with the IN holds tied off and no input, the run ratio reads 0.866 (tt), 0.861 (ss) and 0.875 (ff) of the measured one on the adopted sizes, against 1.0000 to 1.0002 with the holds; with 100 nA in the node goes low, the cascode keeps xin, and the ratio reads 1.0003 to 1.0005. The pytest holds the unheld case under 0.9 and the held case within 1 %; against the sequence row's 0.8 to 1.25 window the unheld case is a listed miss.
   * - Budget
     - low
     - The CI budget still counted six benches at three corners. With the supply rows, three blocks at the budget's 12 s a run come to about 58 minutes.
     - The benches share one run per corner and supply case across rows, since signoff runs each bench once for each case. The whole .ci/run time is measured at every landing that adds a block.
     - The closing note of each landing gives the .ci/run time on a clean clone.

The replicas' own mismatch was checked by moving each replica output by 12 mV, three sigma of one replica device from the kit's threshold mismatch (12 mV um for the 5 V pFET, 8.2 mV um for the 5 V nFET). On the schematic at typical this moved ratio_p by -0.09 % (CASP) and +0.14 % (V_meas), and ratio_n by -0.12 % (CASN), against the cell's own sigma of about 5 %. A pytest holds each under 0.5 %.

3  Held-out runs on the landed blocks
====================================

Runs on the signed-off bias cell and pFET mirror that their sign-off does not
make found faults in what two benches measure, in the abstracts, in the
package's imports, in the pending list and in the documents. They are listed
in the table below. Finding V6 (the current maps over supply) is taken up with
the work that it names and is not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 28 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - The sweep without the cascode closed the cascode with its gate at the rail. A pFET cascode closed that way does not pass an output below about 1.43 V, so in output_p at typical XP stayed at 1.433 V to 1.437 V while OUTP went from 0.8 V to 1.4 V. The nFET side stopped near 1.95 V and the mirror's xout at 1.438 V. The stretch rows of the bare drift were reported met over about 1.43 V to 2.5 V only (9.6 %, 8.6 % and 10.9 % for the pFET agent, 5.3 %, 4.4 % and 6.4 % for the nFET agent and 16.9 % for the mirror at typical, slow_hot and fast_cold).
     - Fixed. The bare sweep drives the cascode gate 2.5 V past its own rail (CASP at -2.5 V, CASN at VDD + 2.5 V), a bias of the bench alone that keeps the gate within 5.5 V of the channel at both ends of the sweep. The bench fails unless the agent's drain is within 10 mV of the output at every point, and prints the largest gap (kobfgsizer architecture, section 4).
     - Sign-off of both blocks at commit 335d5b4: the drain stayed within 1.5 mV (bias cell) and 4.1 mV (mirror) of the output at every corner and supply case. Over the whole range the bias cell's bare drift is 15.44 %, 12.44 % and 18.75 % (pFET) and 7.72 %, 5.99 % and 9.86 % (nFET) at typical, slow_hot and fast_cold, and its stretch rows are met. The mirror's is 24.74 %, 19.88 % and 29.67 %, so its stretch row is missed and listed with that figure. The mirror's figures keep fg_out's couplings of the cascoded point and overstate the bare drift. pytest: the gate at its rail fails the drain check for output_p, output_n and the mirror's output, and the gate past it passes, on the schematic at typical.
   * - V2
     - medium
     - The coupling and mode benches floated the FG with ``.option rshunt=1e12``. A source cell's FG near 2.3 V fell about 38 uV every 10 us, its current moved 0.08 % to 0.1 % between readings, and the mode bench's reading depended on the order of the output steps. The current map's run-mode correction was fitted to those readings.
     - Fixed. Every floating deck (coupling, mode, the mirror's coupling and sequence) sets rshunt to 1e18 ohm and gmin to 1e-15, and the coupling bench keeps its 1 mV start check, so the cin_top_plate_open fault still fails as a figure. Both current maps were fitted again from a sign-off run with the new decks.
     - The mode bench on the extracted bias cell with the outputs stepped 1.65 V, 2.5 V, 0.8 V and in the other order: the two orders differed by up to 0.085 % (typical), 0.069 % (slow_hot) and 0.103 % (fast_cold) with the first decks, and by at most 0.001 %, the printed resolution, with the new ones. pytest on the schematic at typical holds the two orders within 0.01 % and requires the first decks to miss it (0.090 %). Sign-off: cin_top_plate_open printed cin_ratio 0.0176 to 0.0205 and failed spec:cin_ratio. ``make model-check`` holds both refitted maps to 1 %.
   * - V3
     - medium
     - The bias cell's abstract left met2 open over the FG's met1 bus and met5 over the met4 strap to the MiM top plate, so a chip route could cross an FG. Its ORIGIN was 1.525 1.525 because the layout's box began at (-1.525, -1.525) um, and Magic's ``lef read`` placed the macro 1.525 um down and left of its box.
     - Fixed. The layout is drawn once, its GDS box measured and drawn again moved by its own corner, so the box starts at the origin and the abstract's ORIGIN is 0 0. The LEF writer fills every gap in met1 to met5 with Magic's obstruction types, so pins and obstruction cover the whole box on each of those layers. Each pin takes its port's LEF use from the views file, and RUN and RUN_B of the mirror are signal pins. Note that no pin reaches the box's edge, so an automatic router reaches no pin of either block until pins are brought out to the edge.
     - ``make lef`` and pytest read each committed LEF back with Magic's ``lef read`` and find the box at the origin, every pin inside it and on its GDS label, and met1 to met5 covered. A copy with a met2 hole over the FG's met1 bus fails, naming met2 and the FG, and so do a pin off its label, a pin 0.005 um past the box, a nonzero ORIGIN and a garbled or missing LEF. Sign-off of both blocks in the clean-clone CI of commit f9a4628: lef and rebuilt passed, and both runs ended in SIGNOFF PASS.
   * - V4
     - medium
     - The package's modules imported each other in a circle of 12: bench, netlist, layout, area, hand, space, spec, montecarlo and variant imported the block descriptions, or were imported by them while importing them back, and a first import of montecarlo failed on it.
     - Fixed. The descriptions use bench, hand, layout, netlist and spec, which never import them. The command lines resolve a block's name to its description and pass it down, the bench command runs as ``python -m kobfgsizer bench``, the bias cell's hand analysis moved into its description with its report in ``kobfgsizer.handcalc``, and the drawn area of a trial moved from the mirror's description into ``kobfgsizer.area``.
     - pytest reads the imports of every module under ``src/``, those inside functions included, and finds no circle, and none of the modules that the descriptions use imports them. Planted trees in ``tests/cases/imports/`` must fail: a circle closed by an import inside a function, and one closed through a subpackage's ``__init__``. A garbled module, a relative import past the top package and a folder with no ``__init__.py`` fail too.
   * - V5
     - low
     - A missed stretch row was on no list. signoff prints the pFET mirror's area stretch row (545.7 um2 against 400 um2) as a note and refuses a pending row under which nothing fails.
     - Fixed. A missed stretch row stands in signoff/pending as kobfgsizer:stretch:BLOCK_ROW with its figure, as the locked list requires.
     - ``signoff lock`` with the rows kobfgsizer:stretch:fg_mirror_p_area (545.7 um2) and kobfgsizer:stretch:fg_mirror_p_drift_bare (29.67 % at fast_cold). The bias cell's bare-drift row left the list once V1 measured it over the whole range.
   * - V7
     - low
     - Documents held a programmed bias cell's current over supply and temperature, implied an ideal V_low buffer, put a sink programmer at 80 nA, and hid the cascoded couplings in the mirror's bare drift.
     - Reworded.
     - pytest checks datasheet conditions.

The review's own runs met every locked row of the pFET mirror at five
crossings outside its sign-off and in a 300-sample Monte Carlo with another
seed, and found the bias cell's current map within 0.117 % and the mirror's
within 0.055 % at currents and outputs that the fit did not use, all at
3.3 V. Those runs were not repeated here.

4  Checked and not changed
==========================

The review also worked the following cases and found that they held, so the
architecture was left as it was for them. The figures are those of the review.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Check
     - Finding of the review
   * - Cascode bias points
     - Held at every corner (XP 2.81 V to 2.98 V, XN 0.19 V to 0.31 V).
   * - Driven against floating FG model
     - Agreed within 0.6 % for a VG step in both modes. The .ac C_T agreed with the .tran step within 0.6 %.
   * - CI time
     - 0.4 s to 0.7 s an ngspice run and 6 s for the PDK's KLayout deck on a small cell. Model loading is not included and is taken up under O4.
   * - Search time
     - Held on recomputation, apart from model loading (O4).
   * - Cell area
     - About 290 um2 for a floorplan with one-sided well taps, from the 2.0 um HV n-well spacing and the 0.76 um diffusion-to-tap rule.
   * - Bare drift
     - 10 % to 14 % at 100 nA, inside the 20 % of the stretch row.
   * - Other planted faults
     - Worked through, and no failing case was shown.

Any later change to the architecture will get the same review before it is
built.
