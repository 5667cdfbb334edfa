* mirror.spice   port order of the datasheet tests' mirror cell
.subckt mirror_cell VDD IN OUT VSS
.ends
