* hand analysis case: a mismatch section, and one that sets the factor twice

.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.endl tt_mm

.lib ss_mm
.param mismatch_factor=1
.param mismatch_factor=2
.endl ss_mm
