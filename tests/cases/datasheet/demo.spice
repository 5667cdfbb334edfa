* demo.spice   port order of the datasheet tests' cell
.subckt demo_cell VSS OUT VDD
.ends
