# deliberately unreadable: an unclosed flow mapping
form: width_height_max_affine
width: {pfet_row: {offset: 10.0, slope: 1.0}
