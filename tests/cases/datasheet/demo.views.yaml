# ----------------------------------------------------------------------------
# demo.views.yaml   view text of the datasheet tests' cell
# ----------------------------------------------------------------------------

cell:  demo_cell
title: Demo cell

description: >-
  The demo cell stands in for a cell of the project in the datasheet tests.

conditions: >-
  The demo cell keeps its current
  only where it was read.

ports:
  VDD: {direction: supply, run: "3.3 V",            measure: "as in run mode"}
  OUT: {direction: output, run: "bias current",     measure: "held"}
  VSS: {direction: ground, run: "0 V",              measure: "0 V"}

devices:
  programmer: Programmer
  agent_p:    pFET agent
  cin:        Cin
