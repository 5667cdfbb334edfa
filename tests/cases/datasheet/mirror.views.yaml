# ----------------------------------------------------------------------------
# mirror.views.yaml   view text of the datasheet tests' mirror cell
# ----------------------------------------------------------------------------

cell:  mirror_cell
title: Mirror cell

description: >-
  The mirror cell stands in for the pFET FG mirror in the datasheet tests.

ports:
  VDD: {direction: supply, run: "3.3 V",                 measure: "as in run mode"}
  IN:  {direction: input,  run: "input current",         measure: "held at VMID"}
  OUT: {direction: output, run: "sourced mirror current", measure: "held"}
  VSS: {direction: ground, run: "0 V",                   measure: "0 V"}

devices:
  unit: Programmer and agent unit
  cin:  Control-gate capacitor
