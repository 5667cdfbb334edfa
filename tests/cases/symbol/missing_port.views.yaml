# ----------------------------------------------------------------------------
# missing_port.views.yaml   test case: views of the bias cell without OUTN
# ----------------------------------------------------------------------------

cell:  fg_bias_cell
title: FG bias cell
description: Views of the bias cell with the port OUTN left out.

ports:
  VDD:    {direction: supply, run: "3.3 V", measure: "as in run mode"}
  VSS:    {direction: ground, run: "0 V",   measure: "0 V"}
  VG:     {direction: input,  run: "1.65 V", measure: "as in run mode"}
  VTUN:   {direction: input,  run: "3.3 V", measure: "as in run mode"}
  PROG_S: {direction: input,  run: "as in measurement", measure: "VDD"}
  PROG_D: {direction: inout,  run: "as in measurement", measure: "V_meas"}
  CASP:   {direction: input,  run: "from the CASP replica", measure: "as in run mode"}
  CASN:   {direction: input,  run: "from the CASN replica", measure: "as in run mode"}
  OUTP:   {direction: output, run: "sourced bias current", measure: "held"}

devices:
  programmer: Programmer
