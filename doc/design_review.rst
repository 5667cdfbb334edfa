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
given are those of that document. At this landing the cell's netlist, its
Magic layout and the sign-off configuration exist, with DRC, LVS and
extraction. Of the fixes, the FG on the MiM top plate and the ``fg``, ``xp``
and ``xn`` labels are in the netlist and layout, and the cell's YAML
specification carries the 5/5 um nFET agent and the 10 nA crossover current.
The specification sizes the programmer and the pFET agent at 6/6 um, the
cascodes at 2/2 um, the tunnelling device at 1/0.5 um and Cin at 14 x 14 um.
No testbench has been built yet, so every bench and test in the last column is
planned, and the pending keys named there stand in the pending list that CI
prints.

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
     - Mode bench, floating .tran from the 10 nA measurement point with every differing port stepped to run, run_over_measured held to 0.8 to 1.25 at three corners and the crossings. A schematic case that steps PROG_S to VDD must fail it. Not built yet.
   * - B2
     - medium
     - At 10 nA of sink current the programmer carries 2.4 nA, where n.UT is 41.5 mV rather than the 53 mV to 57 mV average. A 40-seed Monte Carlo gave ratio_n of 10.9 % (2x2 agent), 8.2 % (3x3) and 7.0 % (4x4), so the screen would let the area search pick the edge.
     - n is taken from an .op at the real current, the screen passes only below 7 %, the nFET agent has at least 16 um2 of gate, and each passing trial is confirmed with the 40 CI seeds (sections 5 and 10). The specification's nFET agent is 5/5 um (25 um2). The screen belongs to the search, which is not built yet.
     - Pelgrom estimate against a 40-seed Monte Carlo at 2x2, 3x3 and 4x4 nFET agents, within 10 %. Not built yet (pending key kobfgsizer:analysis:hand).
   * - B3
     - medium
     - A mirror's ratio holds two agent/programmer pairs. Four 6x6 pFETs gave 8.72 % and four 8x8 gave 6.51 %. The nFET mirror gave 8.71 % with 4x4 agents and 7.33 % with 6x6 agents.
     - Each pair is sized for about 4.6 %, each mirror has its own area budget, and the pFET mirror's programmers share the VDD well (section 8). The mirrors are not sized yet.
     - Each mirror's 40-seed mismatch bench at its chosen sizes, and ``make mc`` with 500 runs. Not built yet.
   * - B4
     - medium
     - Row 3 allows only about 0.2 fF from an output to the FG. With C_T at 340 fF and OUTP swept 0.8 V to 2.5 V at 143 nA, the drift is 0.14 % with no added coupling, but 2.32 % (tt) and 2.79 % (ff/-40) with 0.3 fF from OUTP to the FG. That is about 3 um of met1 under a met3 plate, and the FG was on the bottom plate over the devices.
     - The FG is on the top plate of cap_mim_m3_1, so the driven VG bottom plate under it shields the FG. This is in the layout and netlist. No output or drain route may run under FG metal, and the search carries output-to-FG capacitance as a coupling term of its own (sections 1 and 1.4).
     - output_p and output_n on the extracted netlist at three corners, and a schematic case with 0.3 fF from OUTP to the FG that must fail pfet_drift. Not built yet.
   * - L1
     - high
     - With PROG_S at 1.5 V, tt gives slopes of -0.86 to -0.97, but ss/125 reaches -2.52 (programmer above threshold at 1.13 uA) and ff/-40 reaches -2.87 (programmer at 0.62 pA, under the 1.5 pA of gmin). ss passes only below about 1.43 V and ff only above about 1.55 V. The crossings are worse (-67 at ss/-40, -3.7 at ff/125).
     - V_low comes from a replica, a diode-connected nFET under a diode-connected pFET fed with the crossover current, so that it tracks process and temperature (section 1.3). The YAML specification gives the crossover current (10 nA) rather than a fixed V_low.
     - transfer_n with the replica at three corners and both crossings, slopes of -0.88 to -1.25 expected and the programmer at 100 pA or more. A pytest that shows a fixed V_low of 1.5 V failing at slow_hot. Not built yet.
   * - L2
     - high
     - Going from nFET measurement to run mode moved the FG by 238 mV (58x at tt, 41x at ss/125, 80x at ff/-40). The driven model with fixed C_i misjudges the shift by about 120 mV, which the 0.1 V VG agreement check cannot see. Raising PROG_D before PROG_S forward-biases the programmer's drain junction (12 mA).
     - As B1. PROG_S also rises before PROG_D, and PROG_D falls before PROG_S (sections 1.2 and 1.3).
     - Mode bench at 1, 10 and 100 nA, three corners and both modes, with the Verilog-A model compared against it within its stated error. Not built yet.
   * - L3
     - medium
     - Under the cin_top_plate_open fault a B source naming an unlabelled xdut.xp stops ngspice on a singular matrix (exit 1). With xp labelled, the opened plate is a capacitor-only node, gmin and source stepping fail, and the .tran starts with the FG at 3.235 V instead of 2.37 V, yet ngspice exits 0. A cin_ratio read from the MiM device's value would not see the fault.
     - The fg, xp and xn labels are placed in the top cell of the layout. The floating decks set ``.option rshunt=1e12``, cin_ratio is the .tran FG step over the VG step, and the bench fails if v(fg) at t = 0 is more than 1 mV off its .ic or the log reports a singular matrix (sections 4 and 6). Only the labels exist so far.
     - Coupling bench with rshunt and the v(fg) start check, expected to print a coupling of 0.010 under the fault and fail spec:cin_ratio. A pytest in which a netlist without xp makes the bench exit non-zero. Not built yet.
   * - L4
     - low
     - Row 4 was held only at nominal MiM. A 12.5 um Cin gives cin_ratio of 0.523 to 0.535 at the three corners, but the PDK's cap-low section (12 % less) gives 0.487 to 0.502.
     - The search requires cin_ratio of at least 0.535 at nominal MiM, and the crossing study runs cap-low (sections 4 and 7).
     - Coupling bench at cap-low against ss/125 and ff/-40 transistors in the crossing study, at least 0.5 expected. Not built yet (pending key kobfgsizer:study:crossings).
   * - O1
     - high
     - Same fault as L1, found on its own. Six size pairings with V_low swept from 1.00 V to 2.00 V in 50 mV steps, and none passes all three corners. With gmin at 1e-15 a window of 1.35 V to 1.40 V passes, but the programmer then carries 20 fA to 50 fA at ff/-40. A replica V_low (1.49 V, 1.33 V and 1.59 V at tt, ss and ff) gave slopes of -0.96 to -0.83 with the programmer at 9 pA or more.
     - As L1.
     - As L1. Not built yet.
   * - O2
     - high
     - Same root as B1 and L2. The source cell's gain depends on V_meas. With PROG_D at VSS the gain at 10 nA is 0.815 (tt), 0.856 (ss) and 0.773 (ff, which fails row 1). With V_meas at 2.9 V, near XP, it is 1.00 to 1.01.
     - As B1, with V_meas placed near XP (sections 1 and 1.2).
     - Mode bench at three corners in both modes, agent current unchanged within 2 %, and transfer_p gain at three corners. Not built yet (pending key fg_bias_cell:spec:pfet_gain).
   * - O3
     - medium
     - Same fault as B4. At 100 nA gm/I is 16.6 /V to 22.9 /V, so C(OUT, FG)/C_T may be at most 5.1e-4 (0.23 fF at a C_T of 440 fF, about 2.3 um of met2 or 4 um of met1 under the plate). 0.25 fF from OUTN to the FG gives 2.2 % at ff/-40 with the cascode in place.
     - As B4.
     - C(OUTP, FG) and C(OUTN, FG) read from the extracted netlist and held under 5e-4 x C_T. A pytest that adds 0.25 fF from OUTN to the FG in the schematic and must fail row 3. Not built yet.
   * - O4
     - low
     - The budgets assumed 1 s an ngspice run, but loading the PDK's models alone costs about 9.5 s (9.0 s to 9.7 s for a deck with one resistor and the tt section). The 300-trial search would take about 53 minutes a cell, and CI about 40 minutes rather than 28.
     - Batch decks loop over trials with alterparam and reset, so the models load once per batch and corner, and the budgets are reset from measured times (sections 5 and 10).
     - Timing of one transfer_p bench run and one Monte Carlo sample on the CI machine, and section 10 recomputed from it. Not built yet.

2  Checked and not changed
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
