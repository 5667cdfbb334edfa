# deliberately unreadable: an unclosed flow mapping
cell: fg_bias_cell
devices: {programmer: {device: pfet_g5v0d10v5, w: 6.0
